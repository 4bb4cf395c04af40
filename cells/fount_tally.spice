* fount-tally analog top
.subckt fount_tally VDD VSS SP SN VREF EN PULSE SLOPE READY CAL_SEL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* bias and reference taps
XBIAS VDD VSS EN READY IB_OTAA IB_OTAB IB_WIN IB_HAND IB_WD IB_OS bias
XDIV VREF VSS T50 T100 T300 T500 reference_divider

* input multiplexer, reversal and R
XIN VDD VSS SP SN T50 CAL_SEL PH1 PH1_N PH2 PH2_N S VP VK input_switch

* ping-pong integrator and its capacitor
XCORE VDD VSS S VP OUT T300 INTA INTA_N NULA NULA_N INTB INTB_N NULB NULB_N IB_OTAA IB_OTAB integrator_core
XTRIM VDD VSS S OUT VP TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_array

* slope and handover decisions
XWIN VDD VSS OUT VK T100 T500 IB_WIN SLOPE SLOPE_N window_comparator
XHAND VDD VSS OUT VP T300 IB_HAND HAND HAND_N handover_comparator
XWD VDD VSS IB_WD HAND SWAP watchdog

* switch phases and output pulse
XPG VDD VSS SLOPE HAND SWAP PH1 PH1_N PH2 PH2_N INTA INTA_N NULA NULA_N INTB INTB_N NULB NULB_N phase_generator
XOS VDD VSS IB_OS SLOPE PULSE one_shot
.ends fount_tally
