* ----------------------------------------------------------------------------
* tgate_mux.cdl
* Two transmission gates onto one node, opposite controls
* ----------------------------------------------------------------------------
.SUBCKT tgate_mux A B C CN X VDD VSS
*.PININFO A:I B:I C:I CN:I X:O VDD:B VSS:B
MN1 X C A VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 X CN A VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 X CN B VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 X C B VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
