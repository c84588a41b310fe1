* ----------------------------------------------------------------------------
* keeper_leg.cdl
* Keeper of detffq_1 with its long-channel limiters
* ----------------------------------------------------------------------------
* The keeper of X at the sizes of cells/detffq_1.cdl: two short inverters
* from X to XB and XS, short keeper devices on X gated by XB, and limiters at
* the rails gated by XS, nMOS L = 2 um and pMOS L = 1 um, on one gate column.
.SUBCKT keeper_leg X VDD VSS
*.PININFO X:B VDD:B VSS:B

* XB: gates of the short keeper devices only
MN11 XB X VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP11 XB X VDD VDD sg13_lv_pmos w=420n l=130n ng=1

* XS: gates of the limiters
MN12 XS X VSS VSS sg13_lv_nmos w=420n l=130n ng=1
MP12 XS X VDD VDD sg13_lv_pmos w=420n l=130n ng=1

* short keeper devices on X
MN13 X XB KN VSS sg13_lv_nmos w=420n l=130n ng=1
MP13 X XB KP VDD sg13_lv_pmos w=420n l=130n ng=1

* limiters at the rails, nMOS 2 um and pMOS 1 um long
MN14 KN XS VSS VSS sg13_lv_nmos w=420n l=2u ng=1
MP14 KP XS VDD VDD sg13_lv_pmos w=420n l=1u ng=1
.ENDS
