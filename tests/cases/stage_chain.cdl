* ----------------------------------------------------------------------------
* stage_chain.cdl
* Three inverters named as three stages
* ----------------------------------------------------------------------------
* The stages are listed out of chain order, so an order that follows the
* listing crosses B and C over the middle stage.
.SUBCKT stage_chain A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
*.STAGE last MN3 MP3
*.STAGE first MN1 MP1
*.STAGE middle MN2 MP2

MN1 B A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP1 B A VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN2 C B VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP2 C B VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
MN3 Y C VSS VSS sg13_lv_nmos w=740n l=130n ng=1
MP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1
.ENDS
