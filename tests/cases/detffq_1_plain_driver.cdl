* ----------------------------------------------------------------------------
* detffq_1_plain_driver.cdl
* detffq_1 on the letter's plain four-inverter driver
* ----------------------------------------------------------------------------
*
* cells/detffq_1.cdl with the delay and restoring inverters replaced by one
* inverter from CLK_P, so the driver is the chain of four inverters of the
* letter. The subcircuit keeps the cell's name, so the window bench of the
* cell runs on it unchanged (signoff/plain_driver.toml). Its short windows
* are one stage long and every write fails: a listed miss.

.SUBCKT detffq_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* ---- stage 1: CLK to CLK_N -------------------------------------------------
* Restores a slow CLK edge. Drives stage 2 and two pass gates.
MN1 CLK_N CLK VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP1 CLK_N CLK VDD VDD sg13_lv_pmos w=960n l=130n ng=1

* ---- stage 2: CLK_N to CLK_P -----------------------------------------------
* Opens both short windows, which stage 3 closes one stage later.
MN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=960n l=130n ng=1

* ---- stage 3: CLK_P to CLKD_N, the letter's third inverter -----------------
MN3 CLKD_N CLK_P VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP3 CLKD_N CLK_P VDD VDD sg13_lv_pmos w=780n l=130n ng=1

* ---- stage 4: CLKD_N to CLKD_P ---------------------------------------------
* Closes the long windows one stage after the short ones.
MN5 CLKD_P CLKD_N VSS VSS sg13_lv_nmos w=520n l=130n ng=1
MP5 CLKD_P CLKD_N VDD VDD sg13_lv_pmos w=780n l=130n ng=1

* ---- input inverter: D to DN -----------------------------------------------
* Part of the write path, so the write time does not depend on the driver of
* the D pin. Wide pMOS because the written 1 is the slow write.
MN6 DN D VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP6 DN D VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1

* ---- rising branch ---------------------------------------------------------
* The device gated by the opening phase faces X and the one gated by the
* closing phase faces DN, so the series node already holds DN when the window
* opens. The pMOS pairs are at the widest single finger because a written 1
* against the keeper is the slowest write at fs_cold.
MN7 X CLK_P RN VSS sg13_lv_nmos w=640n l=130n ng=1
MN8 RN CLKD_N DN VSS sg13_lv_nmos w=640n l=130n ng=1
MP7 X CLK_N RP VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP8 RP CLKD_P DN VDD sg13_lv_pmos w=1.12u l=130n ng=1

* ---- falling branch --------------------------------------------------------
MN9 X CLK_N FN VSS sg13_lv_nmos w=640n l=130n ng=1
MN10 FN CLKD_P DN VSS sg13_lv_nmos w=640n l=130n ng=1
MP9 X CLK_P FP VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP10 FP CLKD_N DN VDD sg13_lv_pmos w=1.12u l=130n ng=1

* ---- keeper on X -----------------------------------------------------------
* Each keeper leg is a short device on X in series with a long limiter at the
* rail. The short devices are gated by XB, which carries only their gates, so
* the keeper stops fighting a write as soon as X passes the trip point of
* MN11 MP11. The limiters are gated by XS from a second inverter, because
* their 1.3 um2 of gate on XB held the keeper on until after the window
* closed and X fell back at fs_cold. MN11 is wider than MP11, so XB falls
* and the pull-down leg lets go early in a write of 1, the slower write.
MN11 XB X VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP11 XB X VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MN12 XS X VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP12 XS X VDD VDD sg13_lv_pmos w=420n l=130n ng=1
MN13 X XB KN VSS sg13_lv_nmos w=420n l=130n ng=1
MP13 X XB KP VDD sg13_lv_pmos w=420n l=130n ng=1

* The limiters keep the keeper weak enough to be overwritten in the short
* windows: about 28 uA (nMOS, L = 2 um) and 13 uA (pMOS, L = 1 um) at tt,
* against 60 to 90 uA through a pass pair. At L = 1.2 um for the nMOS the
* fs_cold written 1 kept only 60 ps of margin. A static keeper holds X
* against leakage at 125 C for any half period.
MN14 KN XS VSS VSS sg13_lv_nmos w=420n l=2u ng=1
MP14 KP XS VDD VDD sg13_lv_pmos w=420n l=1u ng=1

* ---- output inverter: X to Q -----------------------------------------------
MN15 Q X VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP15 Q X VDD VDD sg13_lv_pmos w=960n l=130n ng=1
.ENDS
