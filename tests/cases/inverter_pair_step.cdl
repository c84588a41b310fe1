* ----------------------------------------------------------------------------
* inverter_pair_step.cdl
* Two inverters sharing VSS across nMOS of 640 and 740 nm
* ----------------------------------------------------------------------------
.SUBCKT inverter_pair_step A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 M A VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP1 M A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 Y M VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP2 Y M VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
