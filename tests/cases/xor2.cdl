* ----------------------------------------------------------------------------
* xor2.cdl
* Exclusive OR from a transmission-gate select
* ----------------------------------------------------------------------------
.SUBCKT xor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B

* input inverters
MN1 AN A VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP1 AN A VDD VDD sg13_lv_pmos w=780n l=130n ng=1
MN2 BN B VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP2 BN B VDD VDD sg13_lv_pmos w=780n l=130n ng=1

* select: YN takes A while B is high and AN while B is low
MN3 YN B A VSS sg13_lv_nmos w=520n l=130n ng=1
MP3 YN BN A VDD sg13_lv_pmos w=780n l=130n ng=1
MN4 YN BN AN VSS sg13_lv_nmos w=520n l=130n ng=1
MP4 YN B AN VDD sg13_lv_pmos w=780n l=130n ng=1

* output inverter
MN5 Y YN VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP5 Y YN VDD VDD sg13_lv_pmos w=960n l=130n ng=1
.ENDS
