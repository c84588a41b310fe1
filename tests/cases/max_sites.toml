# ----------------------------------------------------------------------------
# max_sites.toml
# Widest each generator case may grow, in sites
# ----------------------------------------------------------------------------
# The build widens a case one site at a time from the narrowest width that
# its rows allow and fails past this width. Where the kit has a cell of the
# same function, the limit is that cell's width and a half, rounded up.

[inverter]
sites = 5
basis = "sg13g2_inv_1, 3 sites"

[inverter_narrow]
sites = 5
basis = "sg13g2_inv_1, 3 sites"

[inverter_widest]
sites = 5
basis = "sg13g2_inv_1, 3 sites"

[inverter_pair]
sites = 9
basis = "two sg13g2_inv_1, 6 sites"

[inverter_pair_step]
sites = 9
basis = "two sg13g2_inv_1, 6 sites"

[pipe_nets]
sites = 9
basis = "two sg13g2_inv_1, 6 sites"

[inverter_quad]
sites = 18
basis = "four sg13g2_inv_1, 12 sites"

[inverter_ng3]
sites = 9
basis = "sg13g2_inv_4, 6 sites"

[inverter_ng4]
sites = 9
basis = "sg13g2_inv_4, 6 sites"

[inverter_ng16]
sites = 29
basis = "sg13g2_inv_16, 19 sites"

[nand2]
sites = 6
basis = "sg13g2_nand2_1, 4 sites"

[clocked_inverter]
sites = 14
basis = "sg13g2_einvn_2, 9 sites, the narrowest tri-state inverter of the kit"

[tgate_pair]
sites = 15
basis = "no kit cell of this function; sg13g2_mux2_1, 10 sites, holds a pair of transmission gates"

[tgate_mux]
sites = 15
basis = "sg13g2_mux2_1, 10 sites"

[tgate_mux_narrow]
sites = 15
basis = "sg13g2_mux2_1, 10 sites"

[det_slice]
sites = 21
basis = "no kit cell; one and a half times the 14 sites of the first routing found for it"

[xor2]
sites = 12
basis = "sg13g2_xor2_1, 8 sites"

[tgate_latch]
sites = 26
basis = "sg13g2_dlhq_1, 17 sites"

[msff_reset]
sites = 44
basis = "sg13g2_dfrbp_1, 29 sites"

[tgate_latch_narrow]
sites = 26
basis = "sg13g2_dlhq_1, 17 sites"

[mux2]
sites = 15
basis = "sg13g2_mux2_1, 10 sites"

[delay_stage]
sites = 12
basis = "no kit cell; sg13g2_dlygate4sd1_1, 8 sites, the kit's delay cell, and a half"

[keeper_leg]
sites = 24
basis = "no kit cell; one and a half times the 16 sites of its four gate columns at the widest pitch (2 um)"
