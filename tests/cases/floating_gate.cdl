* ----------------------------------------------------------------------------
* floating_gate.cdl
* An inverter pair whose second gate net nothing drives
* ----------------------------------------------------------------------------
.SUBCKT floating_gate A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 M A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 M A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 Y F VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 Y F VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
