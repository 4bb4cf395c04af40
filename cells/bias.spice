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

* supply sense, VDD less about eight times RS against an NMOS threshold above RS
XRT VDD STAP VDD rppd w=0.5u l=12920u ; 6.7 MOhm, with XRH the drop; n-well on VDD, so the drop holds on a fast ramp
XRH STAP SENSE VDD rppd w=0.5u l=650u ; 5% of the drop, the hysteresis
XMH SENSE ABOVE STAP VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; shorts most of XRH once the trip is passed, so the decision regenerates; long, so SENSE settles over nanoseconds
XMRR SENSE VBN RSR VSS sg13_lv_nmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; copy of XMN2, degenerated like it, so it sinks the core current with little mismatch
XRR RSR VSS VSS rppd w=0.5u l=1950u ; copy of XR1
XMT1 TRIP SENSE RSR VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; XMN1's current density, so XMRR's drain sits near XMN2's at the trip
XMT2 TRIP VBP VDD VDD sg13_lv_pmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 6 nA

* hold the sense at VSS until the core starts
XMQ1 SENSE X SX VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, its leak at 85 C stays far below the core current
XMQ2 SX ENP VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no current through the resistor while disabled
XMQ3 ENP ENN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, keeps the sense's edges off EN
XMQ4 ENP ENN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum inverter, keeps the sense's edges off EN

* decision
XMS1 ABOVE TRIP VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=1u limits the crowbar current on a slow trip
XMS2 ABOVE TRIP VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=1u limits the crowbar current on a slow trip
XMS3 BELOW ABOVE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
XMS4 BELOW ABOVE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum inverter

* drop established, so that a weak core cannot pass for a high supply
XMC1 OK SENSE VDD VDD sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; needs about 0.3 to 0.5 V of drop, below the 0.6 V of the slow corner
XMC2 OK VBN VSS VSS sg13_lv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a sixteenth of the core current
XMC3 OK X VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; low until the core starts
XMC4 OKB OK VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
XMC5 OKB OK VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum inverter

* READY once the core runs, the drop is there and the supply is above the trip
XMR1 RP1 X VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three in series drive the logic input
XMR2 RP2 OKB RP1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three in series drive the logic input
XMR3 READY BELOW RP2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three in series drive the logic input
XMR4 READY BELOW VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum pull-down
XMR5 READY X VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum pull-down
XMR6 READY OKB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum pull-down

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
XW6 SENSE VSS cparasitic c=2f
XW7 TRIP VSS cparasitic c=2f
XW8 ABOVE VSS cparasitic c=1f
XW9 RSR VSS cparasitic c=2f
XW10 OK VSS cparasitic c=1f
.ends bias
