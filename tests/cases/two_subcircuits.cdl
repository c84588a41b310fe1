* ----------------------------------------------------------------------------
* two_subcircuits.cdl
* Two inverters whose pin tables disagree on direction
* ----------------------------------------------------------------------------
.SUBCKT forward A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS

.SUBCKT backward A Y VDD VSS
*.PININFO A:O Y:I VDD:B VSS:B
MN1 A Y VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 A Y VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
