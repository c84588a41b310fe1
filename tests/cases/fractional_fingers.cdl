* ----------------------------------------------------------------------------
* fractional_fingers.cdl
* An inverter whose pMOS has ng=2.5
* ----------------------------------------------------------------------------
.SUBCKT fractional_fingers A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.5u l=130n ng=2.5
.ENDS
