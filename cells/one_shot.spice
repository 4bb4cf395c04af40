* edge one-shot
.subckt one_shot VDD VSS IB SLOPE PULSE

* bias mirror
XMB0 IB IB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode on the bias input, 100 nA
XMB1 RAMP IB VDD VDD sg13_lv_pmos w=0.35u l=2u as=0.119p ad=0.119p ps=1.38u pd=1.38u ; timing current, about 50 nA

* timing capacitor
XC1 RAMP VSS cap_cmim w=10.6u l=10.6u ; sets the pulse width with the bias current

* edge detector, SLOPE against a delayed copy
XMD1 SD1 SLOPE VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long devices give a few ns per stage
XMD2 SD1 SLOPE VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long devices give a few ns per stage
XMD3 SD2 SD1 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, L=1u slows the delay stage
XMD4 SD2 SD1 VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, L=1u slows the delay stage
XMD5 SD3 SD2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, L=1u slows the delay stage
XMD6 SD3 SD2 VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, L=1u slows the delay stage
XMD7 SD4 SD3 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, L=1u slows the delay stage
XMD8 SD4 SD3 VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum width, L=1u slows the delay stage

* XOR of SLOPE and its delayed copy, SD1 and SD3 are the inverted inputs
XMX1 EN1 SLOPE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size
XMX2 EDGE SD3 EN1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size
XMX3 EN2 SD1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size
XMX4 EDGE SD4 EN2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size
XMX5 EDGE SLOPE EN3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size
XMX6 EN3 SD4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size
XMX7 EDGE SD1 EN4 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size
XMX8 EN4 SD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; edge-detect gate, minimum size

* restart the ramp on each edge
XMR1 RAMP EDGE VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties the capacitor within the edge pulse

* threshold near half supply, long stacks keep the crowbar current to a few nA
XMS1 SP RAMP VDD VDD sg13_lv_pmos w=0.45u l=5u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; long-channel threshold stage on the ramp, little crowbar current
XMS2 SCH RAMP SP VDD sg13_lv_pmos w=0.45u l=5u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; long-channel threshold stage on the ramp, little crowbar current
XMS4 SCH RAMP SN VSS sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long-channel threshold stage on the ramp, little crowbar current
XMS5 SN RAMP VSS VSS sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long-channel threshold stage on the ramp, little crowbar current
XMS6 SN PB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; bypasses the lower device once PB rises, so SCH snaps low

* output buffer, 100 fF load
XMO1 PB SCH VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long devices, SCH moves slowly
XMO2 PB SCH VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long devices, SCH moves slowly
XMO3 PULSE PB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives 100 fF in about 1 ns
XMO4 PULSE PB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives 100 fF in about 1 ns

* wire loads
XW1 RAMP VSS cparasitic c=2f
XW2 EDGE VSS cparasitic c=1f
XW3 SCH VSS cparasitic c=1f
XW4 SD1 VSS cparasitic c=1f
XW5 SD3 VSS cparasitic c=1f
XW6 PB VSS cparasitic c=1f
.ends one_shot
