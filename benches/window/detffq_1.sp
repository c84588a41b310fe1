* detffq_1 window bench: four writes of X at both CLK edges
* ----------------------------------------------------------------------------
* detffq_1.sp
* Window bench of detffq_1 at both CLK edges
* ----------------------------------------------------------------------------
*
* CLK makes seven edges, D is set up half way between edges and changes X at
* four of them, once for each edge and written value:
*
*   edge  index  D  X before  X after  passing pair
*   rise  0      0  -         1        (sets X)
*   fall  1      1  1         0        nMOS, CLK_N rise to CLKD_P fall
*   rise  2      1  0         0
*   fall  3      0  0         1        pMOS, CLK_P fall to CLKD_N rise
*   rise  4      1  1         0        nMOS, CLK_P rise to CLKD_N fall
*   fall  5      1  0         0
*   rise  6      0  0         1        pMOS, CLK_N fall to CLKD_P rise
*
* Figures, in ps, for each case CASE (rise_d1, rise_d0, fall_d1, fall_d0):
*   window_CASE   both devices of the passing pair above VDD/2 (nMOS) or
*                 below it (pMOS), from the gate phases at VDD/2
*   write_CASE    from the opening of that window to the last crossing of
*                 VDD/2 by X before the next edge
*   margin_CASE   window less write time
*   capture_CASE  1 when X held the old value at the edge and both X and Q
*                 hold the new one within 10 % of a rail at the next edge
*   closed_EDGE   from CLK at VDD/2 to the close of the edge's long window,
*                 after which no change of D reaches X (an upper bound of hold)
* A write that never ends is timed to the next edge, so its margin is far
* below zero. Measures of the clock phases are not guarded: a clock that
* does not toggle stops the run with an error.

.param vdd=1.2 slew=18.6p cload=300f
.include cells/detffq_1.cdl

* ---- timing ----------------------------------------------------------------
* slew is the 20 to 80 % time of CLK, so its full ramp is slew/0.6. Each half
* period holds the ramp and 5 ns for Q to settle into the largest load.
.param ramp={slew/0.6} half={slew/0.6+5n} t0=1n dslew=50p
* At a maximum step of 2 ps or less ngspice stopped at source breakpoints
* with 'timestep too small'; 5 ps agreed with 2 ps within 0.2 ps.
.param tmax=5p
.csparam vddc={vdd}
.csparam halfc={half}
.csparam t0c={t0}
.csparam tmaxc={tmax}

* ---- circuit ---------------------------------------------------------------
xdut clk d q vdd vss detffq_1
vvdd vdd 0 {vdd}
vvss vss 0 0
cq q 0 {cload}

vclk clk 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd}
+ {t0+1*half} {vdd} {t0+1*half+ramp} 0    {t0+2*half} 0 {t0+2*half+ramp} {vdd}
+ {t0+3*half} {vdd} {t0+3*half+ramp} 0    {t0+4*half} 0 {t0+4*half+ramp} {vdd}
+ {t0+5*half} {vdd} {t0+5*half+ramp} 0    {t0+6*half} 0 {t0+6*half+ramp} {vdd})

vd d 0 pwl(0 0
+ {t0+0.5*half} 0     {t0+0.5*half+dslew} {vdd}
+ {t0+2.5*half} {vdd} {t0+2.5*half+dslew} 0
+ {t0+3.5*half} 0     {t0+3.5*half+dslew} {vdd}
+ {t0+5.5*half} {vdd} {t0+5.5*half+dslew} 0)

.control
set num_threads=1
set noaskquit
* Trapezoidal integration stopped at the end of the slowest CLK ramp.
option method=gear
let tstop = t0c + 7.2*halfc
tran 2p $&tstop 0 $&tmaxc

let mid = vddc/2
let t1 = t0c + 1*halfc
let t2 = t0c + 2*halfc
let t3 = t0c + 3*halfc
let t4 = t0c + 4*halfc
let t5 = t0c + 5*halfc
let t6 = t0c + 6*halfc
let t7 = t0c + 7*halfc

* ---- falling edge, D = 1: X from 1 to 0 ------------------------------------
meas tran open_fall_d1 when v(xdut.clk_n)=$&mid rise=1 from=$&t1
meas tran close_fall_d1 when v(xdut.clkd_p)=$&mid fall=1 from=$&t1
meas tran xs_fall_d1 find v(xdut.x) at=$&t1
meas tran xe_fall_d1 find v(xdut.x) at=$&t2
meas tran q_fall_d1 find v(q) at=$&t2
let done_fall_d1 = (xs_fall_d1 ge mid) * (xe_fall_d1 lt mid)
* The crossing is looked for from just before the last sample of X on the
* old side; $& prints seven digits, so 0.1 ps keeps that sample in.
if done_fall_d1
  let last = vecmax(time * (v(xdut.x) ge mid) * (time ge t1) * (time le t2)) - 0.1e-12
  meas tran x_fall_d1 when v(xdut.x)=$&mid fall=1 from=$&last
else
  let x_fall_d1 = t2
end

* ---- falling edge, D = 0: X from 0 to 1 ------------------------------------
meas tran open_fall_d0 when v(xdut.clk_p)=$&mid fall=1 from=$&t3
meas tran close_fall_d0 when v(xdut.clkd_n)=$&mid rise=1 from=$&t3
meas tran xs_fall_d0 find v(xdut.x) at=$&t3
meas tran xe_fall_d0 find v(xdut.x) at=$&t4
meas tran q_fall_d0 find v(q) at=$&t4
let done_fall_d0 = (xs_fall_d0 le mid) * (xe_fall_d0 gt mid)
if done_fall_d0
  let last = vecmax(time * (v(xdut.x) le mid) * (time ge t3) * (time le t4)) - 0.1e-12
  meas tran x_fall_d0 when v(xdut.x)=$&mid rise=1 from=$&last
else
  let x_fall_d0 = t4
end

* ---- rising edge, D = 1: X from 1 to 0 -------------------------------------
meas tran open_rise_d1 when v(xdut.clk_p)=$&mid rise=1 from=$&t4
meas tran close_rise_d1 when v(xdut.clkd_n)=$&mid fall=1 from=$&t4
meas tran xs_rise_d1 find v(xdut.x) at=$&t4
meas tran xe_rise_d1 find v(xdut.x) at=$&t5
meas tran q_rise_d1 find v(q) at=$&t5
let done_rise_d1 = (xs_rise_d1 ge mid) * (xe_rise_d1 lt mid)
if done_rise_d1
  let last = vecmax(time * (v(xdut.x) ge mid) * (time ge t4) * (time le t5)) - 0.1e-12
  meas tran x_rise_d1 when v(xdut.x)=$&mid fall=1 from=$&last
else
  let x_rise_d1 = t5
end

* ---- rising edge, D = 0: X from 0 to 1 -------------------------------------
meas tran open_rise_d0 when v(xdut.clk_n)=$&mid fall=1 from=$&t6
meas tran close_rise_d0 when v(xdut.clkd_p)=$&mid rise=1 from=$&t6
meas tran xs_rise_d0 find v(xdut.x) at=$&t6
meas tran xe_rise_d0 find v(xdut.x) at=$&t7
meas tran q_rise_d0 find v(q) at=$&t7
let done_rise_d0 = (xs_rise_d0 le mid) * (xe_rise_d0 gt mid)
if done_rise_d0
  let last = vecmax(time * (v(xdut.x) le mid) * (time ge t6) * (time le t7)) - 0.1e-12
  meas tran x_rise_d0 when v(xdut.x)=$&mid rise=1 from=$&last
else
  let x_rise_d0 = t7
end

* ---- last pass pair of each edge --------------------------------------------
meas tran clk_fall when v(clk)=$&mid fall=1 from=$&t1
meas tran clk_rise when v(clk)=$&mid rise=1 from=$&t6
let closed_fall = (close_fall_d1 - clk_fall) * 1e12
let closed_rise = (close_rise_d0 - clk_rise) * 1e12

* ---- figures ---------------------------------------------------------------
let window_fall_d1 = (close_fall_d1 - open_fall_d1) * 1e12
let write_fall_d1  = (x_fall_d1 - open_fall_d1) * 1e12
let margin_fall_d1 = (close_fall_d1 - x_fall_d1) * 1e12
let window_fall_d0 = (close_fall_d0 - open_fall_d0) * 1e12
let write_fall_d0  = (x_fall_d0 - open_fall_d0) * 1e12
let margin_fall_d0 = (close_fall_d0 - x_fall_d0) * 1e12
let window_rise_d1 = (close_rise_d1 - open_rise_d1) * 1e12
let write_rise_d1  = (x_rise_d1 - open_rise_d1) * 1e12
let margin_rise_d1 = (close_rise_d1 - x_rise_d1) * 1e12
let window_rise_d0 = (close_rise_d0 - open_rise_d0) * 1e12
let write_rise_d0  = (x_rise_d0 - open_rise_d0) * 1e12
let margin_rise_d0 = (close_rise_d0 - x_rise_d0) * 1e12

let capture_fall_d1 = done_fall_d1 * (q_fall_d1 gt 0.9*vddc) * (xe_fall_d1 lt 0.1*vddc)
let capture_fall_d0 = done_fall_d0 * (q_fall_d0 lt 0.1*vddc) * (xe_fall_d0 gt 0.9*vddc)
let capture_rise_d1 = done_rise_d1 * (q_rise_d1 gt 0.9*vddc) * (xe_rise_d1 lt 0.1*vddc)
let capture_rise_d0 = done_rise_d0 * (q_rise_d0 lt 0.1*vddc) * (xe_rise_d0 gt 0.9*vddc)

echo "window_fall_d1 = $&window_fall_d1"
echo "write_fall_d1 = $&write_fall_d1"
echo "margin_fall_d1 = $&margin_fall_d1"
echo "capture_fall_d1 = $&capture_fall_d1"
echo "window_fall_d0 = $&window_fall_d0"
echo "write_fall_d0 = $&write_fall_d0"
echo "margin_fall_d0 = $&margin_fall_d0"
echo "capture_fall_d0 = $&capture_fall_d0"
echo "window_rise_d1 = $&window_rise_d1"
echo "write_rise_d1 = $&write_rise_d1"
echo "margin_rise_d1 = $&margin_rise_d1"
echo "capture_rise_d1 = $&capture_rise_d1"
echo "window_rise_d0 = $&window_rise_d0"
echo "write_rise_d0 = $&write_rise_d0"
echo "margin_rise_d0 = $&margin_rise_d0"
echo "capture_rise_d0 = $&capture_rise_d0"
echo "closed_fall = $&closed_fall"
echo "closed_rise = $&closed_rise"
.endc
.end
