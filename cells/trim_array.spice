* Six-bit capacitor trim array
.subckt trim_array VDD VSS S OUT VP T5 T4 T3 T2 T1 T0

* fixed capacitance
XCF1 S OUT cap_cmim w=25.11u l=25.11u ; quarter of the 3.8 pF Cfix, top plate on S
XCF2 S OUT cap_cmim w=25.11u l=25.11u ; quarter of the 3.8 pF Cfix, top plate on S
XCF3 S OUT cap_cmim w=25.11u l=25.11u ; quarter of the 3.8 pF Cfix, top plate on S
XCF4 S OUT cap_cmim w=25.11u l=25.11u ; quarter of the 3.8 pF Cfix, top plate on S

* bit 5, 32 units
XC5_1 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_2 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_3 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_4 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_5 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_6 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_7 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_8 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_9 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_10 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_11 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_12 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_13 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_14 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_15 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_16 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_17 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_18 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_19 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_20 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_21 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_22 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_23 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_24 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_25 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_26 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_27 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_28 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_29 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_30 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_31 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC5_32 S B5 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XMI5N T5_N T5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement for the switch pair
XMI5P T5_N T5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement for the switch pair
XMO5N B5 T5 OUT VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; on to OUT, sized for about 5 ns with the bit at the slow corner
XMO5P B5 T5_N OUT VDD sg13_lv_pmos w=20u l=0.13u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; carries the upper half of the OUT range
XMV5N B5 T5_N VP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; off to VP, near ground so NMOS alone
XW5 B5 VSS cparasitic c=32f

* bit 4, 16 units
XC4_1 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_2 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_3 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_4 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_5 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_6 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_7 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_8 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_9 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_10 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_11 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_12 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_13 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_14 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_15 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC4_16 S B4 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XMI4N T4_N T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement for the switch pair
XMI4P T4_N T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement for the switch pair
XMO4N B4 T4 OUT VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; on to OUT, half the next bit
XMO4P B4 T4_N OUT VDD sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; carries the upper half of the OUT range
XMV4N B4 T4_N VP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; off to VP, near ground so NMOS alone
XW4 B4 VSS cparasitic c=16f

* bit 3, 8 units
XC3_1 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC3_2 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC3_3 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC3_4 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC3_5 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC3_6 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC3_7 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC3_8 S B3 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XMI3N T3_N T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement for the switch pair
XMI3P T3_N T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement for the switch pair
XMO3N B3 T3 OUT VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; on to OUT, half the next bit
XMO3P B3 T3_N OUT VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; carries the upper half of the OUT range
XMV3N B3 T3_N VP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off to VP, near ground so NMOS alone
XW3 B3 VSS cparasitic c=8f

* bit 2, 4 units
XC2_1 S B2 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC2_2 S B2 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC2_3 S B2 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC2_4 S B2 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XMI2N T2_N T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement for the switch pair
XMI2P T2_N T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement for the switch pair
XMO2N B2 T2 OUT VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; on to OUT, half the next bit
XMO2P B2 T2_N OUT VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; carries the upper half of the OUT range
XMV2N B2 T2_N VP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; off to VP, near ground so NMOS alone
XW2 B2 VSS cparasitic c=4f

* bit 1, 2 units
XC1_1 S B1 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XC1_2 S B1 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XMI1N T1_N T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement for the switch pair
XMI1P T1_N T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement for the switch pair
XMO1N B1 T1 OUT VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; on to OUT, half the next bit
XMO1P B1 T1_N OUT VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; carries the upper half of the OUT range
XMV1N B1 T1_N VP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; off to VP, near ground so NMOS alone
XW1 B1 VSS cparasitic c=2f

* bit 0, 1 unit
XC0_1 S B0 cap_cmim w=5.485u l=5.485u ; 46 fF unit
XMI0N T0_N T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; complement for the switch pair
XMI0P T0_N T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; complement for the switch pair
XMO0N B0 T0 OUT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; on to OUT, half the next bit
XMO0P B0 T0_N OUT VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; carries the upper half of the OUT range
XMV0N B0 T0_N VP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; off to VP, near ground so NMOS alone
XW0 B0 VSS cparasitic c=2f

* wire and bottom-plate loads
XWS S VSS cparasitic c=10f
XWO OUT VSS cparasitic c=40f
.ends trim_array
