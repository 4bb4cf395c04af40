* Auto-zero OTA
.subckt ota VDD VSS INP INN OUT AUXP AUXN IB

* bias input
XMB IB IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode for the 100 nA bias, unit of every PMOS source

* bias branches
XMBP1 BN IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA into the NMOS unit diode
XMBN1 BN BN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit of every NMOS sink
XMBP2 CN IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA for the NMOS cascode gate
XMBN2 CN CN VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; low density sets the sink drains about 4 kT/q up
XMBN3 CP BN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA for the PMOS cascode gate
XMBP3 CP CP VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; low density sets the load drains about 4 kT/q down

* tail currents
XMT TAIL IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.6 uA main tail
XMTA TAILA IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA auxiliary tail, gm ratio 1/6

* main pair
XM1 F1 INN TAIL TAIL sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion, bulk on source for headroom at 0 V inputs
XM2 F2 INP TAIL TAIL sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matched to XM1

* auxiliary pair
XM1A F1 AUXN TAILA TAILA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion like the main pair, so gm follows the tail ratio
XM2A F2 AUXP TAILA TAILA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM1A

* folding sinks
XMS1 F1 BN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.8 uA, leaves 0.45 uA in each cascode
XMS2 F2 BN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XMS1

* NMOS cascodes
XMC1 G CN F1 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low impedance at F1
XMC2 X CN F2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; compensation current enters at F2

* cascoded PMOS load
XML1 P1 G VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=4u for output resistance
XML2 P2 G VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XML1
XMLC1 G CP P1 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide-swing cascode
XMLC2 X CP P2 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XMLC1

* second stage
XM6 OUT X VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short L keeps X light, PMOS output resistance is high anyway
XM7 OUT BN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.1 uA sink, L=4u for output resistance

* cascode compensation
XCC OUT F2 cap_cmim w=10u l=10u ; 0.15 pF into the low-impedance F2

* wire loads
XW1 TAIL VSS cparasitic c=2f
XW2 F1 VSS cparasitic c=2f
XW3 F2 VSS cparasitic c=2f
XW4 G VSS cparasitic c=2f
XW5 X VSS cparasitic c=2f
XW6 OUT VSS cparasitic c=3f
XW7 TAILA VSS cparasitic c=1f
.ends ota
