* Input switch and input resistance
.subckt input_switch VDD VSS SP SN T50 CAL PH1 PH1_N PH2 PH2_N S VP VK

* calibration select
XMCI1 CAL_N CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum inverter, static input
XMCI2 CAL_N CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice n for a mid-rail trip

* switch gates, shunt phase 1 (P1S), shunt phase 2 (P2S), calibration phases (P1C, P2C)
XNOR1 P1S PH1_N CAL VDD VSS input_switch_nor2
XNOR2 P2S PH2_N CAL VDD VSS input_switch_nor2
XNOR3 P1C PH1_N CAL_N VDD VSS input_switch_nor2
XNOR4 P2C PH2_N CAL_N VDD VSS input_switch_nor2

* shunt path: the terminal into R and the terminal onto VP swap each ramp
* W/L=4u/0.3u: about 0.5 kOhm on, small enough that its drift does not upset the TC balance
XMS1 SP P1S A VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; SP into R, same size in every path so both phases see equal R
XMS2 SN P1S VP VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; SN onto VP
XMS3 SN P2S A VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; SN into R
XMS4 SP P2S VP VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; SP onto VP

* calibration path: the tap enters after Rc, ground enters through Rc
* Enter M through a series pair whose middle node X sits on A in shunt mode. One off switch with
* the 50 mV tap across it leaks about 12 nA into M at ff and 85 C, and 18% of that reaches S as a
* constant current that slows low inputs. With X on A the M side sees only 0.18 Vs.
XMC1A T50 P1C X VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half of the pair, which matches XMS1's 0.27 kOhm at tt
XMC1B X P1C M VSS sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u ; half of the pair, minimum length for the least leak into M
XMC1H X CAL_N A VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, carries only the tap side's leak into A
XMC2 VSS P1C VP VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ground onto VP
XMC3 VSS P2C A VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; ground into R through Rc
XMC4 T50 P2C VP VSS sg13_lv_nmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; tap onto VP

* Rc, equal to the Thevenin resistance of the 50 mV tap (50k parallel 550k)
XRC A M VSS rppd w=0.5u l=90u ; 45.8 kOhm at tt

* Rrest, an rhigh section whose -2300 ppm/K cancels the rppd drift, then rppd to VK
XRH1 M N1 VSS rhigh w=0.5u l=5.18u ; 17 kOhm against the rppd drift, leaves 0.19% at wcs and 0.26% at bcs from -20 to 85 C
XRR1 N1 N2 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XRR2 N2 N3 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XRR3 N3 N4 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XRR4 N4 K10 VSS rppd w=0.5u l=20.8u ; trims the path to 250 kOhm with the switch and the S-side section

* S-side section, rppd alone so that k is a ratio of rppd
* The compensation tap VK sits seven units (18.2 kOhm, k = 0.073) from S, which sets k*R*C to the mean
* of the delay at the slow and fast corners. The other unit ends are spare tap points a net change
* apart, each moving k*R*C by about 13 ns.
XRK10 K10 K9 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK9 K9 K8 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK8 K8 VK VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK7 VK K6 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK6 K6 K5 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK5 K5 K4 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK4 K4 K3 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK3 K3 K2 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK2 K2 K1 VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit
XRK1 K1 S VSS rppd w=0.5u l=4.85u ; 2.6 kOhm unit

* wire loads
XW1 A VSS cparasitic c=4f
XW2 M VSS cparasitic c=4f
XW6 X VSS cparasitic c=2f
XW3 VP VSS cparasitic c=10f
XW4 S VSS cparasitic c=6f
XW5 VK VSS cparasitic c=4f
.ends input_switch

* NOR2 for the switch gates
.subckt input_switch_nor2 Y A B VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives one switch gate
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives one switch gate
XMP1 X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, four times n
XMP2 Y B X VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, four times n
.ends input_switch_nor2
