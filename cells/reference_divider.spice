* Reference divider
.subckt reference_divider VREF VSS T50 T100 T300 T500

* twelve 50 kOhm units, 50 mV each from the 0.6 V reference
* l=98.2u gives 50.0 kOhm at tt; unit length matches the Rc section of the input resistance
XR1 T50 VSS VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR2 T100 T50 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR3 N150 T100 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR4 N200 N150 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR5 N250 N200 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR6 T300 N250 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR7 N350 T300 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR8 N400 N350 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR9 N450 N400 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR10 T500 N450 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR11 N550 T500 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit
XR12 VREF N550 VSS rppd w=0.5u l=98.2u ; 50 kOhm unit

* tap wiring to the comparators and the input switch
XW1 T50 VSS cparasitic c=5f
XW2 T100 VSS cparasitic c=5f
XW3 T300 VSS cparasitic c=8f
XW4 T500 VSS cparasitic c=5f
.ends reference_divider
