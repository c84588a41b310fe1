* ----------------------------------------------------------------------------
* tgate_mux_narrow.cdl
* tgate_mux with every device at 420 nm
* ----------------------------------------------------------------------------
.SUBCKT tgate_mux_narrow A B C CN X VDD VSS
*.PININFO A:I B:I C:I CN:I X:O VDD:B VSS:B
MN1 X C A VSS sg13_lv_nmos w=420n l=130n ng=1
MP1 X CN A VDD sg13_lv_pmos w=420n l=130n ng=1
MN2 X CN B VSS sg13_lv_nmos w=420n l=130n ng=1
MP2 X C B VDD sg13_lv_pmos w=420n l=130n ng=1
.ENDS
