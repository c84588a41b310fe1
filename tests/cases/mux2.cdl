* ----------------------------------------------------------------------------
* mux2.cdl
* 2:1 mux with its own select inverter, kit drive-1 sizes
* ----------------------------------------------------------------------------
.SUBCKT mux2 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B

* select inverter
MN1 SN S VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP1 SN S VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1

* input inverters
MN2 A0N A0 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP2 A0N A0 VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN3 A1N A1 VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP3 A1N A1 VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1

* transmission gates: A0 while S is low, A1 while S is high
MN4 XN SN A0N VSS sg13_lv_nmos w=740n l=130n ng=1
MP4 XN S A0N VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN5 XN S A1N VSS sg13_lv_nmos w=740n l=130n ng=1
MP5 XN SN A1N VDD sg13_lv_pmos w=1.12u l=130n ng=1

* output inverter
MN6 X XN VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP6 X XN VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ENDS
