* ----------------------------------------------------------------------------
* detffq_1_ideal_phases.spice
* Stand-in detffq_1 whose nodes are ideal sources
* ----------------------------------------------------------------------------
*
* The phases, X and Q follow the edge times of the window bench (t0, half)
* and ignore CLK and D, so every figure of the bench is known exactly. Each
* ramp takes 20 ps and crosses VDD/2 at the time named below, after the
* start of edge k at t0 + k*half.
*
*   phase   each edge        case     opens  closes  X crosses      write  margin
*   CLK_N   +100 ps          fall_d1  100    450     200, 250, 300  200    150
*   CLK_P   +150 ps          fall_d0  150    400     230            80     170
*   CLKD_N  +400 ps          rise_d1  150    400     260            110    140
*   CLKD_P  +450 ps          rise_d0  100    450     600            500    -150
*
* X dips back above VDD/2 at 250 ps after edge 1, so the write there is the
* last crossing. After a write of 0 X settles at xlow and Q at qhigh, so a
* test can set either just inside or just past the bench's 10 % levels.

.param xlow=0 qhigh={vdd}

.SUBCKT detffq_1 CLK D Q VDD VSS
VCLKN CLK_N VSS pwl(0 {vdd}
+ {t0+90p} {vdd} {t0+110p} 0  {t0+1*half+90p} 0 {t0+1*half+110p} {vdd}
+ {t0+2*half+90p} {vdd} {t0+2*half+110p} 0  {t0+3*half+90p} 0 {t0+3*half+110p} {vdd}
+ {t0+4*half+90p} {vdd} {t0+4*half+110p} 0  {t0+5*half+90p} 0 {t0+5*half+110p} {vdd}
+ {t0+6*half+90p} {vdd} {t0+6*half+110p} 0)
VCLKP CLK_P VSS pwl(0 0
+ {t0+140p} 0 {t0+160p} {vdd}  {t0+1*half+140p} {vdd} {t0+1*half+160p} 0
+ {t0+2*half+140p} 0 {t0+2*half+160p} {vdd}  {t0+3*half+140p} {vdd} {t0+3*half+160p} 0
+ {t0+4*half+140p} 0 {t0+4*half+160p} {vdd}  {t0+5*half+140p} {vdd} {t0+5*half+160p} 0
+ {t0+6*half+140p} 0 {t0+6*half+160p} {vdd})
VCLKDN CLKD_N VSS pwl(0 {vdd}
+ {t0+390p} {vdd} {t0+410p} 0  {t0+1*half+390p} 0 {t0+1*half+410p} {vdd}
+ {t0+2*half+390p} {vdd} {t0+2*half+410p} 0  {t0+3*half+390p} 0 {t0+3*half+410p} {vdd}
+ {t0+4*half+390p} {vdd} {t0+4*half+410p} 0  {t0+5*half+390p} 0 {t0+5*half+410p} {vdd}
+ {t0+6*half+390p} {vdd} {t0+6*half+410p} 0)
VCLKDP CLKD_P VSS pwl(0 0
+ {t0+440p} 0 {t0+460p} {vdd}  {t0+1*half+440p} {vdd} {t0+1*half+460p} 0
+ {t0+2*half+440p} 0 {t0+2*half+460p} {vdd}  {t0+3*half+440p} {vdd} {t0+3*half+460p} 0
+ {t0+4*half+440p} 0 {t0+4*half+460p} {vdd}  {t0+5*half+440p} {vdd} {t0+5*half+460p} 0
+ {t0+6*half+440p} 0 {t0+6*half+460p} {vdd})
VX X VSS pwl(0 {vdd}
+ {t0+1*half+190p} {vdd} {t0+1*half+210p} {xlow}  {t0+1*half+240p} {xlow} {t0+1*half+260p} {vdd}
+ {t0+1*half+290p} {vdd} {t0+1*half+310p} {xlow}
+ {t0+3*half+220p} {xlow} {t0+3*half+240p} {vdd}
+ {t0+4*half+250p} {vdd} {t0+4*half+270p} {xlow}
+ {t0+6*half+590p} {xlow} {t0+6*half+610p} {vdd})
VQ Q VSS pwl(0 0
+ {t0+1*half+290p} 0 {t0+1*half+310p} {qhigh}
+ {t0+3*half+220p} {qhigh} {t0+3*half+240p} 0
+ {t0+4*half+250p} 0 {t0+4*half+270p} {qhigh}
+ {t0+6*half+590p} {qhigh} {t0+6*half+610p} 0)
.ENDS
