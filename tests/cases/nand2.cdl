* ----------------------------------------------------------------------------
* nand2.cdl
* Two-input NAND, a series stack sharing diffusion
* ----------------------------------------------------------------------------
.SUBCKT nand2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN1 Y A MID VSS sg13_lv_nmos w=720n l=130n ng=1
MN2 MID B VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MP2 Y B VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
