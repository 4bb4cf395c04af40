* constant-gm bias
.subckt bias VDD VSS EN READY IB_OTAA IB_OTAB IB_WIN IB_HAND IB_WD IB_OS

* beta multiplier core
XMP1 VCN VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=4u for matching, PMOS output resistance is high
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=4u for matching, PMOS output resistance is high
XMN1C VCN VCN VBN VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode diode, sets the drain of every NMOS copy
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit device, weak inversion at 100 nA
XMN2C VBP VCN DN2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, same as the diode so DN2 sits at VBN
XMN2 DN2 VBN RS VSS sg13_lv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; eight units for ln(8) across the resistor
XR1 RS VSS VSS rppd w=0.5u l=1950u

* enable
XMEN1 ENN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enable inverter
XMEN2 ENN EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; enable inverter
XMOFF1 VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the mirror off while disabled
XMOFF2 VBN ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the outputs off while disabled
XMOFF3 VCN ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the cascodes off while disabled

* start-up
XMST1 X READY VDD VDD sg13_lv_pmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, only while READY is low
XMST2 X EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks the start-up sense high while disabled
XMST3 X VBN VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; twice the unit current beats the pull-up once the core runs
XMST4 VBP X STN VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls the mirror on from the zero-current state
XMST5 STN EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; no start-up current while disabled

* supply sense
XMSN1 Z VSS VDD VDD sg13_lv_pmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; strong inversion, trip near 0.95 V with flat temperature drift
XMSN2C Z VCN ZS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode for a sharp trip
XMSN2 ZS VBN VSS VSS sg13_lv_nmos w=1.6u l=2u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 40 nA sense current
XMSN3 ZS VBN HYS VSS sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 10 nA more while READY is low, for hysteresis
XMSN4 HYS ZN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; hysteresis switch
XMSN5 Z X VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps READY low until the core has started

* READY buffer
XMB1 ZN Z VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long first stage limits crowbar current
XMB2 ZN Z VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long first stage limits crowbar current
XMB3 READY ZN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMB4 READY ZN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* outputs
XMO1C IB_OTAA VCN DO1 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode
XMO1 DO1 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO2C IB_OTAB VCN DO2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode
XMO2 DO2 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO3C IB_WIN VCN DO3 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode
XMO3 DO3 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO4C IB_HAND VCN DO4 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode
XMO4 DO4 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO5C IB_WD VCN DO5 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode
XMO5 DO5 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO6C IB_OS VCN DO6 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode
XMO6 DO6 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA

* wire loads
XW1 VBN VSS cparasitic c=10f
XW2 VCN VSS cparasitic c=10f
XW3 VBP VSS cparasitic c=5f
XW4 RS VSS cparasitic c=5f
XW5 X VSS cparasitic c=2f
XW6 Z VSS cparasitic c=2f
XW7 ZN VSS cparasitic c=2f
.ends bias
