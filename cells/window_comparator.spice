* window comparator
.subckt window_comparator VDD VSS OUT VK VL VH IB SLOPE SLOPE_N

* bias mirror
XMB0 IB IB VDD VDD sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode on the 100 nA bias input, same L as the tails so the ratio holds
XMTA1 SA1 IB VDD VDD sg13_lv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half tail of the OUT pair, 200 nA, long for headroom at VH
XMTA2 SA2 IB VDD VDD sg13_lv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half tail, matched to XMTA1
XMTB1 SB1 IB VDD VDD sg13_lv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half tail of the VK pair, matched to XMTA1
XMTB2 SB2 IB VDD VDD sg13_lv_pmos w=8u l=16u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; half tail, matched to XMTA1
XMTD TD IB VDD VDD sg13_lv_pmos w=32u l=16u as=10.88p ad=10.88p ps=64.68u pd=64.68u ; tail of the second stage, 800 nA

* tap select, driven from SLOPE ahead of the phase generator
XMSH TAP SLOPE VH VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; VH while SLOPE is high
XMSL TAP SLOPE_N VL VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; VL while SLOPE is low

* level shift for the VK pair, matched followers
XMF1 VKS IB VDD VDD sg13_lv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower bias, 50 nA, long like the tails
XMF2 VSS VK VKS VKS sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; narrow long follower shifts VK by about 0.5 V, so SB sits near SA at the VH trip
XMF3 GNS IB VDD VDD sg13_lv_pmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower bias, matched to XMF1
XMF4 VSS VSS GNS GNS sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; follower on VSS, matched to XMF2

* input pairs, degenerated
* The resistor between the sources carries no current at balance, so it costs no headroom. At about
* three times 2/gm it keeps the pairs' gain at 45 mV close to their gain at balance, so an offset
* after the pairs moves the trips at zero input and at full scale alike.
XMA1 N2 OUT SA1 SA1 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input device on OUT, own well; wider devices load N1 and N2 and were slower
XMA2 N1 TAP SA2 SA2 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input device on the tap, matched to XMA1
XRA SA1 SA2 VSS rhigh w=0.5u l=300u ; about 1 MOhm, 150 um2 for 0.4% match between the pairs
XMB1 N1 VKS SB1 SB1 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input device on VK, matched to XMA1
XMB2 N2 GNS SB2 SB2 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input device on VSS, matched to XMA1
XRB SB1 SB2 VSS rhigh w=0.5u l=300u ; matched to XRA

* first load
XRL1 N1 VSS VSS rhigh w=0.5u l=230u ; about 750 kOhm, sets N1 near 0.28 V and matches within 0.5%
XRL2 N2 VSS VSS rhigh w=0.5u l=230u ; matched to XRL1

* second stage, diodes with cross-coupled gain boost
XMD1 M1 N2 TD TD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pair on the first-stage outputs
XMD2 M2 N1 TD TD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XMD1
XML1 M1 M1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode load
XML2 M2 M2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode load, matched to XML1
XML3 M1 M2 VSS VSS sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; cross-coupled at 0.8 of the diode
XML4 M2 M1 VSS VSS sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; cross-coupled, matched to XML3

* third stage
XMS1 P1 M1 VSS VSS sg13_lv_nmos w=0.63u l=0.5u as=0.2142p ad=0.2142p ps=1.94u pd=1.94u ; copies 0.7 of the second-stage side current
XMS2 P2 M2 VSS VSS sg13_lv_nmos w=0.63u l=0.5u as=0.2142p ad=0.2142p ps=1.94u pd=1.94u ; matched to XMS1
XMP1 P1 P1 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; diode load of the third stage
XMP2 P2 P2 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; diode load, matched to XMP1
XMP3 P1 P2 VDD VDD sg13_lv_pmos w=0.63u l=0.3u as=0.2142p ad=0.2142p ps=1.94u pd=1.94u ; cross-coupled at 0.7 of the diode, gain without latching
XMP4 P2 P1 VDD VDD sg13_lv_pmos w=0.63u l=0.3u as=0.2142p ad=0.2142p ps=1.94u pd=1.94u ; cross-coupled, matched to XMP3

* fourth stage to a single output, cascoded NMOS mirror
XMK1 KB IB VDD VDD sg13_lv_pmos w=0.8u l=16u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; cascode bias, 20 nA
XMK2 KB KB K2 VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two diodes set the cascode gate
XMK3 K2 K2 VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two diodes set the cascode gate
XMQ1 Q P1 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; copies P1 to the output
XMQ2 G4 P2 VDD VDD sg13_lv_pmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; copies P2 into the mirror
XMQ3C G4 KB X4 VSS sg13_lv_nmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; cascode
XMQ3 X4 G4 VSS VSS sg13_lv_nmos w=0.45u l=0.3u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; gate on the cascode drain puts X4 and X5 at one level
XMQ4C Q KB X5 VSS sg13_lv_nmos w=0.9u l=0.3u as=0.306p ad=0.306p ps=2.48u pd=2.48u ; cascode holds the mirror ratio while Q swings
XMQ4 X5 G4 VSS VSS sg13_lv_nmos w=0.45u l=0.3u as=0.153p ad=0.153p ps=1.58u pd=1.58u ; mirror output, matched to XMQ3
XMLK Q VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; leakage pull-down defines Q while the bias is off

* keeper on Q
* S1 feeds 20 nA back onto Q in the direction that Q is already moving, so Q snaps through the
* first inverter's threshold instead of crawling through it on long time steps.
XMKP1 QP IB VDD VDD sg13_lv_pmos w=0.8u l=16u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 20 nA source, a tenth of the fourth-stage current
XMKP2 Q S1 QP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds Q high while S1 is low
XMKN2 Q S1 QN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds Q low while S1 is high
XMKN1 QN K2 VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; 20 nA sink, matched to XMK3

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
XW7 TAP VSS cparasitic c=2f
XW8 SA1 VSS cparasitic c=1f
XW9 SA2 VSS cparasitic c=1f
XW10 VKS VSS cparasitic c=1f
XW11 GNS VSS cparasitic c=1f
XW12 S1 VSS cparasitic c=1f
XW13 KB VSS cparasitic c=1f
XW14 M1 VSS cparasitic c=1f
XW15 M2 VSS cparasitic c=1f
XW16 SB1 VSS cparasitic c=1f
XW17 SB2 VSS cparasitic c=1f
XW18 TD VSS cparasitic c=1f
XW19 QP VSS cparasitic c=0.5f
XW20 QN VSS cparasitic c=0.5f
.ends window_comparator
