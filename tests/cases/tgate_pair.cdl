* ----------------------------------------------------------------------------
* tgate_pair.cdl
* Two transmission gates in series on one control pair
* ----------------------------------------------------------------------------
.SUBCKT tgate_pair A B C CN X VDD VSS
*.PININFO A:I B:O C:I CN:I X:O VDD:B VSS:B
MN1 X C A VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 X CN A VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 B C X VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 B CN X VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
