* ----------------------------------------------------------------------------
* char_nand2.spice
* nand2.cdl with its devices as kit subcircuits
* ----------------------------------------------------------------------------
* The schematic of tests/cases/nand2.cdl for ngspice, in which the kit's
* transistors are subcircuits. A drives the device next to Y and B the one at
* VSS, so the two inputs have different delays.

.subckt nand2 A B Y VDD VSS
XN1 Y A MID VSS sg13_lv_nmos w=0.72u l=0.13u
XN2 MID B VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XP1 Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u
XP2 Y B VDD VDD sg13_lv_pmos w=1.08u l=0.13u
.ends nand2
