* ----------------------------------------------------------------------------
* detclkdrv_2.cdl
* Four-inverter local clock driver of the DET flip-flops
* ----------------------------------------------------------------------------
*
* CLK -> CLK_N -> CLK_P -> CLKD_N -> CLKD_P. Each phase gates one nMOS and one
* pMOS pass device of every latch slice that the driver serves.
*
* Sizing load: four slices with a 0.5/0.13 nMOS and a 0.7/0.13 pMOS pass gate
* on each phase give about 7.4 fF of gate (1.7 fF/um nMOS, 1.4 fF/um pMOS at
* tt, 1.2 V), and about 3 fF of wiring across a four-bit cell is allowed for.
* CLKD_N and CLKD_P carry that 10 fF alone and get two fingers each. CLK_N and
* CLK_P also drive the next stage (2.8 fF and 5.6 fF) but are kept at one
* finger, so that the window-setting edges come from the stronger stages.

.SUBCKT detclkdrv_2 CLK CLK_N CLK_P CLKD_N CLKD_P VDD VSS
*.PININFO CLK:I CLK_N:O CLK_P:O CLKD_N:O CLKD_P:O VDD:B VSS:B

* stage 1
MN1 CLK_N CLK VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP1 CLK_N CLK VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1

* stage 2
MN2 CLK_P CLK_N VSS VSS sg13_lv_nmos w=720n l=130n ng=1
MP2 CLK_P CLK_N VDD VDD sg13_lv_pmos w=1.08u l=130n ng=1

* stage 3
MN3 CLKD_N CLK_P VSS VSS sg13_lv_nmos w=1.44u l=130n ng=2
MP3 CLKD_N CLK_P VDD VDD sg13_lv_pmos w=2.16u l=130n ng=2

* stage 4
MN4 CLKD_P CLKD_N VSS VSS sg13_lv_nmos w=1.44u l=130n ng=2
MP4 CLKD_P CLKD_N VDD VDD sg13_lv_pmos w=2.16u l=130n ng=2
.ENDS
