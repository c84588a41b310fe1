* ----------------------------------------------------------------------------
* pmos_below_range.cdl
* A pMOS finger one grid step under the kit's narrowest
* ----------------------------------------------------------------------------
.SUBCKT pmos_below_range A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=415n l=130n ng=1
.ENDS
