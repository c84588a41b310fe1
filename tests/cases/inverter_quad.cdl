* ----------------------------------------------------------------------------
* inverter_quad.cdl
* Four separate inverters, a case for Metal1 spacing at fixed width
* ----------------------------------------------------------------------------
.SUBCKT inverter_quad A1 A2 A3 A4 Y1 Y2 Y3 Y4 VDD VSS
*.PININFO A1:I A2:I A3:I A4:I Y1:O Y2:O Y3:O Y4:O VDD:B VSS:B
MN1 Y1 A1 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 Y1 A1 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 Y2 A2 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 Y2 A2 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN3 Y3 A3 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP3 Y3 A3 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN4 Y4 A4 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP4 Y4 A4 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
