* ----------------------------------------------------------------------------
* inverter_ng16.cdl
* Inverter of sixteen fingers a device
* ----------------------------------------------------------------------------
.SUBCKT inverter_ng16 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=11.52u l=130n ng=16
MP1 Y A VDD VDD sg13_lv_pmos w=17.28u l=130n ng=16
.ENDS
