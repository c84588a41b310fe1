* ----------------------------------------------------------------------------
* inverter_pair.cdl
* Two inverters in a chain, a placer test case
* ----------------------------------------------------------------------------
.SUBCKT inverter_pair A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 M A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 M A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 Y M VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 Y M VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
