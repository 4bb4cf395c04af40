* handover comparator
.subckt handover_comparator VDD VSS OUT VP VC IB HAND HAND_N

* bias mirror
XMB0 IB IB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode on the bias input, 100 nA
XMTA TA IB VDD VDD sg13_lv_pmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; tail of the OUT pair, matched to the VP pair tail
XMTB TB IB VDD VDD sg13_lv_pmos w=0.75u l=2u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; tail of the VP pair

* level shift for the VP pair, matched followers
XMF1 VPS IB VDD VDD sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; follower bias
XMF2 VSS VP VPS VPS sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower
XMF3 GNS IB VDD VDD sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; follower bias
XMF4 VSS VSS GNS GNS sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; follower

* input pairs, each in its own well
XMA1 N2 OUT TA TA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on OUT, weak inversion at the tail current
XMA2 N1 VC TA TA sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on the tap, matched to XMA1
XMB1 N1 VPS TB TB sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on VP, matched to the OUT pair
XMB2 N2 GNS TB TB sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input pair on VSS, matched to XMB1

* first load, diodes with cross-coupled gain boost
XML1 N1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode load of the first stage
XML2 N2 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; diode load, matched to XML1
XML3 N1 N2 VSS VSS sg13_lv_nmos w=0.24u l=0.5u as=0.0816p ad=0.0816p ps=1.16u pd=1.16u ; cross-coupled below the diode width, boosts gain without latching
XML4 N2 N1 VSS VSS sg13_lv_nmos w=0.24u l=0.5u as=0.0816p ad=0.0816p ps=1.16u pd=1.16u ; cross-coupled, matched to XML3

* second stage
XMS1 P1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; second stage, copies the first-stage current
XMS2 P2 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; second stage, matched to XMS1
XMP1 P1 P1 VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; diode load of the second stage
XMP2 P2 P2 VDD VDD sg13_lv_pmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; diode load, matched to XMP1
XMP3 P1 P2 VDD VDD sg13_lv_pmos w=0.42u l=0.3u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; cross-coupled at 0.7 of the diode, gain without latching
XMP4 P2 P1 VDD VDD sg13_lv_pmos w=0.42u l=0.3u as=0.1428p ad=0.1428p ps=1.52u pd=1.52u ; cross-coupled, matched to XMP3

* hysteresis, steered to the winning side
XMNR1 NB IB VDD VDD sg13_lv_pmos w=0.2u l=2u as=0.068p ad=0.068p ps=1.08u pd=1.08u ; reference for the NMOS sink
XMNR2 NB NB VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reference for the NMOS sink
XMH0 NH NB VSS VSS sg13_lv_nmos w=0.15u l=6u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; sets the hysteresis
XMH1 NH HAND P1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; onto P1 while HAND is high
XMH2 NH HAND_N P2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; onto P2 while HAND is low

* third stage to a single output
XMQ1 Q P1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; third stage, copies P1 to the output
XMQ2 D4 P2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; third stage, copies P2 into the mirror
XMQ3 D4 D4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; mirror diode, small current
XMQ4 Q D4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; mirror output, matched to XMQ3
XMLK Q VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; leakage pull-down defines Q while the bias is off

* output drivers
* Schmitt trigger on Q
* The fourth stage carries only about 12 nA, so a current keeper on Q would add input hysteresis.
* The Schmitt trigger holds its hysteresis as a voltage on Q, which the gain ahead of Q makes small.
XMI1 SP Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; upper half of the pull-up
XMI1B S1 Q SP VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; lower half of the pull-up
XMI1F SP S1 VSS VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; feedback, lowers the threshold for a falling Q
XMI2 SN Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; lower half of the pull-down
XMI2B S1 Q SN VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; upper half of the pull-down
XMI2F SN S1 VDD VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; feedback, raises the threshold for a rising Q
XMI3 HAND S1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output driver, twice n for equal edges
XMI4 HAND S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; output driver
XMI5 HAND_N HAND VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement driver, twice n for equal edges
XMI6 HAND_N HAND VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement driver

* wire loads
XW1 N1 VSS cparasitic c=1f
XW2 N2 VSS cparasitic c=1f
XW3 P1 VSS cparasitic c=1f
XW4 P2 VSS cparasitic c=1f
XW5 Q VSS cparasitic c=1f
XW6 D4 VSS cparasitic c=1f
XW7 TA VSS cparasitic c=1f
XW8 TB VSS cparasitic c=1f
XW9 VPS VSS cparasitic c=1f
XW10 GNS VSS cparasitic c=1f
XW11 S1 VSS cparasitic c=1f
XW12 SP VSS cparasitic c=0.5f
XW13 SN VSS cparasitic c=0.5f
.ends handover_comparator
