* ----------------------------------------------------------------------------
* inverter_chain.cdl
* Twenty inverters in a chain, forty devices to place
* ----------------------------------------------------------------------------
.SUBCKT inverter_chain A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 N1 A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 N1 A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 N2 N1 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 N2 N1 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN3 N3 N2 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP3 N3 N2 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN4 N4 N3 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP4 N4 N3 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN5 N5 N4 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP5 N5 N4 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN6 N6 N5 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP6 N6 N5 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN7 N7 N6 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP7 N7 N6 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN8 N8 N7 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP8 N8 N7 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN9 N9 N8 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP9 N9 N8 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN10 N10 N9 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP10 N10 N9 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN11 N11 N10 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP11 N11 N10 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN12 N12 N11 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP12 N12 N11 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN13 N13 N12 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP13 N13 N12 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN14 N14 N13 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP14 N14 N13 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN15 N15 N14 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP15 N15 N14 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN16 N16 N15 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP16 N16 N15 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN17 N17 N16 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP17 N17 N16 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN18 N18 N17 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP18 N18 N17 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN19 N19 N18 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP19 N19 N18 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN20 Y N19 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP20 Y N19 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
