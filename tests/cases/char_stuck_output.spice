* ----------------------------------------------------------------------------
* char_stuck_output.spice
* Driver netlist whose CLKD_P never switches
* ----------------------------------------------------------------------------
* The last stage's input is tied to VSS, so CLKD_P stays high and its delay
* measures can never trigger.

.subckt detclkdrv_2 CLK CLK_N CLK_P CLKD_N CLKD_P VDD VSS
XN1 CLK_N CLK VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XP1 CLK_N CLK VDD VDD sg13_lv_pmos w=1.08u l=0.13u
XN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=1.08u l=0.13u
XN3 CLKD_N CLK_P VSS VSS sg13_lv_nmos w=1.44u l=0.13u
XP3 CLKD_N CLK_P VDD VDD sg13_lv_pmos w=2.16u l=0.13u
XN4 CLKD_P VSS VSS VSS sg13_lv_nmos w=1.44u l=0.13u
XP4 CLKD_P VSS VDD VDD sg13_lv_pmos w=2.16u l=0.13u
.ends detclkdrv_2
