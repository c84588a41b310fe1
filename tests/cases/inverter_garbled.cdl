* ----------------------------------------------------------------------------
* inverter_garbled.cdl
* An inverter schematic with a line that is no device
* ----------------------------------------------------------------------------
.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
this line is no device
.ENDS
