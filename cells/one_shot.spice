* edge one-shot
.subckt one_shot VDD VSS IB SLOPE PULSE

* bias mirror, unit 0.5u/2u
XMB0 IB IB VDD VDD sg13_lv_pmos w=4u l=2u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; eight units take the 100 nA input
XMB1 VA IB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, 12.5 nA into the threshold reference
XMB2 RAMP IB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, 12.5 nA timing current
XMB3 DET IB VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, detector load

* timing capacitor
XC1 RAMP VSS cap_cmim w=21.8u l=21.8u ; 0.71 pF sets the width with the ramp current and the threshold
XMR RAMP EDGE VSS VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties the capacitor within 30 ns, L=0.5u cuts the leak at 85 C

* threshold, UT ln(16) above VSS
XMA VA VA VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reference unit, long, which lifts VA to about 0.1 V at the fast corner
XCA VA VSS cap_cmim w=10u l=10u ; holds VA while the edge kicks the detector's gate
XMK DET VA RAMP VSS sg13_lv_nmos w=8u l=4u ng=16 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; sixteen units of XMA at the same current
XMZ DET EDGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; clears the detector during the edge pulse

* second stage, latched by its own output
XMG TRIP DET RAMP VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; senses the detector's drain against its source
XMT O2 PULSE TRIP VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; no path from the ramp once the pulse ends
XMV O2 PULSE STUCK VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; no path once the pulse ends
XMU STUCK RAMP VA VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; ends a pulse left high with the ramp far above the threshold, source on VA keeps it off near it
XMH1 HOLD P1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; load on only while the pulse lasts
XMH2 O2 IB HOLD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, 12.5 nA that XMG overcomes
XML O2 P1 VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, XMS overrides it at the edge
XMS O2 EDGEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; sets the pulse at the edge
XMF DET O2 VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; pulls the detector up once the pulse ends

* output, 100 fF load
XMP1 P1 O2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
XMP2 P1 O2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum inverter
XMO3 PULSE P1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; drives 100 fF in about 1 ns
XMO4 PULSE P1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives 100 fF in about 1 ns

* delayed copies of SLOPE, slow on their rising edges only
XMI1 SLOPEB SLOPE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter
XMI2 SLOPEB SLOPE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum inverter
XMF1 FALL_SOURCE SLOPE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch above the current source keeps its charge off the delay node
XMF2 FALL_DELAY IB FALL_SOURCE VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, 12.5 nA sets the falling-edge pulse
XMF3 FALL_DELAY SLOPE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; fast reset
XMD1 RISE_SOURCE SLOPEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch above the current source keeps its charge off the delay node
XMD2 RISE_DELAY IB RISE_SOURCE VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; one unit, 12.5 nA sets the rising-edge pulse
XMD3 RISE_DELAY SLOPEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; fast reset

* edge pulse while SLOPE and its delayed copy disagree
XME1 EDGE_P1 SLOPEB VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=1u limits the crowbar current on the slow delay inputs
XME2 EDGE RISE_DELAY EDGE_P1 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=1u limits the crowbar current on the slow delay inputs
XME3 EDGE_P2 SLOPE VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=1u limits the crowbar current on the slow delay inputs
XME4 EDGE FALL_DELAY EDGE_P2 VDD sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=1u limits the crowbar current on the slow delay inputs
XME5 EDGE SLOPEB EDGE_N VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=1u limits the crowbar current on the slow delay inputs
XME6 EDGE RISE_DELAY EDGE_N VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=1u limits the crowbar current on the slow delay inputs
XME7 EDGE_N SLOPE VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=1u limits the crowbar current on the slow delay inputs
XME8 EDGE_N FALL_DELAY VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=1u limits the crowbar current on the slow delay inputs
XME9 EDGEB EDGE VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=0.5u, its input moves slowly
XME10 EDGEB EDGE VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; L=0.5u, its input moves slowly

* wire loads
XW1 RAMP VSS cparasitic c=3f
XW2 EDGE VSS cparasitic c=1f
XW3 DET VSS cparasitic c=1f
XW4 O2 VSS cparasitic c=1f
XW5 RISE_DELAY VSS cparasitic c=1f
XW6 FALL_DELAY VSS cparasitic c=1f
XW7 P1 VSS cparasitic c=1f
XW8 VA VSS cparasitic c=2f
.ends one_shot
