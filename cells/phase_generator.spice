* Phase generator
.subckt phase_generator VDD VSS SLOPE HAND SWAP PH1 PH1_N PH2 PH2_N INTA INTA_N NULA NULA_N INTB INTB_N NULB NULB_N

* reversal phases, non-overlapping: PH2 follows SLOPE, PH1 its complement
XIS1 SLOPE SLOPE_N VDD VSS phase_generator_inv
XNR1 P2 SLOPE_N D1 VDD VSS phase_generator_nor2
XNR2 P1 SLOPE D2 VDD VSS phase_generator_nor2
XDR3 P2 D2 VDD VSS phase_generator_delay
XDR4 P1 D1 VDD VSS phase_generator_delay
XBR1 P2 PH2_N VDD VSS phase_generator_buf
XBR2 PH2_N PH2 VDD VSS phase_generator_buf
XBR3 P1 PH1_N VDD VSS phase_generator_buf
XBR4 PH1_N PH1 VDD VSS phase_generator_buf

* ownership: OTA A integrates while HAND xor SWAP
XIW1 SWAP SWAP_N VDD VSS phase_generator_inv
XIH1 HAND HAND_N VDD VSS phase_generator_inv
XMX1 HAND SWAP_N SELX VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pass HAND while SWAP low
XMX2 HAND SWAP SELX VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pass HAND while SWAP low
XMX3 HAND_N SWAP SELX VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; pass HAND_N while SWAP high
XMX4 HAND_N SWAP_N SELX VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; pass HAND_N while SWAP high

* swap delay: the owner changes about 1 us after the centre crossing, once OUT has moved
* past the handover threshold by more than the glitch that the new OTA makes as it connects
XIS2 SELX SELX_N VDD VSS phase_generator_inv
XDW1 SELX_N DEL VDD VSS phase_generator_dwell
XIS3 DEL SEL VDD VSS phase_generator_inv
XIS4 SEL SEL_N VDD VSS phase_generator_inv

* integrate phases, non-overlapping, one delay behind the storage phases
XDS1 SEL DSEL VDD VSS phase_generator_delay
XDS2 SEL_N DSEL_N VDD VSS phase_generator_delay
XNI1 IA DSEL_N DB VDD VSS phase_generator_nor2
XNI2 IB DSEL DA VDD VSS phase_generator_nor2
XDI1 IA DA VDD VSS phase_generator_delay
XDI2 IB DB VDD VSS phase_generator_delay

* storage phases: fall at once on a new owner, rise a delay after the other OTA took over
XNS1 NA SEL DB_N VDD VSS phase_generator_nor2
XNS2 NB SEL_N DA_N VDD VSS phase_generator_nor2
XDN1 DB DBB VDD VSS phase_generator_delay
XDN2 DA DAA VDD VSS phase_generator_delay
XIN1 DBB DB_N VDD VSS phase_generator_inv
XIN2 DAA DA_N VDD VSS phase_generator_inv

* switch drivers
XBI1 IA INTA_N VDD VSS phase_generator_buf
XBI2 INTA_N INTA VDD VSS phase_generator_buf
XBI3 IB INTB_N VDD VSS phase_generator_buf
XBI4 INTB_N INTB VDD VSS phase_generator_buf
XBN1 NA NULA_N VDD VSS phase_generator_buf
XBN2 NULA_N NULA VDD VSS phase_generator_buf
XBN3 NB NULB_N VDD VSS phase_generator_buf
XBN4 NULB_N NULB VDD VSS phase_generator_buf
.ends phase_generator

* inverter for logic nodes
.subckt phase_generator_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, fan-out of two
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice n for equal edges
XW Y VSS cparasitic c=1f
.ends phase_generator_inv

* switch driver, for up to 1 pF of switch gates
.subckt phase_generator_buf A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; edges under 5 ns into 200 fF
XMP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice n for equal edges
XW Y VSS cparasitic c=3f
.ends phase_generator_buf

* NOR2
.subckt phase_generator_nor2 Y A B VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XMP1 X A VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, four times n
XMP2 Y B X VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair, four times n
XW Y VSS cparasitic c=1f
.ends phase_generator_nor2

* delay of about 10 ns, two long-channel inverters
.subckt phase_generator_delay A Y VDD VSS
XMN1 X A VSS VSS sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=3u sets the delay
XMP1 X A VDD VDD sg13_lv_pmos w=0.6u l=3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; L=3u sets the delay
XMN2 Y X VSS VSS sg13_lv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=3u sets the delay
XMP2 Y X VDD VDD sg13_lv_pmos w=0.6u l=3u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; L=3u sets the delay
XW X VSS cparasitic c=1f
.ends phase_generator_delay

* swap delay of about 1 us, long-channel inverters into MIM loads
.subckt phase_generator_dwell A Y VDD VSS
XMN1 X1 A VSS VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; L=20u, a few hundred nA into the load
XMP1 X1 A VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; L=20u, a few hundred nA into the load
XC1 X1 VSS cap_cmim w=21u l=21u ; 0.66 pF load sets the delay
XMN2 X2 X1 VSS VSS sg13_lv_nmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; second slow stage
XMP2 X2 X1 VDD VDD sg13_lv_pmos w=0.6u l=20u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; second slow stage
XC2 X2 VSS cap_cmim w=21u l=21u ; 0.66 pF load sets the delay

* Schmitt trigger on the slow edge
* X2 swings rail to rail after two inverting stages, so the trigger's threshold only moves the
* delay. Its feedback devices act on the stack's middle nodes, so X3 snaps with no keeper on it.
* The devices are 2 um long to limit the current through the stack while X2 crawls past it.
XMP3 SP X2 VDD VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; upper half of the pull-up
XMP3B X3 X2 SP VDD sg13_lv_pmos w=0.6u l=2u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; lower half of the pull-up
XMP3F SP X3 VSS VDD sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; feedback, lowers the threshold for a falling X2
XMN3 SN X2 VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; lower half of the pull-down
XMN3B X3 X2 SN VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; upper half of the pull-down
XMN3F SN X3 VDD VSS sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; feedback, raises the threshold for a rising X2
XMN4 Y X3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; output, minimum
XMP4 Y X3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u ; output, minimum
XW3 X3 VSS cparasitic c=1f
XW4 Y VSS cparasitic c=1f
XW5 SP VSS cparasitic c=0.5f
XW6 SN VSS cparasitic c=0.5f
.ends phase_generator_dwell
