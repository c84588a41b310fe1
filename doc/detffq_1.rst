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
inverted. The schematic is ``cells/detffq_1.cdl``.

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
     - 1.2 V and ground; VDD 1.08 to 1.32 V, -40 to 125 C, at the kit's
       tt, ss and ff corners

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
     - drives stage 2, 1.66 um² of delay-inverter gate and two pass gates
   * - stage 2
     - MN2 MP2
     - 0.64/0.13, 0.96/0.13
     - opens both short windows, which are the longer the sooner CLK_P
       follows a slow CLK_N; wider devices leave the cell unroutable in
       41 sites
   * - stage 3, delay inverter
     - MN3 MP3
     - 0.42/3.25, 0.42/0.7
     - the nMOS sets the falling short window, the pMOS the rising one;
       both are set for ss at 1.08 V and -40 C, and a 3.5 um nMOS does not
       route in 41 sites
   * - stage 3, restoring inverter
     - MN4 MP4
     - 0.74/0.13, 0.42/0.13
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
     - 0.74/0.13, 0.42/0.13
     - XB carries only two small gates, so the keeper stops fighting a write
       soon after X passes its trip point; the wide nMOS turns the
       pull-down leg off early in a write of 1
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

The cell has 30 devices and 5.39 um² of gate, against 34 devices and
2.75 um² in the kit's sg13g2_dfrbp_1, which captures at one edge and has a
reset. Four long channels make up 2.92 um² of it. CLK drives 1.6 um of gate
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

The corners of the bench are listed below. Within the range of the VDD row
of section 1, the bench runs at the kit's typical and slow Liberty corners,
at the two skewed ones and cold at the low and the nominal supply. It does
not run the kit's fast Liberty corner (ff, 1.32 V, -40 C); fast transistors
run only at 1.08 V and -40 C (ff_1p08_m40).

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
   * - tt
     - mos_tt
     - 1.20
     - 25
   * - ss
     - mos_ss
     - 1.08
     - 125
   * - sf_hot
     - mos_sf
     - 1.08
     - 125
   * - fs_cold
     - mos_fs
     - 1.32
     - -40
   * - ss_1p08_m40
     - mos_ss
     - 1.08
     - -40
   * - tt_1p08_m40
     - mos_tt
     - 1.08
     - -40
   * - ff_1p08_m40
     - mos_ff
     - 1.08
     - -40
   * - ss_1p20_m40
     - mos_ss
     - 1.20
     - -40

The ``[[spec]]`` rows of ``signoff/updownflops.toml`` require every margin to
be at least 50 ps and every capture to be 1 at each of these corners, at the
smallest and the largest CLK slew of the Liberty grid (18.6 ps and
2.5074 ns) and at its largest Q load (300 fF). The margin takes the last
crossing of VDD/2 by X as the end of the write, but X can cross VDD/2 inside
its window and still fall back before the keeper turns, so a margin alone
does not show a lost write, and the capture rows are the binding ones. Of
the eight corners run (tt, ss, sf_hot, fs_cold, ss_1p08_m40, tt_1p08_m40,
ff_1p08_m40 and ss_1p20_m40), the least margins lie at fs_cold. The write
of 1 into X, through the pMOS pairs, is nearest to falling back cold at
1.08 V with slow and typical transistors (ss_1p08_m40, tt_1p08_m40), where
the pMOS pass pair has little overdrive while the long nMOS of the delay
inverter is fast.

The margins at each corner and CLK slew are listed below in ps, on the
schematic and on the netlist that ``signoff extract`` writes from the drawn
cell (section 5). Both columns come from ``signoff run --only spec`` at this
revision, the schematic one with the cell's layout left out, and every
capture was 1 in both.

.. list-table::
   :header-rows: 1
   :widths: 20 12 17 17 17 17

   * - Corner
     - CLK slew
     - rise, D = 1
     - rise, D = 0
     - fall, D = 1
     - fall, D = 0
   * - tt
     - 18.6 ps
     - 398 / 409
     - 424 / 432
     - 464 / 502
     - 350 / 371
   * - tt
     - 2.51 ns
     - 358 / 363
     - 359 / 360
     - 494 / 509
     - 384 / 385
   * - ss
     - 18.6 ps
     - 596 / 638
     - 655 / 696
     - 828 / 922
     - 647 / 710
   * - ss
     - 2.51 ns
     - 554 / 568
     - 593 / 609
     - 843 / 902
     - 668 / 697
   * - sf_hot
     - 18.6 ps
     - 518 / 548
     - 586 / 618
     - 691 / 764
     - 573 / 628
   * - sf_hot
     - 2.51 ns
     - 512 / 520
     - 567 / 574
     - 713 / 753
     - 596 / 625
   * - fs_cold
     - 18.6 ps
     - 300 / 307
     - 303 / 304
     - 336 / 359
     - 234 / 242
   * - fs_cold
     - 2.51 ns
     - 263 / 266
     - 237 / 233
     - 366 / 371
     - 267 / 258
   * - ss_1p08_m40
     - 18.6 ps
     - 381 / 388
     - 398 / 393
     - 515 / 549
     - 301 / 302
   * - ss_1p08_m40
     - 2.51 ns
     - 296 / 298
     - 295 / 296
     - 503 / 518
     - 301 / 280
   * - tt_1p08_m40
     - 18.6 ps
     - 366 / 373
     - 392 / 393
     - 436 / 460
     - 282 / 285
   * - tt_1p08_m40
     - 2.51 ns
     - 302 / 301
     - 299 / 297
     - 433 / 437
     - 295 / 276
   * - ff_1p08_m40
     - 18.6 ps
     - 345 / 350
     - 377 / 379
     - 374 / 392
     - 267 / 272
   * - ff_1p08_m40
     - 2.51 ns
     - 305 / 304
     - 303 / 301
     - 385 / 384
     - 292 / 279
   * - ss_1p20_m40
     - 18.6 ps
     - 331 / 338
     - 344 / 344
     - 428 / 461
     - 274 / 283
   * - ss_1p20_m40
     - 2.51 ns
     - 269 / 270
     - 255 / 255
     - 430 / 443
     - 292 / 277

The least margin is 234 ps on the schematic (fall, D = 0, fs_cold,
18.6 ps) and 233 ps extracted (rise, D = 0, fs_cold, 2.51 ns). The mismatch
rows take 20 samples with fixed seeds at fs_cold, sf_hot and ss, at both
CLK slews, on the two short windows, and their capture rows also at
ss_1p20_m40 and tt_1p08_m40. The least margin over all samples was 227 ps
on the schematic and 232 ps extracted for the falling write of 1 (fs_cold,
18.6 ps), and 251 and 259 ps for the rising write of 0 (fs_cold, 2.51 ns),
and every sample captured.

The long window of an edge closes later than the short one, and D must not
change before it closes. The close after CLK is listed below in ps, on the
schematic and extracted, from runs of the same bench through
``updownflops/bench.py`` at this revision. It bounds the hold time from
above and is not the hold time itself, which section 6 gives for each edge.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - CLK slew
     - closed, rise
     - closed, fall
   * - tt
     - 18.6 ps
     - 612 / 670
     - 643 / 724
   * - tt
     - 2.51 ns
     - 1146 / 1237
     - 1176 / 1279
   * - ss
     - 18.6 ps
     - 940 / 1063
     - 1100 / 1269
   * - ss
     - 2.51 ns
     - 1641 / 1790
     - 1796 / 1984
   * - sf_hot
     - 18.6 ps
     - 801 / 889
     - 907 / 1035
   * - sf_hot
     - 2.51 ns
     - 1497 / 1606
     - 1317 / 1458
   * - fs_cold
     - 18.6 ps
     - 469 / 512
     - 485 / 542
   * - fs_cold
     - 2.51 ns
     - 868 / 941
     - 1050 / 1128
   * - ss_1p08_m40
     - 18.6 ps
     - 723 / 814
     - 792 / 901
   * - ss_1p08_m40
     - 2.51 ns
     - 1677 / 1808
     - 1732 / 1872
   * - tt_1p08_m40
     - 18.6 ps
     - 642 / 711
     - 662 / 743
   * - tt_1p08_m40
     - 2.51 ns
     - 1435 / 1541
     - 1390 / 1502
   * - ff_1p08_m40
     - 18.6 ps
     - 568 / 618
     - 556 / 615
   * - ff_1p08_m40
     - 2.51 ns
     - 1203 / 1285
     - 1117 / 1201
   * - ss_1p20_m40
     - 18.6 ps
     - 584 / 652
     - 637 / 725
   * - ss_1p20_m40
     - 2.51 ns
     - 1337 / 1444
     - 1374 / 1493

The long windows stay open about 0.7 ns after a fast CLK edge at tt and
1.1 to 1.3 ns at ss, and near 2 ns at ss with the slowest CLK. Every row
holds at the largest CLK slew of the grid at ss, so that slew, 2.5074 ns,
is the CLK max_transition of the Liberty.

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

The delay stage sets the short windows and so the hold. Its channel
lengths are set for the write of 1 at ss_1p08_m40, where the pMOS pass pair
has the least overdrive while the long nMOS of the delay inverter is fast,
so that every capture of the bench holds there and under mismatch at
ss_1p20_m40 and tt_1p08_m40. Each length trades hold time for that margin.
The cell's width bounds the rest: a second finger on the pMOS pass pairs or
on the input inverter, a delay nMOS of 3.5 um or a wider stage 2 leaves the
cell unroutable within its 41 sites. Within that width, three choices add
margin without longer channels. Stage 2 is wider than the stages around it,
so CLK_P follows a slow CLK_N closely and both short windows open earlier.
The restoring inverter has the narrowest pMOS of the row, which lowers its
switching point and lengthens the falling window. MN11 is wider than MP11,
so the keeper's pull-down leg lets go of X early in a write of 1.

The same slice on the letter's plain chain of four inverters
(``tests/cases/detffq_1_plain_driver.cdl``) runs through the same bench in
``signoff/plain_driver.toml`` at tt, ss, sf_hot and fs_cold. Its short
windows are 31 to 87 ps and its long windows 85 to 292 ps over those corners
and both CLK slews. X never leaves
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
     - 40 sites (19.20 um), against 27 for sg13g2_dfrbpq_1 and 29 for
       sg13g2_dfrbp_1
   * - area
     - 72.58 um², against 48.99 and 52.62 um²
   * - transistors
     - 30, against 34 in sg13g2_dfrbp_1
   * - slots
     - 21, with one empty slot between driver and branches
   * - Metal2 nodes
     - 57, on CLK_N, CLK_P, CLKD_P, DN, X and XB
   * - generator time
     - 289 s of processor time, 48 candidates over 35 to 40 sites
   * - z3 rlimit
     - 30,350,878 of 400,000,000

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
     - 16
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

The cell is 11 sites wider than sg13g2_dfrbp_1, and narrowing it is an
open item. It is one site from its maximum of 41 sites.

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
     - 415.0
     - 436.5
     - 286.6
   * - CLK to Q, Q falling (ps)
     - 477.6
     - 501.4
     - 261.6
   * - Q rise and fall transition (ps)
     - 158.2, 147.1
     - 160.2, 145.9
     - 103.3, 79.0
   * - setup, D rising and falling (ps)
     - -103.4, -86.3
     - -117.4, -124.8
     - 112.5, 114.9
   * - hold, D rising and falling (ps)
     - 464.2, 482.5
     - 559.4, 426.4
     - -56.2, -31.8
   * - least CLK pulse led by the edge, high and low (ps)
     - 413.7
     - 452.7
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
     - 655.9
     - 678.8
     - 429.1
   * - CLK to Q, Q falling (ps)
     - 735.4
     - 768.7
     - 398.3
   * - Q rise and fall transition (ps)
     - 250.0, 237.3
     - 252.9, 235.9
     - 160.1, 130.1
   * - setup, D rising and falling (ps)
     - -168.7, -137.6
     - -177.9, -194.3
     - 188.3, 183.4
   * - hold, D rising and falling (ps)
     - 720.0, 774.3
     - 977.5, 739.5
     - -92.9, -46.5
   * - least CLK pulse led by the edge, high and low (ps)
     - 670.8
     - 801.7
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
     - 3.03
     - 2.80
   * - D capacitance (fF)
     - 5.03
     - 1.55
   * - leakage, mean of states (pW)
     - 1,300
     - 567
   * - CLK energy, rise plus fall, Q held (fJ)
     - 76.2
     - 31.0
   * - energy of a capture, Q rising and falling (fJ)
     - 70.7, 68.3
     - 46.6, 47.3

The cell is slower than the kit's flip-flop by 45 to 90 %, and its hold is
long, because each edge writes x through a pass pair for the length of its
window, which closes on the delayed phase. The windows are long enough for
the write of 1 cold at 1.08 V (section 4). D may change up to about 85 to
125 ps after the edge and must then stay for 430 to 560 ps at tt. The pulse
width covers the leading edge's hold and the trailing edge's setup, so CLK
must stay high for about 410 ps and low for about 450 ps at tt.

7. Run budget
=============

Each bench run is one transient of the extracted cell, and the rows of a
corner, CLK slew and mismatch sample share one run. The runs of each CI are
listed below, with their wall time in the CI run of commit 674f0f9 on a
clean clone held to 2 cores (Characterisation, section 7).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Runs
     - Count
     - Wall time on 2 cores
   * - window rows, 8 corners and 2 slews
     - 16
     - 1,068 s for the spec check, both kinds together
   * - mismatch rows, 20 samples, 5 corners and 2 slews
     - 200
     -
   * - plain driver on the schematic, 4 corners and 2 slews
     - 8
     - 42 s
   * - ``tests/test_window.py`` (one run at 0.5 ps step)
     - 11
     - within the 719 s of the tests
   * - layout, ``make cells``, ``tests/test_drawn.py`` and the
       cut_falling_clock_node fault
     - 3
     - 289 s of processor time in ``make cells``

The mismatch rows take 200 of the bench's 216 runs.

8. Open items
=============

The parts below are not built yet, each with its row in ``signoff/pending``:
a width nearer the kit's flip-flops and a generator time nearer its aim
(``generator:detffq_1_width``), and the ff corner of the Liberty and of the
window bench (``corner:ff``).
