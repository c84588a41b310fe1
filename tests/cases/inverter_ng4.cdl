* ----------------------------------------------------------------------------
* inverter_ng4.cdl
* Inverter of four fingers a device
* ----------------------------------------------------------------------------
.SUBCKT inverter_ng4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=2.88u l=130n ng=4
MP1 Y A VDD VDD sg13_lv_pmos w=4.32u l=130n ng=4
.ENDS
