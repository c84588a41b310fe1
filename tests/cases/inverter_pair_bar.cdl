* ----------------------------------------------------------------------------
* inverter_pair_bar.cdl
* Two inverters joined by a net named with a bar
* ----------------------------------------------------------------------------
.SUBCKT inverter_pair_bar A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 N|1 A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 N|1 A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 Y N|1 VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 Y N|1 VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
