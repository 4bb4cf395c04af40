* Auto-zero OTA
.subckt ota VDD VSS INP INN OUT AUXP AUXN IB

* bias input
XMB IB IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode for the 100 nA bias, unit of every PMOS source

* bias branches
XMBP1 BN IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA into the NMOS unit diode
XMBN1 BN BN VSS VSS sg13_lv_nmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit of every NMOS sink
XMBP2 CN IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA for the NMOS cascode gate
XMBN2 CN CN VSS VSS sg13_lv_nmos w=0.3u l=30u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; low density puts the sink drains about 0.18 V up
XMBN3 CP BN VSS VSS sg13_lv_nmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA for the PMOS cascode gate
XMBP3 CP CP VDD VDD sg13_lv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; low density puts the load drains about 0.2 V down

* tail currents
XMT TAIL IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.8 uA main tail
XMTA TAILA IB VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.1 uA auxiliary tail, gm ratio 1/8

* main pair
XM1 F1 INN TAIL VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion, bulk on VDD raises the tail for drain headroom when hot
XM2 F2 INP TAIL VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matched to XM1

* auxiliary pair
XM1A F1 AUXN TAILA VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion like the main pair, so gm follows the tail ratio
XM2A F2 AUXP TAILA VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM1A

* folding sinks
XMS1 F1 BN VSS VSS sg13_lv_nmos w=2u l=12u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.1 uA leaves 0.65 uA in each cascode, whose gm damps the compensation poles
XMS2 F2 BN VSS VSS sg13_lv_nmos w=2u l=12u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XMS1

* NMOS cascodes
XMC1 G CN F1 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow to keep X light, L=2u since more would slow the F nodes
XMC2 X CN F2 VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; compensation current enters at its source

* cascoded PMOS load
XML1 P1 G VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; L=4u for output resistance
XML2 P2 G VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XML1
XMLC1 G CP P1 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide-swing cascode
XMLC2 X CP P2 VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to XMLC1

* second stage
XM6 OUT X VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate keeps X fast, low W/L leaves the load cascodes 0.2 V when hot
XM7 OUT BN VSS VSS sg13_lv_nmos w=2u l=12u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.1 uA sink, L=12u for output resistance

* cascode compensation
XCC OUT CC cap_cmim w=13.5u l=13.5u ; 0.28 pF, sets the unity-gain frequency with the main pair gm
XRC CC F2 VSS rppd w=0.5u l=35u ; 18 kOhm lead for phase margin, more would raise the peak of the cascode pole pair
.ends ota
