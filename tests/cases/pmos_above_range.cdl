* ----------------------------------------------------------------------------
* pmos_above_range.cdl
* A pMOS finger one grid step over the kit's widest
* ----------------------------------------------------------------------------
.SUBCKT pmos_above_range A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.125u l=130n ng=1
.ENDS
