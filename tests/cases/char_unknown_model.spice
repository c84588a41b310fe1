* ----------------------------------------------------------------------------
* char_unknown_model.spice
* Driver netlist naming a device model that does not exist
* ----------------------------------------------------------------------------

.subckt detclkdrv_2 CLK CLK_N CLK_P CLKD_N CLKD_P VDD VSS
XN1 CLK_N CLK VSS VSS no_such_model w=0.72u l=0.13u
XP1 CLK_N CLK VDD VDD sg13_lv_pmos w=1.08u l=0.13u
XN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=0.72u l=0.13u
XP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=1.08u l=0.13u
XN3 CLKD_N CLK_P VSS VSS sg13_lv_nmos w=1.44u l=0.13u
XP3 CLKD_N CLK_P VDD VDD sg13_lv_pmos w=2.16u l=0.13u
XN4 CLKD_P CLKD_N VSS VSS sg13_lv_nmos w=1.44u l=0.13u
XP4 CLKD_P CLKD_N VDD VDD sg13_lv_pmos w=2.16u l=0.13u
.ends detclkdrv_2
