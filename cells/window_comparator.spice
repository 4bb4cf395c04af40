* window comparator
.subckt window_comparator VDD VSS OUT VK VL VH IB SLOPE SLOPE_N

* bias mirror
XMB0 IB IB VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode on the 100 nA bias input, same L as the tails so the ratio holds
XMTA TA IB VDD VDD sg13_lv_pmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; tail of the OUT pair, 400 nA, 256 um2 for a match within 2% at 3 sigma, W/L=1 for headroom at VH
XMTB TB IB VDD VDD sg13_lv_pmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u ; tail of the VK pair, matched to XMTA

* tap select, driven from SLOPE ahead of the phase generator
XMSH TAP SLOPE VH VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; VH while SLOPE is high
XMSL TAP SLOPE_N VL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; VL while SLOPE is low

* level shift for the VK pair, matched followers
XMF1 VKS IB VDD VDD sg13_lv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower bias, 50 nA, long like the tails
XMF2 VSS VK VKS VKS sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow long follower shifts VK by about 0.5 V, so TB sits near TA at the VH trip and the two tails match there
XMF3 GNS IB VDD VDD sg13_lv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower bias, matched to XMF1
XMF4 VSS VSS GNS GNS sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; follower on VSS, matched to XMF2

* input pairs, each in its own well
XMA1 N2 OUT TA TA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on OUT, weak inversion; wider pairs load N1 and N2 and were slower
XMA2 N1 TAP TA TA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on the tap, matched to XMA1
XMB1 N1 VKS TB TB sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on VK, matched to the OUT pair
XMB2 N2 GNS TB TB sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on VSS, matched to XMB1

* first load, diodes with cross-coupled gain boost
XML1 N1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode load of the first stage
XML2 N2 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode load, matched to XML1
XML3 N1 N2 VSS VSS sg13_lv_nmos w=0.27u l=0.3u as=0.0918p ad=0.0918p ps=1.22u pd=1.22u ; cross-coupled below the diode width, boosts gain without latching
XML4 N2 N1 VSS VSS sg13_lv_nmos w=0.27u l=0.3u as=0.0918p ad=0.0918p ps=1.22u pd=1.22u ; cross-coupled, matched to XML3

* second stage
XMS1 P1 N1 VSS VSS sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; second stage at 0.7 of the first-stage diode pair, holds the resting current down
XMS2 P2 N2 VSS VSS sg13_lv_nmos w=0.4u l=0.3u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; second stage, matched to XMS1
XMP1 P1 P1 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; diode load of the second stage
XMP2 P2 P2 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; diode load, matched to XMP1
XMP3 P1 P2 VDD VDD sg13_lv_pmos w=0.63u l=0.3u as=0.2142p ad=0.2142p ps=1.94u pd=1.94u ; cross-coupled at 0.7 of the diode, gain without latching
XMP4 P2 P1 VDD VDD sg13_lv_pmos w=0.63u l=0.3u as=0.2142p ad=0.2142p ps=1.94u pd=1.94u ; cross-coupled, matched to XMP3

* latch hysteresis cancelled at the tap

* third stage to a single output, cascoded NMOS mirror
XMK1 KB IB VDD VDD sg13_lv_pmos w=0.8u l=16u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; cascode bias, 20 nA
XMK2 KB KB K2 VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two diodes set the cascode gate
XMK3 K2 K2 VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two diodes set the cascode gate
XMQ1 Q P1 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; third stage, copies P1 to the output
XMQ2 G4 P2 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; third stage, copies P2 into the mirror
XMQ3C G4 KB X4 VSS sg13_lv_nmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; cascode
XMQ3 X4 G4 VSS VSS sg13_lv_nmos w=0.45u l=0.3u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; gate on the cascode drain puts X4 and X5 at one level
XMQ4C Q KB X5 VSS sg13_lv_nmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; cascode holds the mirror ratio while Q swings
XMQ4 X5 G4 VSS VSS sg13_lv_nmos w=0.45u l=0.3u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; mirror output, matched to XMQ3
XMLK Q VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; leakage pull-down defines Q while the bias is off

* output drivers
XMI1 S1 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first inverter, light load on Q
XMI2 S1 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first inverter, light load on Q
XMI3 SLOPE_N S1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; output driver, twice n for equal edges
XMI4 SLOPE_N S1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; output driver
XMI5 SLOPE SLOPE_N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; complement driver, twice n for equal edges
XMI6 SLOPE SLOPE_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement driver

* wire loads
XW1 N1 VSS cparasitic c=1f
XW2 N2 VSS cparasitic c=1f
XW3 P1 VSS cparasitic c=1f
XW4 P2 VSS cparasitic c=1f
XW5 Q VSS cparasitic c=1f
XW6 G4 VSS cparasitic c=1f
XW13 KB VSS cparasitic c=1f
XW7 TAP VSS cparasitic c=2f
XW8 TA VSS cparasitic c=1f
XW9 TB VSS cparasitic c=1f
XW10 VKS VSS cparasitic c=1f
XW11 GNS VSS cparasitic c=1f
XW12 S1 VSS cparasitic c=1f
.ends window_comparator
