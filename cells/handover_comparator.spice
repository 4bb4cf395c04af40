* handover comparator
.subckt handover_comparator VDD VSS OUT VP VC IB HAND HAND_N

* bias mirror
* The tails, the sink reference and the stage currents are built from 1 um by 16 um fingers at 25 nA
* each, so the ratios hold against the narrow-width effect, which makes a single 1 um device about 15%
* stronger per um than a wide one.
XMB0 IB IB VDD VDD sg13_lv_pmos w=4u l=16u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; diode on the 100 nA bias input, four unit fingers
XMTA SA IB VDD VDD sg13_lv_pmos w=5u l=16u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; tail of the OUT pair, 125 nA
XMTB SB IB VDD VDD sg13_lv_pmos w=5u l=16u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; tail of the VP pair, matched to XMTA

* level shift for the VP pair, matched followers
XMF1 VPS IB VDD VDD sg13_lv_pmos w=2u l=32u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower bias, 25 nA, 64 um2 so the two shifts match
XMF3 GNS IB VDD VDD sg13_lv_pmos w=2u l=32u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower bias, matched to XMF1
XMF2 VSS VP VPS VPS sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; follower, lifts VP to near the OUT pair's level
XMF4 VSS VSS GNS GNS sg13_lv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; follower on VSS, matched to XMF2

* input pairs, each in its own well
XMA1 N2 OUT SA SA sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input on OUT, 16 um2 for 0.55 mV sigma, narrow to keep the drain load on N2 small
XMA2 N1 VC SA SA sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input on the tap, matched to XMA1
XMB1 N1 VPS SB SB sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input on VP, matched to XMA1
XMB2 N2 GNS SB SB sg13_lv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; input on VSS, matched to XMA1

* sink reference, one unit through a replica of an input device
XMR1 NRS IB VDD VDD sg13_lv_pmos w=1u l=16u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, 25 nA
XMR3 NR VC NRS NRS sg13_lv_pmos w=0.8u l=8u as=0.272p ad=0.272p ps=2.28u pd=2.28u ; replica at the input devices' current density, so XMR1 sees the tails' drain voltage
XMR2 NR NR VSS VSS sg13_lv_nmos w=0.6u l=32u ng=2 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; two sink fingers, 12.5 nA each

* first-stage loads
* Each side carries 125 nA. Long sinks take 112.5 nA of it and a small diode the remaining 12.5 nA,
* which sets the common mode and a gain of about 4 with no positive feedback. The sinks' gates sit
* on the static node NR, so their large area adds no capacitance to N1 and N2.
XMS1 N1 NR VSS VSS sg13_lv_nmos w=2.7u l=32u ng=9 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; nine fingers, 112.5 nA, 86 um2 for 0.4 mV sigma
XMS2 N2 NR VSS VSS sg13_lv_nmos w=2.7u l=32u ng=9 as=0.918p ad=0.918p ps=6.08u pd=6.08u ; matched to XMS1
XMD1 N1 N1 VSS VSS sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; small diode, its mismatch divided by the stage's gain, 12 um long to lift N1 for the sinks at the fast corner
XMD2 N2 N2 VSS VSS sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matched to XMD1

* second stage, small gain
XMT2 S2 IB VDD VDD sg13_lv_pmos w=3u l=16u ng=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; tail, 75 nA
XMP1 K1 N1 S2 S2 sg13_lv_pmos w=1.4u l=0.7u as=0.476p ad=0.476p ps=3.48u pd=3.48u ; 1 um2, its offset divided by the first stage's gain
XMP2 K2 N2 S2 S2 sg13_lv_pmos w=1.4u l=0.7u as=0.476p ad=0.476p ps=3.48u pd=3.48u ; matched to XMP1
XMK1 K1 K1 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode load
XMK2 K2 K2 VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode load, matched to XMK1
XMK3 K1 K2 VSS VSS sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; cross-coupled at 0.6, gain without latching, far outside its mismatch
XMK4 K2 K1 VSS VSS sg13_lv_nmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched to XMK3

* latch with a defined current
* The cross-coupled devices are 1.5 times the diodes, so the stage regenerates on every sample. Its
* threshold is the balance of the gain chain, and its trip point, referred back through the two gain
* stages, is the comparator's hysteresis.
XMT3 S3 IB VDD VDD sg13_lv_pmos w=3u l=16u ng=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; tail, 75 nA
XMQ1 M1 K1 S3 S3 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; latch input
XMQ2 M2 K2 S3 S3 sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XMQ1
XML1 M1 M1 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode
XML2 M2 M2 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; diode, matched to XML1
XML3 M1 M2 VSS VSS sg13_lv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; cross-coupled at 1.5, the latch holds over mismatch
XML4 M2 M1 VSS VSS sg13_lv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; matched to XML3

* single output, rail to rail
XMO1 G3 M1 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies the M1 side
XMO2 G3 G3 VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror diode
XMO3 R G3 VDD VDD sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls R up while M1 wins
XMO4 R M2 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls R down while M2 wins
XMLK R VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; leakage pull-down defines R while the bias is off

* output drivers
XMI1 S1 R VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; first inverter, light load on R
XMI2 S1 R VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; first inverter
XMI3 HAND S1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; output driver, twice n for equal edges
XMI4 HAND S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; output driver
XMI5 HAND_N HAND VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement driver, twice n for equal edges
XMI6 HAND_N HAND VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement driver

* wire loads
XW1 N1 VSS cparasitic c=1f
XW2 N2 VSS cparasitic c=1f
XW3 SA VSS cparasitic c=1f
XW4 SB VSS cparasitic c=1f
XW5 VPS VSS cparasitic c=1f
XW6 GNS VSS cparasitic c=1f
XW7 NR VSS cparasitic c=1f
XW8 NRS VSS cparasitic c=1f
XW9 S2 VSS cparasitic c=1f
XW10 K1 VSS cparasitic c=1f
XW11 K2 VSS cparasitic c=1f
XW12 S3 VSS cparasitic c=1f
XW13 M1 VSS cparasitic c=1f
XW14 M2 VSS cparasitic c=1f
XW15 G3 VSS cparasitic c=1f
XW16 R VSS cparasitic c=1f
XW17 S1 VSS cparasitic c=1f
.ends handover_comparator
