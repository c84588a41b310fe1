* ----------------------------------------------------------------------------
* clocked_inverter.cdl
* Clocked inverter, a four-high stack
* ----------------------------------------------------------------------------
.SUBCKT clocked_inverter A CK CKN Y VDD VSS
*.PININFO A:I CK:I CKN:I Y:O VDD:B VSS:B
MP1 UP A VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
MP2 Y CKN UP VDD sg13_lv_pmos w=1.08u l=130n ng=1
MN2 Y CK DOWN VSS sg13_lv_nmos w=720n l=130n ng=1
MN1 DOWN A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
.ENDS
