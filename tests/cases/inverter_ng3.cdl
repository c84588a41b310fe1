* ----------------------------------------------------------------------------
* inverter_ng3.cdl
* Inverter of three fingers a device
* ----------------------------------------------------------------------------
.SUBCKT inverter_ng3 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.16u l=130n ng=3
MP1 Y A VDD VDD sg13_lv_pmos w=3.24u l=130n ng=3
.ENDS
