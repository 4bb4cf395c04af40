* Ping-pong auto-zero integrator core
.subckt integrator_core VDD VSS S VP OUT VC INTA INTA_N NULA NULA_N INTB INTB_N NULB NULB_N IBA IBB

* OTA A
XOTAA VDD VSS VP NA OA APA ANA IBA ota

* inverting input, S while integrating, else VP
XMSA NA INTA S VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; S sits near ground, small for little charge on S
XMSDA S INTA_N S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy, takes back the charge of the S switch
XMPA NA INTA_N VP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same as the S switch, shorts the inputs outside integration

* output onto OUT
XMOAN OA INTA OUT VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; about 3 kOhm at 0.5 V in the slow corner, since it sits inside the integrator loop
XMOAP OA INTA_N OUT VDD sg13_lv_pmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; carries the upper part of the OUT range

* storage, output onto the auxiliary pair against VC
XMNA OA NULA ANA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; parked output near 0.3 V, NMOS alone
XMNDA ANA NULA_N ANA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy, half size, cancels the channel charge
XMCA VC NULA APA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched to the output-side switch, so both storage nodes take the same charge
XMCDA APA NULA_N APA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy, half size, cancels the channel charge
XCNA ANA VSS cap_cmim w=25.77u l=25.77u ; 1 pF holds the nulling voltage
XCPA APA VSS cap_cmim w=25.77u l=25.77u ; matched to XCNA

* OTA B
XOTAB VDD VSS VP NB OB APB ANB IBB ota

* inverting input, S while integrating, else VP
XMSB NB INTB S VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; S sits near ground, small for little charge on S
XMSDB S INTB_N S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy, takes back the charge of the S switch
XMPB NB INTB_N VP VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; same as the S switch, shorts the inputs outside integration

* output onto OUT
XMOBN OB INTB OUT VSS sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; about 3 kOhm at 0.5 V in the slow corner, since it sits inside the integrator loop
XMOBP OB INTB_N OUT VDD sg13_lv_pmos w=32u l=0.13u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; carries the upper part of the OUT range

* storage, output onto the auxiliary pair against VC
XMNB OB NULB ANB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; parked output near 0.3 V, NMOS alone
XMNDB ANB NULB_N ANB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy, half size, cancels the channel charge
XMCB VC NULB APB VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matched to the output-side switch, so both storage nodes take the same charge
XMCDB APB NULB_N APB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; dummy, half size, cancels the channel charge
XCNB ANB VSS cap_cmim w=25.77u l=25.77u ; 1 pF holds the nulling voltage
XCPB APB VSS cap_cmim w=25.77u l=25.77u ; matched to XCNB
.ends integrator_core
