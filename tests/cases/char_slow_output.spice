* ----------------------------------------------------------------------------
* char_slow_output.spice
* Driver netlist whose CLKD_P settles too slowly
* ----------------------------------------------------------------------------
* 4 kohm in series with CLKD_P and 100 fF after it (0.4 ns) let the pin pass
* its 80 % level but keep it short of its rail at the end of a 1 ns window.

.subckt detclkdrv_2 CLK CLK_N CLK_P CLKD_N CLKD_P VDD VSS
XN1 CLK_N CLK VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XP1 CLK_N CLK VDD VDD sg13_lv_pmos w=1.08u l=0.13u
XN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=1.08u l=0.13u
XN3 CLKD_N CLK_P VSS VSS sg13_lv_nmos w=1.44u l=0.13u
XP3 CLKD_N CLK_P VDD VDD sg13_lv_pmos w=2.16u l=0.13u
XN4 STAGE4 CLKD_N VSS VSS sg13_lv_nmos w=1.44u l=0.13u
XP4 STAGE4 CLKD_N VDD VDD sg13_lv_pmos w=2.16u l=0.13u
RSLOW STAGE4 CLKD_P 4k
CSLOW CLKD_P VSS 100f
.ends detclkdrv_2
