* ----------------------------------------------------------------------------
* pipe_nets.cdl
* An inverter pair with a vertical bar in its net names
* ----------------------------------------------------------------------------
.SUBCKT pipe_nets A|0 Y|0 VDD VSS
*.PININFO A|0:I Y|0:O VDD:B VSS:B
MN1 mid|a A|0 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 mid|a A|0 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 Y|0 mid|a VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 Y|0 mid|a VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
