* ----------------------------------------------------------------------------
* tgate_latch_narrow.cdl
* tgate_latch with 420 nm transmission and feedback gates
* ----------------------------------------------------------------------------
.SUBCKT tgate_latch_narrow D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B

* clock inverter
MN1 CKN CK VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 CKN CK VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1

* input gate, open while CK is high
MN2 X CK D VSS sg13_lv_nmos w=420n l=130n ng=1
MP2 X CKN D VDD sg13_lv_pmos w=420n l=130n ng=1

* forward inverter
MN3 QN X VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP3 QN X VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1

* feedback inverter and gate, closed while CK is high
MN4 FB QN VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP4 FB QN VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MN5 X CKN FB VSS sg13_lv_nmos w=420n l=130n ng=1
MP5 X CK FB VDD sg13_lv_pmos w=420n l=130n ng=1

* output inverter
MN6 Q QN VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP6 Q QN VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1
.ENDS
