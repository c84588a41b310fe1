.. ---------------------------------------------------------------------------
.. detffq_1.rst
.. Datasheet of the single-latch DET flip-flop
.. ---------------------------------------------------------------------------

========
detffq_1
========

1. Circuit
==========

detffq_1 is a double-edge-triggered flip-flop with one latch and its own
clock driver, after the single-latch circuit of Strollo, Napoli and Cimino
("Low-power double edge-triggered flip-flop using one latch", Electronics
Letters, 1999). Each CLK edge opens two series pass branches from the output
DN of an input inverter to the latch node X for a few stage delays. X holds
the complement of D, a weak keeper holds it between edges, and Q is X
inverted. The schematic is ``cells/detffq_1.cdl``. The layout, Liberty and
timing checks come later, so every figure here is taken on the schematic.

The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - CLK
     - input
     - clock; D is captured at both edges
   * - D
     - input
     - data
   * - Q
     - output
     - D at the last CLK edge
   * - VDD, VSS
     - supply
     - 1.2 V and ground

The driver makes four phases from CLK. CLK_N is CLK inverted (stage 1) and
CLK_P is CLK_N inverted (stage 2). CLKD_N is CLK_N delayed through a
long-channel delay inverter and a restoring inverter (stage 3), and CLKD_P is
CLKD_N inverted (stage 4). The letter's driver is a chain of four plain
inverters. Here stage 3 is two inverters, because with the plain chain the
short windows are one stage long and no write succeeds at any corner
(section 4). This departure from the letter is listed in ``signoff/pending``
(``driver:four_inverters``).

A window belongs to one edge and one written value. A 0 reaches X fully only
through the two nMOS of a branch and a 1 only through the two pMOS, so each
case has the window in which both devices of that polarity conduct. The
cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 30 36

   * - Edge
     - D
     - X written
     - Passing pair (gates)
     - Window
   * - rise
     - 1
     - 0
     - MN8 MN7 (CLKD_N, CLK_P)
     - CLK_P rise to CLKD_N fall, short
   * - rise
     - 0
     - 1
     - MP8 MP7 (CLKD_P, CLK_N)
     - CLK_N fall to CLKD_P rise, long
   * - fall
     - 1
     - 0
     - MN10 MN9 (CLKD_P, CLK_N)
     - CLK_N rise to CLKD_P fall, long
   * - fall
     - 0
     - 1
     - MP10 MP9 (CLKD_N, CLK_P)
     - CLK_P fall to CLKD_N rise, short

Both short windows run from the CLK_P edge to the CLKD_N edge, so stage 3
sets them. The pass devices are gated by the driver's phases only, never by
CLK, so each window opens and closes on a restored edge at any CLK slew.

2. Devices
==========

All devices are sg13_lv_nmos and sg13_lv_pmos with one finger. They are
listed below by role, with width over length in um.

.. list-table::
   :header-rows: 1
   :widths: 22 26 16 36

   * - Role
     - Devices
     - nMOS, pMOS
     - Reason for the size
   * - stage 1
     - MN1 MP1
     - 0.64/0.13, 0.96/0.13
     - drives stage 2, 1.26 um² of delay-inverter gate and two pass gates
   * - stage 2
     - MN2 MP2
     - 0.52/0.13, 0.78/0.13
     - opens both short windows; small, so CLK_P follows CLK_N closely
   * - stage 3, delay inverter
     - MN3 MP3
     - 0.42/2.5, 0.42/0.5
     - the nMOS sets the falling short window, the pMOS the rising one
   * - stage 3, restoring inverter
     - MN4 MP4
     - 0.74/0.13, 0.64/0.13
     - sharp CLKD_N edge; a low switching point moves margin to the
       falling write of 1
   * - stage 4
     - MN5 MP5
     - 0.52/0.13, 0.78/0.13
     - closes the long windows one stage after the short ones
   * - input inverter
     - MN6 MP6
     - 0.74/0.13, 1.12/0.13
     - part of the write path, so the write does not depend on the D driver
   * - rising branch
     - MN7 MN8, MP7 MP8
     - 0.64/0.13, 1.12/0.13
     - widest single pMOS finger for the slow write of 1
   * - falling branch
     - MN9 MN10, MP9 MP10
     - 0.64/0.13, 1.12/0.13
     - as the rising branch
   * - keeper, fast inverter
     - MN11 MP11
     - 0.42/0.13, 0.42/0.13
     - XB carries only two small gates, so the keeper stops fighting a write
       soon after X passes its trip point
   * - keeper, slow inverter
     - MN12 MP12
     - 0.42/0.13, 0.42/0.13
     - drives the 1.26 um² of limiter gate apart from XB
   * - keeper, devices on X
     - MN13 MP13
     - 0.42/0.13, 0.42/0.13
     - small drains on X
   * - keeper, limiters
     - MN14 MP14
     - 0.42/2, 0.42/1
     - 28 uA and 13 uA at tt, against 65 uA (pMOS path) and 86 uA (nMOS
       path) through the input inverter and a pass pair at X = VDD/2
   * - output inverter
     - MN15 MP15
     - 0.64/0.13, 0.96/0.13
     - Q drive

The cell has 30 devices and 4.94 um² of gate, against 34 devices and
2.75 um² in the kit's sg13g2_dfrbp_1, which captures at one edge and has a
reset. Four long channels make up 2.52 um² of it. CLK drives 1.6 um of gate
width, against 1.86 um in sg13g2_dfrbp_1. The width in sites is given in
section 5, and the delays and the energy next to the kit's cell in
section 6.

3. Window bench
===============

The bench ``benches/window/detffq_1.sp`` runs one transient of seven CLK
edges with D set up half way between edges, so that X is written once for
each edge and value. For each case it prints the figures below, in ps. The
phases are taken at VDD/2.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - window
     - from the opening to the closing phase of the passing pair
   * - write
     - from the opening of the window to the last crossing of VDD/2 by X
       before the next edge
   * - margin
     - window less write
   * - capture
     - 1 when X held the old value at the edge and X and Q hold the new one
       within 10 % of a rail at the next edge
   * - closed
     - from CLK at VDD/2 to the close of the edge's long window, after
       which no change of D reaches X

A write that never ends is timed to the next edge, so its margin is far
below zero, and a clock that never toggles stops the run with an error. The
bench integrates with Gear's method at a 5 ps largest step. At 2 ps and below
ngspice stopped at some source breakpoints with "timestep too small"; where
both ran, 5 ps agreed with 2 ps within 0.2 ps.

The ``[[spec]]`` rows of ``signoff/updownflops.toml`` require every margin to
be at least 50 ps and every capture to be 1 at tt, ss, sf_hot (mos_sf,
1.08 V, 125 C) and fs_cold (mos_fs, 1.32 V, -40 C), at the smallest and the
largest CLK slew of the Liberty grid (18.6 ps and 2.5074 ns) and at its
largest Q load (300 fF). The 50 ps bound lies above the point where a write
fails. With the delay nMOS at L = 1.3 um, writes at fs_cold with 32 to 37 ps
of margin still captured while others in the same mismatch run fell back.
Writing 0 into X is weakest at sf_hot (slow nMOS pass pair, fast keeper
pMOS) and writing 1 at fs_cold. The short window of each of these writes
also shrinks at that corner, because the device of the delay inverter that
sets it has the other polarity and is fast there.

The margins at each corner and CLK slew are listed below in ps, on the
schematic and on the netlist that ``signoff extract`` writes from the drawn
cell (section 5). Both columns come from ``signoff run --only spec`` at this
revision, the schematic one with the cell's layout left out, and every
capture was 1 in both.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - CLK slew
     - rise, D = 1
     - rise, D = 0
     - fall, D = 1
     - fall, D = 0
   * - tt
     - 18.6 ps
     - 244 / 234
     - 272 / 262
     - 319 / 329
     - 214 / 210
   * - tt
     - 2.51 ns
     - 221 / 209
     - 230 / 215
     - 334 / 328
     - 227 / 210
   * - ss
     - 18.6 ps
     - 373 / 363
     - 433 / 424
     - 570 / 604
     - 405 / 413
   * - ss
     - 2.51 ns
     - 328 / 311
     - 377 / 363
     - 574 / 586
     - 406 / 394
   * - sf_hot
     - 18.6 ps
     - 323 / 315
     - 391 / 386
     - 476 / 499
     - 369 / 377
   * - sf_hot
     - 2.51 ns
     - 315 / 301
     - 379 / 365
     - 486 / 489
     - 374 / 368
   * - fs_cold
     - 18.6 ps
     - 184 / 175
     - 189 / 177
     - 230 / 235
     - 136 / 128
   * - fs_cold
     - 2.51 ns
     - 163 / 153
     - 142 / 132
     - 241 / 231
     - 144 / 123

The least margin is 136 ps on the schematic and 123 ps extracted, both a
write of 1 at the falling edge at fs_cold. The mismatch rows take 20 samples
with fixed seeds at fs_cold, sf_hot and ss, at both CLK slews, on the two
short windows. The least margin over all samples was 131 ps on the schematic
and 103 ps extracted for the falling write of 1 (fs_cold, 2.51 ns), and 153
and 142 ps for the rising write of 0, and every sample captured.

The long window of an edge closes later than the short one, and D must not
change before it closes. The close after CLK is listed below in ps, on the
schematic and extracted, from the same runs. It bounds the hold time from
above and is not the hold time itself, which the timing views will give for
each edge.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - CLK slew
     - closed, rise
     - closed, fall
   * - tt
     - 18.6 ps
     - 447 / 482
     - 478 / 528
   * - tt
     - 2.51 ns
     - 967 / 1039
     - 954 / 1033
   * - ss
     - 18.6 ps
     - 696 / 764
     - 813 / 916
   * - ss
     - 2.51 ns
     - 1364 / 1478
     - 1446 / 1585
   * - sf_hot
     - 18.6 ps
     - 588 / 635
     - 670 / 745
   * - sf_hot
     - 2.51 ns
     - 1259 / 1343
     - 1023 / 1125
   * - fs_cold
     - 18.6 ps
     - 345 / 372
     - 363 / 399
   * - fs_cold
     - 2.51 ns
     - 727 / 786
     - 868 / 930

The schematic trial of the updownflops architecture (section 3.1) saw hold
of 190 to 300 ps at tt. This
circuit keeps its long windows open about 500 ps after a fast CLK edge at
tt, so its hold is expected to be longer, and near 1.6 ns at ss with a slow
CLK. Every row holds at the largest CLK slew of the grid at ss, so that slew,
2.5074 ns, is the CLK max_transition for the Liberty.

4. Sizing
=========

The sizes were found with the window bench, run through ``signoff sim
signoff/updownflops.toml window --schematic`` on variants of the schematic.
Three findings set the circuit.

The keeper first had one long-channel feedback inverter. Its on device put
its channel on X (12.8 fF on X in all, by an AC probe at tt), and its nMOS
at L = 0.5 um drew about 85 uA at tt, more than a pMOS pass path carries
(65 uA at the final sizes), so no write of 1 succeeded. Long limiters at the rails, behind short devices
on X, removed most of that capacitance.

With the limiters gated by XB itself, their 1.26 um² of gate made XB so slow
that the keeper was still pulling against X when a short window closed. At
fs_cold X rose to 0.85 V (VDD 1.32 V) and fell back. A second small inverter
(MN12 MP12) now drives the limiters, and XB drives only the devices on X.

The delay stage sets the short windows and so the hold. The length of its
nMOS was first chosen so that the falling write of 1 at fs_cold kept about
85 ps of margin on the schematic (L = 2 um). The first drawn cell, at 37
sites, held 4.3 fF of wiring on X and 3.8 fF on CLK_N, and its extracted
netlist wrote that case 878 ps into a 213 ps window at 2.51 ns CLK slew
(margin -665 ps), and missed both mismatch rows at fs_cold. With that
wiring lumped onto the schematic as capacitance to VSS, L = 2.5 um brought
every row back above 84 ps, where a stronger stage 2 or a keeper limiter of
L = 3 um alone did not, so the nMOS is now 2.5 um long. At L = 1.3 um that write failed its rows in 16 of 20
mismatch samples at 18.6 ps CLK slew (6 never captured and 10 settled only
about 1 ns after the window closed) and in all 20 at 2.51 ns. A restoring inverter with a wider nMOS than pMOS moved margin from
the rising to the falling short window. A keeper limiter of L = 1.2 um left
60 ps at fs_cold, so the limiter stays at 2 um.

The same slice on the letter's plain chain of four inverters
(``tests/cases/detffq_1_plain_driver.cdl``) runs through the same bench in
``signoff/plain_driver.toml``. Its short windows are 32 to 89 ps and its
long windows 88 to 307 ps over the corners and slews above. X never leaves
its first value, so no case is captured at any corner, and the miss is
listed in ``signoff/pending`` (``plain_driver:spec:*``).

5. Layout
=========

The generator draws the cell from ``cells/detffq_1.cdl`` with no placement
given to it. The schematic names four stages, which are placed on their own
and then joined (Router, section 3). The cell is routed in Metal1, poly and
Metal2, and passes the kit's DRC, LVS and LEF and the abutment, pex and
original checks of ``signoff/updownflops.toml``. Its figures are listed
below, from ``make cells`` at this revision on one core.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - width
     - 39 sites (18.72 um), against 27 for sg13g2_dfrbpq_1 and 29 for
       sg13g2_dfrbp_1
   * - area
     - 70.76 um², against 48.99 and 52.62 um²
   * - transistors
     - 30, against 34 in sg13g2_dfrbp_1
   * - slots
     - 21, with one empty slot between driver and branches
   * - Metal2 nodes
     - 60, on CLK_N, CLK_P, CLKD_N, CLKD_P, CLKM, DN, X, XB and XS
   * - generator time
     - 209 s of processor time, 56 candidates over 33 to 39 sites
   * - z3 rlimit
     - 37,300,177 of 400,000,000

The stages are listed below in their order in the cell.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - Stage
     - Devices
     - Slots
     - Alone (sites)
   * - driver
     - MN1 to MN5, MP1 to MP5
     - 0 to 6
     - 14
   * - branches
     - MN6 to MN10, MP6 to MP10
     - 8 to 13, mirrored
     - 9
   * - keeper
     - MN11 to MN14, MP11 to MP14
     - 14 to 19
     - 12
   * - output
     - MN15 MP15
     - 20, mirrored
     - 3

The cell is 10 sites wider than sg13g2_dfrbp_1, and narrowing it is an
open item.

6. Timing and power
===================

The cell is characterised on its extracted netlist at tt and ss by the
method of Characterisation, section 3, and its Liberty is that of
``lib/``. Each edge has its own arcs and limits. The first table compares
the Liberty of ``make characterise`` at this revision with the kit's
sg13g2_dfrbp_1 at tt (1.20 V, 25 C), from ``sg13g2_stdcell_typ_1p20V_25C``.
Delays and slews are at 96.6 ps CLK slew and 23.4 fF on Q, and setup, hold
and pulse widths at 18.6 ps on D and CLK. A negative setup lets D change
after the edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - detffq_1, rising edge
     - detffq_1, falling edge
     - sg13g2_dfrbp_1
   * - CLK to Q, Q rising (ps)
     - 399.8
     - 409.0
     - 286.6
   * - CLK to Q, Q falling (ps)
     - 455.7
     - 476.5
     - 261.6
   * - Q rise and fall transition (ps)
     - 153.3, 148.2
     - 156.0, 159.9
     - 103.3, 79.0
   * - setup, D rising and falling (ps)
     - -99.1, -72.3
     - -94.8, -110.1
     - 112.5, 114.9
   * - hold, D rising and falling (ps)
     - 325.1, 335.4
     - 402.0, 312.3
     - -56.2, -31.8
   * - least CLK pulse led by the edge, high and low (ps)
     - 327.2
     - 333.9
     - 111.8, 131.1

The same figures at ss (1.08 V, 125 C) are compared below with
``sg13g2_stdcell_slow_1p08V_125C``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - detffq_1, rising edge
     - detffq_1, falling edge
     - sg13g2_dfrbp_1
   * - CLK to Q, Q rising (ps)
     - 628.0
     - 637.3
     - 429.1
   * - CLK to Q, Q falling (ps)
     - 701.2
     - 730.0
     - 398.3
   * - Q rise and fall transition (ps)
     - 243.2, 239.5
     - 245.6, 238.2
     - 160.1, 130.1
   * - setup, D rising and falling (ps)
     - -160.2, -111.9
     - -140.0, -174.8
     - 188.3, 183.4
   * - hold, D rising and falling (ps)
     - 513.1, 537.5
     - 684.6, 521.6
     - -92.9, -46.5
   * - least CLK pulse led by the edge, high and low (ps)
     - 505.7
     - 617.2
     - 175.9, 214.4

Pin capacitance, leakage and energy are listed below at tt, energies at
96.6 ps CLK slew and 23.4 fF. The CLK energy is that of a rising and a
falling edge that leave Q. For a data rate equal to the kit's cell, the DET
cell sees half the CLK edges.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - detffq_1
     - sg13g2_dfrbp_1
   * - CLK capacitance (fF)
     - 3.01
     - 2.80
   * - D capacitance (fF)
     - 5.20
     - 1.55
   * - leakage, mean of states (pW)
     - 1,184
     - 567
   * - CLK energy, rise plus fall, Q held (fJ)
     - 68.3
     - 31.0
   * - energy of a capture, Q rising and falling (fJ)
     - 65.4, 62.5
     - 46.6, 47.3

The cell is slower than the kit's flip-flop by 40 to 80 %, and its hold is
long, because each edge writes x through a pass pair for the length of its
window, which closes on the delayed phase. D may change up to about 100 ps
after the edge and must then stay for 300 to 400 ps at tt. The pulse width
covers the leading edge's hold and the trailing edge's setup, so CLK must
stay high and low for about 330 ps each at tt.

7. Run budget
=============

Each bench run is one transient. Run one at a time on this machine, a run
took 2.3 to 2.4 s at 18.6 ps CLK slew and 3.9 to 4.2 s at 2.51 ns, at every
corner on the schematic. The rows now run on the extracted netlist, and
the whole spec check took 90 s of wall time with 8 cores. The runs of each
CI are listed below, with the two builds of the layout.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Runs
     - Count
     - Core-seconds
   * - window rows, 4 corners and 2 slews
     - 8
     - 25
   * - mismatch rows, 20 samples, 3 corners and 2 slews
     - 120
     - 385
   * - plain driver, 4 corners and 2 slews
     - 8
     - 25
   * - ``tests/test_window.py`` (one run at 0.5 ps step)
     - 11
     - 29
   * - layout, ``make cells`` and ``tests/test_drawn.py``
     - 2
     - 440

That is about 900 core-seconds. The two builds run one after the other,
so on 2 cores this part takes about 11 minutes.

8. Open items
=============

The parts below are not built yet, each with its row in ``signoff/pending``:
the routed block that uses the cell, a width nearer the kit's flip-flops
and the ff corner.
