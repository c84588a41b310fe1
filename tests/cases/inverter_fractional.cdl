* ----------------------------------------------------------------------------
* inverter_fractional.cdl
* An inverter whose nMOS asks for 2.5 fingers
* ----------------------------------------------------------------------------
.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=1.5u l=130n ng=2.5
MP1 Y A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
