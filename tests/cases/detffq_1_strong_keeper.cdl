* ----------------------------------------------------------------------------
* detffq_1_strong_keeper.cdl
* detffq_1 with a keeper four times too strong
* ----------------------------------------------------------------------------
*
* cells/detffq_1.cdl with MN13, MP13, MN14 and MP14 four times as wide. The
* window bench must report every write as failed: a margin far below its row
* and no capture. With the delay nMOS at L = 3.25 um the falling write of 0
* still succeeds at tt, a listed miss of tests/test_window.py.

.SUBCKT detffq_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B

* ---- stage 1: CLK to CLK_N -------------------------------------------------
* Restores a slow CLK edge, so every pass gate sees a sharp phase even at the
* largest CLK slew. Drives stage 2, the delay inverter's 1.66 um2 of gate and
* two pass gates.
MN1 CLK_N CLK VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP1 CLK_N CLK VDD VDD sg13_lv_pmos w=960n l=130n ng=1

* ---- stage 2: CLK_N to CLK_P -----------------------------------------------
* Opens both short windows. The sooner CLK_P follows a slow CLK_N, the
* longer both windows are, with little change to their close or the hold.
* Wider devices here leave the cell unroutable within its 41 sites.
MN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=960n l=130n ng=1

* ---- stage 3: delay and restoring inverters, CLK_N to CLKD_N ---------------
* The delay inverter sets the short windows. Its nMOS (L = 3.25 um) delays
* the fall of CLKM after a falling CLK edge and so sets the window of a
* written 1 through MP10 MP9, the slowest write. That write is weakest cold
* at 1.08 V with slow transistors, where the pMOS pair has little overdrive
* while the long nMOS is fast. Its pMOS (L = 0.7 um) sets the rising-edge
* window of a written 0 through MN8 MN7, least at the same corner. Each
* length trades hold time for that corner's margin, and L = 3.5 um for the
* nMOS does not route in 41 sites.
MN3 CLKM CLK_N VSS VSS sg13_lv_nmos w=420n l=3.25u ng=1
MP3 CLKM CLK_N VDD VDD sg13_lv_pmos w=420n l=700n ng=1

* The restoring inverter turns the slow CLKM ramp into a sharp CLKD_N edge.
* Its pMOS is the narrowest of the row, which lowers the switching point: the
* falling-edge window of the written 1 grows and the rising-edge window
* shrinks.
MN4 CLKD_N CLKM VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP4 CLKD_N CLKM VDD VDD sg13_lv_pmos w=420n l=130n ng=1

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
* against the keeper is the slowest write, cold at 1.08 V. The nMOS pairs
* pass a 0 in about two thirds of that time at tt and need no more width.
MN7 X CLK_P RN VSS sg13_lv_nmos w=640n l=130n ng=1
MN8 RN CLKD_N DN VSS sg13_lv_nmos w=640n l=130n ng=1
MP7 X CLK_N RP VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP8 RP CLKD_P DN VDD sg13_lv_pmos w=1.12u l=130n ng=1

* ---- falling branch --------------------------------------------------------
MN9 X CLK_N FN VSS sg13_lv_nmos w=640n l=130n ng=1
MN10 FN CLKD_P DN VSS sg13_lv_nmos w=640n l=130n ng=1
MP9 X CLK_P FP VDD sg13_lv_pmos w=1.12u l=130n ng=1
MP10 FP CLKD_N DN VDD sg13_lv_pmos w=1.12u l=130n ng=1

* ---- keeper on X, every leg device four times as wide -----------------------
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
MN13 X XB KN VSS sg13_lv_nmos w=1.68u l=130n ng=1
MP13 X XB KP VDD sg13_lv_pmos w=1.68u l=130n ng=1

* Limiters four times as wide as in cells/detffq_1.cdl.
MN14 KN XS VSS VSS sg13_lv_nmos w=1.68u l=2u ng=1
MP14 KP XS VDD VDD sg13_lv_pmos w=1.68u l=1u ng=1

* ---- output inverter: X to Q -----------------------------------------------
MN15 Q X VSS VSS sg13_lv_nmos w=640n l=130n ng=1
MP15 Q X VDD VDD sg13_lv_pmos w=960n l=130n ng=1
.ENDS
