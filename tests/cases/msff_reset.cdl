* ----------------------------------------------------------------------------
* msff_reset.cdl
* Master-slave flip-flop with active-low reset
* ----------------------------------------------------------------------------
.SUBCKT msff_reset D CK RN Q QN VDD VSS
*.PININFO D:I CK:I RN:I Q:O QN:O VDD:B VSS:B
* Stages that the layout generator places one by one and then orders.
*.STAGE clock MN1 MP1 MN2 MP2
*.STAGE master MN3 MP3 MN4 MN5 MP4 MP5 MN6 MP6 MN7 MP7
*.STAGE slave MN8 MP8 MN9 MP9 MN10 MN11 MP10 MP11 MN12 MP12
*.STAGE output MN13 MP13 MN14 MP14

* clock buffer
MN1 CKN CK VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP1 CKN CK VDD VDD sg13_lv_pmos w=780n l=130n ng=1
MN2 CKB CKN VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP2 CKB CKN VDD VDD sg13_lv_pmos w=780n l=130n ng=1

* master input gate, open while CK is low
MN3 M CKN D VSS sg13_lv_nmos w=520n l=130n ng=1
MP3 M CKB D VDD sg13_lv_pmos w=780n l=130n ng=1

* master NAND with reset
MN4 MB M MR1 VSS sg13_lv_nmos w=520n l=130n ng=1
MN5 MR1 RN VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP4 MB M VDD VDD sg13_lv_pmos w=520n l=130n ng=1
MP5 MB RN VDD VDD sg13_lv_pmos w=520n l=130n ng=1

* master feedback, closed while CK is high
MN6 FM MB VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP6 FM MB VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MN7 M CKB FM VSS sg13_lv_nmos w=420n l=130n ng=1
MP7 M CKN FM VDD sg13_lv_pmos w=420n l=130n ng=1

* slave input gate, open while CK is high
MN8 S CKB MB VSS sg13_lv_nmos w=520n l=130n ng=1
MP8 S CKN MB VDD sg13_lv_pmos w=780n l=130n ng=1

* slave forward inverter
MN9 SB S VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP9 SB S VDD VDD sg13_lv_pmos w=780n l=130n ng=1

* slave feedback NAND with reset, closed while CK is low
MN10 F2 SB SR1 VSS sg13_lv_nmos w=420n l=130n ng=1
MN11 SR1 RN VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP10 F2 SB VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MP11 F2 RN VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MN12 S CKN F2 VSS sg13_lv_nmos w=420n l=130n ng=1
MP12 S CKB F2 VDD sg13_lv_pmos w=420n l=130n ng=1

* outputs
MN13 Q S VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP13 Q S VDD VDD sg13_lv_pmos w=960n l=130n ng=1
MN14 QN Q VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP14 QN Q VDD VDD sg13_lv_pmos w=960n l=130n ng=1
.ENDS
