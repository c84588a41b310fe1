* ----------------------------------------------------------------------------
* det_slice.cdl
* One DET slice on four external clock phases
* ----------------------------------------------------------------------------
.SUBCKT det_slice D CLK_N CLK_P CLKD_N CLKD_P Q VDD VSS
*.PININFO D:I CLK_N:I CLK_P:I CLKD_N:I CLKD_P:I Q:O VDD:B VSS:B

* input inverter
MN1 DN D VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP1 DN D VDD VDD sg13_lv_pmos w=960n l=130n ng=1

* rising branch: nMOS on CLK_P and CLKD_N, pMOS on CLK_N and CLKD_P
MN2 RN1 CLK_P DN VSS sg13_lv_nmos w=520n l=130n ng=1
MN3 X CLKD_N RN1 VSS sg13_lv_nmos w=520n l=130n ng=1
MP2 RP1 CLK_N DN VDD sg13_lv_pmos w=780n l=130n ng=1
MP3 X CLKD_P RP1 VDD sg13_lv_pmos w=780n l=130n ng=1

* falling branch: nMOS on CLK_N and CLKD_P, pMOS on CLK_P and CLKD_N
MN4 FN1 CLK_N DN VSS sg13_lv_nmos w=520n l=130n ng=1
MN5 X CLKD_P FN1 VSS sg13_lv_nmos w=520n l=130n ng=1
MP4 FP1 CLK_P DN VDD sg13_lv_pmos w=780n l=130n ng=1
MP5 X CLKD_N FP1 VDD sg13_lv_pmos w=780n l=130n ng=1

* keeper on X
MN6 XB X VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP6 XB X VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MN7 X XB VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP7 X XB VDD VDD sg13_lv_pmos w=420n l=130n ng=1

* output inverter
MN8 Q X VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP8 Q X VDD VDD sg13_lv_pmos w=960n l=130n ng=1
.ENDS
