* watchdog timer
.subckt watchdog VDD VSS IB HAND SWAP

* bias input
XMB0 IB IB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode on the bias input, 100 nA
* Filter the bias line, the timer edges would otherwise kick the shared bias through the mirror gates.
XCIB VDD IB cap_cmim w=11.5u l=11.5u ; filters the bias line against timer edges

* divide by about 70 with series stacks of unit devices, so the ratio holds at every corner
XMD0 NG IB VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit copy, 100 nA
XMD1 NG NG VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit diode, narrow so it stays saturated at the fast corner
XMN1 PG NG DN1 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 14 units in series pass a 14th
XMN2 DN1 NG DN2 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN3 DN2 NG DN3 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN4 DN3 NG DN4 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN5 DN4 NG DN5 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN6 DN5 NG DN6 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN7 DN6 NG DN7 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN8 DN7 NG DN8 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN9 DN8 NG DN9 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN10 DN9 NG DN10 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN11 DN10 NG DN11 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN12 DN11 NG DN12 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN13 DN12 NG DN13 VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMN14 DN13 NG VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the divider
XMP0 PG PG VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; unit diode at 7 nA
XCPG VDD PG cap_cmim w=11.5u l=11.5u ; filters the divided bias gate against timer edges

* two timers take turns, the one for the present latch state runs and the other is held empty
* timer A
XMCA1 CA1 PG VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 5 units in series, about 1.4 nA, well above the leakage into the ramp
XMCA2 CA2 PG CA1 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XMCA3 CA3 PG CA2 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XMCA4 CA4 PG CA3 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XMCA5 RAMPA PG CA4 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XCA RAMPA VSS cap_cmim w=80u l=80u ; timer capacitor, about 9.6 pF sets 2.3 ms with the divided current
XMRA1 RAMPA RA RSA VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow stack of two, about 50 pA off leakage at 85 C
XMRA2 RSA RA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; reset stack, low leakage into the ramp
XMSA1 SCHA RAMPA VDD VDD sg13_lv_pmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 2 um2 of gate, its tunnelling stays below 0.6 nA at 85 C
XMSA2 SCHA RAMPA VSS VSS sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; threshold near 0.45 V, tracks the supply

* Schmitt trigger after the threshold stage's gain
* Its feedback acts on the stack's middle nodes, so SCHA carries no keeper and the timer empties
* against nothing but the threshold stage. Long devices keep the current low while SCHA crawls.
XMTAP PA SCHA VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; upper half of the pull-up
XMTAPB UA SCHA PA VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; lower half of the pull-up
XMTAPF PA UA VSS VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; feedback, lowers the threshold for a falling SCHA
XMTAN NA SCHA VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; lower half of the pull-down
XMTANB UA SCHA NA VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; upper half of the pull-down
XMTANF NA UA VDD VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; feedback, raises the threshold for a rising SCHA
XMVAP UBA UA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; one more stage gives the latch a sharp edge
XMVAN UBA UA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; one more stage gives the latch a sharp edge

* timer B
XMCB1 CB1 PG VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XMCB2 CB2 PG CB1 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XMCB3 CB3 PG CB2 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XMCB4 CB4 PG CB3 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XMCB5 RAMPB PG CB4 VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; series unit of the timer source
XCB RAMPB VSS cap_cmim w=80u l=80u ; timer capacitor, as timer A
XMRB1 RAMPB RB RSB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; reset stack, low leakage into the ramp
XMRB2 RSB RB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; reset stack, low leakage into the ramp
XMSB1 SCHB RAMPB VDD VDD sg13_lv_pmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; threshold stage, as timer A
XMSB2 SCHB RAMPB VSS VSS sg13_lv_nmos w=0.15u l=13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; threshold stage, as timer A
XMTBP PB SCHB VDD VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; Schmitt trigger, as timer A
XMTBPB UB SCHB PB VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; Schmitt trigger, as timer A
XMTBPF PB UB VSS VDD sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; Schmitt feedback, as timer A
XMTBN NB SCHB VSS VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; Schmitt trigger, as timer A
XMTBNB UB SCHB NB VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; Schmitt trigger, as timer A
XMTBNF NB UB VDD VSS sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; Schmitt feedback, as timer A
XMVBP UBB UB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMVBN UBB UB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size

* Mask each set input until about 1 us after its timer is released, since emptying a timer kicks its comparator.
XMKA1 KA RA VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, slow release
XMKA2 KA RA VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMKA4 VSS KA VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gate capacitance slows the release
XMKA3P MA KA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMKA3N MA KA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMGAP1 GAX UBA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMGAP2 SA MA GAX VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMGAN1 SA UBA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMGAN2 SA MA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMKB1 KB RB VDD VDD sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, slow logic node
XMKB2 KB RB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMKB4 VSS KB VSS VSS sg13_lv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; MOS capacitor on KB, as in timer A
XMKB3P MB KB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMKB3N MB KB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMGBP1 GBX UBB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMGBP2 SB MB GBX VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMGBN1 SB UBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMGBN2 SB MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size

* latch, timer A sets it and timer B or RST clears it
XMLQP1 LQX SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMLQP2 Q QB LQX VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMLQN1 Q SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMLQN2 Q QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMLBP1 LBX SA VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMLBP2 QB Q LBX VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMLBN1 QB SA VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMLBN2 QB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size

* hold the idle timer empty, and both on RST
XMHAP1 HAX Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMHAP2 RAB RST HAX VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMHAN1 RAB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMHAN2 RAB RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMHAP RA RAB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMHAN RA RAB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMHBP1 HBX QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMHBP2 RBB RST HBX VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMHBN1 RBB QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMHBN2 RBB RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMHBP RB RBB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMHBN RB RBB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size

* drive SWAP from the latch
XMO1P SWAP QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; SWAP driver, twice n for equal edges
XMO1N SWAP QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; SWAP driver

* restart on every HAND edge and every SWAP edge
XMEHD1P EHD1 HAND VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long devices, the pulse must empty a capacitor
XMEHD1N EHD1 HAND VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long devices, the pulse must empty a capacitor
XMEHD2P EHD2 EHD1 VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, slow logic node
XMEHD2N EHD2 EHD1 VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, slow logic node
XMEHD3P EHD3 EHD2 VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, slow logic node
XMEHD3N EHD3 EHD2 VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, slow logic node
XMEHD4P EHD4 EHD3 VDD VDD sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, slow logic node
XMEHD4N EHD4 EHD3 VSS VSS sg13_lv_nmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long channel, slow logic node
XMEHX1 EHU1 HAND VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMEHX2 EHAND EHD3 EHU1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMEHX3 EHU2 EHD1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMEHX4 EHAND EHD4 EHU2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMEHX5 EHAND HAND EHW1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMEHX6 EHW1 EHD4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMEHX7 EHAND EHD1 EHW2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMEHX8 EHW2 EHD3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMRGP RSTB EHAND VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size
XMRGN RSTB EHAND VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; logic gate, minimum size
XMRIP RST RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; logic gate, minimum size
XMRIN RST RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; logic gate, minimum size

* wire loads
XW1 Q VSS cparasitic c=1f
XW2 QB VSS cparasitic c=1f
XW3 SA VSS cparasitic c=1f
XW4 SB VSS cparasitic c=1f
XW5 RST VSS cparasitic c=3f
XW6 RA VSS cparasitic c=1f
XW7 RB VSS cparasitic c=1f
XW8 PG VSS cparasitic c=1f
XW9 DN1 VSS cparasitic c=1f
XW10 DN2 VSS cparasitic c=1f
XW11 DN3 VSS cparasitic c=1f
XW12 DN4 VSS cparasitic c=1f
XW13 DN5 VSS cparasitic c=1f
XW14 DN6 VSS cparasitic c=1f
XW15 DN7 VSS cparasitic c=1f
XW16 DN8 VSS cparasitic c=1f
XW17 DN9 VSS cparasitic c=1f
XW18 DN10 VSS cparasitic c=1f
XW19 DN11 VSS cparasitic c=1f
XW20 DN12 VSS cparasitic c=1f
XW21 DN13 VSS cparasitic c=1f
XW22 CA1 VSS cparasitic c=1f
XW23 CA2 VSS cparasitic c=1f
XW24 CA3 VSS cparasitic c=1f
XW25 CA4 VSS cparasitic c=1f
XW35 RAMPA VSS cparasitic c=3f
XW36 SCHA VSS cparasitic c=1f
XW37 UA VSS cparasitic c=1f
XW38 UBA VSS cparasitic c=1f
XW39 CB1 VSS cparasitic c=1f
XW40 CB2 VSS cparasitic c=1f
XW41 CB3 VSS cparasitic c=1f
XW42 CB4 VSS cparasitic c=1f
XW52 RAMPB VSS cparasitic c=3f
XW53 SCHB VSS cparasitic c=1f
XW54 UB VSS cparasitic c=1f
XW55 UBB VSS cparasitic c=1f
XW56 PA VSS cparasitic c=0.5f
XW57 NA VSS cparasitic c=0.5f
XW58 PB VSS cparasitic c=0.5f
XW59 NB VSS cparasitic c=0.5f
.ends watchdog
