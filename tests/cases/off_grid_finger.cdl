* ----------------------------------------------------------------------------
* off_grid_finger.cdl
* An inverter whose nMOS fingers are 362.5 nm wide
* ----------------------------------------------------------------------------
.SUBCKT off_grid_finger A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=725n l=130n ng=2
MP1 Y A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
