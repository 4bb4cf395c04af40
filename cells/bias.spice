* constant-gm bias
.subckt bias VDD VSS EN READY IB_OTAA IB_OTAB IB_WIN IB_HAND IB_WD IB_OS

* beta multiplier core
XMP1 VCN VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=4u for matching, PMOS output resistance is high
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=4u for matching, PMOS output resistance is high
XMN1C VCN VCN VBN VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow cascode diode lifts VCN one weak-inversion step above 2 Vgs
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit device, weak inversion at 100 nA
XMN2C VBP VCN DN2 VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide cascode leaves room for the resistor drop under DN2
XMN2 DN2 VBN RS VSS sg13_lv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; eight units for ln(8) across the resistor
XR1 RS VSS VSS rppd w=0.5u l=1950u ; about 1 MOhm of rppd, sets 100 nA with ln(8) across it

* enable
XMEN1 ENN EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; enable inverter
XMEN2 ENN EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; enable inverter
XMOFF1 VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the mirror off while disabled
XMOFF2 VBN ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the outputs off while disabled
XMOFF3 VCN ENN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the cascodes off while disabled

* start-up
XMST1 STP READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short switch keeps the READY edge off X
XMST0 X VSS STP VDD sg13_lv_pmos w=0.15u l=60u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, only while READY is low
XMST2 X EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parks the start-up sense high while disabled
XMST3C X VCN XS VSS sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode, and its stack cuts leakage so X stays high at low supply
XMST3 XS VBN VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; twice the unit current beats the pull-up once the core runs
XMST4 VBP X STN VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pulls the mirror on from the zero-current state
XMST5 STN EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; no start-up current while disabled
XCST X VDD cap_cmim w=5.8u l=5.8u ; holds X high through the supply ramp until the core runs

* supply sense
XMSN0 ZP X VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; no sense current until the core runs, or while disabled
XMSN1 Z VBN ZP VDD sg13_lv_pmos w=0.15u l=35u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; strong inversion, gate on VBN adds a falling Vgs against its rising overdrive
XMSN2C Z VCN ZS VSS sg13_lv_nmos w=0.25u l=4u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; cascode for a sharp trip
XMSN2 ZS VBN VSS VSS sg13_lv_nmos w=1.6u l=2u as=0.544p ad=0.544p ps=3.88u pd=3.88u ; 40 nA sense current
XMSN3 ZS VBN HYS VSS sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 10 nA more while READY is low, for hysteresis
XMSN4 HYS ZN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; hysteresis switch
XMSN5 Z X VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps READY low until the core has started, long for a low threshold

* READY buffer
XMB1 ZN Z VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long PMOS, low leakage while Z sits below VDD
XMB2 ZN Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; short NMOS, low threshold for Z and little leakage at low supply
XMB3 RP X VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; READY pull-up, gated off while the core has not started
XMB4 READY ZN RP VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; READY pull-up, on once Z has tripped
XMB5 READY X VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; X follows the supply at power-up and holds READY low
XMB6 READY ZN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; READY pull-down while Z has not tripped

* outputs
XMO1C IB_OTAA VCN DO1 VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, same as the diode so DO1 sits at VBN
XMO1 DO1 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO2C IB_OTAB VCN DO2 VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, same as the diode so DO2 sits at VBN
XMO2 DO2 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO3C IB_WIN VCN DO3 VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, same as the diode so DO3 sits at VBN
XMO3 DO3 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO4C IB_HAND VCN DO4 VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, same as the diode so DO4 sits at VBN
XMO4 DO4 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO5C IB_WD VCN DO5 VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, same as the diode so DO5 sits at VBN
XMO5 DO5 VBN VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; unit copy, 100 nA
XMO6C IB_OS VCN DO6 VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode, same as the diode so DO6 sits at VBN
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
