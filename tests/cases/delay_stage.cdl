* ----------------------------------------------------------------------------
* delay_stage.cdl
* Long-channel delay inverter and its restoring inverter
* ----------------------------------------------------------------------------
* Stage 3 of the clock driver of detffq_1, at the sizes of cells/detffq_1.cdl:
* the delay inverter's gate column pairs an nMOS of L = 2.5 um with a pMOS
* of L = 0.5 um, and the restoring inverter has short channels.
.SUBCKT delay_stage CLK_N CLKD_N VDD VSS
*.PININFO CLK_N:I CLKD_N:O VDD:B VSS:B

* delay inverter, nMOS 2.5 um and pMOS 0.5 um long
MN3 CLKM CLK_N VSS VSS sg13_lv_nmos w=420n l=2.5u ng=1
MP3 CLKM CLK_N VDD VDD sg13_lv_pmos w=420n l=500n ng=1

* restoring inverter
MN4 CLKD_N CLKM VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP4 CLKD_N CLKM VDD VDD sg13_lv_pmos w=640n l=130n ng=1
.ENDS
