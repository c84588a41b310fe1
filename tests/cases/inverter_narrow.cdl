* ----------------------------------------------------------------------------
* inverter_narrow.cdl
* Inverter of the narrowest fingers the kit draws
* ----------------------------------------------------------------------------
.SUBCKT inverter_narrow A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=420n l=130n ng=1
.ENDS
