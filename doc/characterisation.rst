.. ---------------------------------------------------------------------------
.. characterisation.rst
.. Characterisation method, grids, accuracy and run budget
.. ---------------------------------------------------------------------------

================
Characterisation
================

1. Method
=========

Every cell is characterised on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), with the kit's corner libraries loaded as
the sign-off loads them: the ``mos_CORNER`` sections of the MOSlv and MOShv
libraries, typical resistors, capacitors and HBTs, and the diode section of
the corner. The corners are the ``[[corner]]`` entries of
``signoff/updownflops.toml`` that carry Liberty.

One ngspice session runs all points of one cell at one corner from a
``.control`` script, in its own run folder ``build/char/CELL/CORNER/`` and on
one thread. The driver runs the sessions of all cells and corners as parallel
jobs, one job a core, and prints a line as each job starts and ends. A
session saves only the input, output and supply vectors, writes them to a
file after each transient and destroys the plot. The driver then takes every
figure from these files in Python and deletes them. ngspice's own ``meas``
commands are not used because they grew the session at every point in a
trial deck.

Each point is one transient with a straight input ramp up and then down.
Each edge has its own window, which holds the whole ramp and then 1 ns plus
40 ns/pF of output load for settling. The largest time step is a twentieth
of the ramp or 1/500 of a window, whichever is shorter. By the edge rule,
every output transition must also span at least five time steps. At a slow
input and a light load the window is long and the restored output edge
short: at 2.5074 ns input slew and 1 fF the step is 10.4 ps against the
12 ps edge of CLKD_P. A point whose shortest output transition is under five
steps therefore runs again at a step of that transition over 7.5, and once
more if the finer run finds an edge shorter still. The raw results record
the step of every point. Every output must end its window within 1 % of the
rail it is driven to, and the point fails otherwise.

The supply must also have settled by the end of every window: VDD's charge
over the window's last 0.5 ns may be at most 0.5 % of the window's charge, or
0.05 fC where that is larger. A point with a window that has not settled runs
again with 2 ns more settling in every window, and once more with 4 ns, and
fails if one has still not settled. The raw results record the added
settling of every point. The thresholds are the kit's, as the table below
gives them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Definition
   * - delay
     - input 50 % crossing to output 50 % crossing, in the edge's window
   * - slew
     - output 20 % to 80 % crossing; an input slew of S ns is a ramp of
       S/0.6 ns from rail to rail
   * - internal energy
     - VDD's charge in the window times VDD, less VDD's leakage (mean of the
       input states) times the window length and less C·VDD² of each output
       load charged in the window
   * - pin capacitance
     - charge that the input source delivers in the window over VDD
   * - leakage
     - power of all sources at the operating point of each input state

All four outputs of detclkdrv_2 carry the same load at a point, as the
slices of a multi-bit cell load the four phases alike. Its delays hold only
when the four outputs carry equal loads, because each phase drives the next;
a heavier load on an earlier phase delays every later one. The cell's
internal energy in an edge window is shared equally among the four output
arcs, so a power analysis that sums the arcs counts it once. The rise and fall
capacitances are the means over the grid, and ``capacitance`` is the larger
of the two.

The driver fails, and no raw results are written, on any ngspice error or
non-converged point, a waveform file that is missing or garbled, a crossing
that is not found in its window, a slew that is not positive, an output
that does not settle, a supply that has not settled after two longer runs,
or an output edge still under five steps after two finer runs. The raw
results record a digest of the netlist they were taken on. The Liberty
writer reads the raw results of every cell and corner first, refuses results
taken on another netlist than the one in ``build/extracted/`` or with a
window whose supply has not settled, and writes no library when any of them
is missing or garbled.

2. Grids
========

The delay, slew and energy tables share one grid. The kit's input slews are
used with one point added at 50 ps. The kit's loads are used with points
added at 6 fF and 12 fF, where the phases of a few latch slices lie. In a
trial sweep on the kit's grid alone, centres of the grid squares at the
light loads and at the fastest slews were up to twice the bar of 5 % or
2 ps. A further load point at 3 fF was tried and left out, because at the
time step then used it made the light-load transitions worse.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - input slew (ns)
     - 0.0186, 0.05, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074
   * - output load (pF)
     - 0.001, 0.006, 0.012, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3
   * - constrained and related slew of setup, hold and pulse width (ns)
     - 0.0186, 0.51636, 1.263, 2.5074

Each session also simulates the centre of every grid square, 56 points
beside the 72 grid points. ``make check`` compares every delay and slew
table, interpolated bilinearly as a timer reads it, with ngspice at these
centres (``updownflops/char/between.py``). The bar is the specification's
5 % or 2 ps. The largest errors of ``make between`` on a build of commit
55e20d4 are given in the table below, 896 figures a corner for detclkdrv_2
and 448 for detffq_1. Every centre is also within 5 % without the 2 ps
floor.

.. list-table::
   :header-rows: 1
   :widths: 14 8 34 20 12 12

   * - Cell
     - Corner
     - Worst table and point
     - Table, ngspice
     - Share of the bar
     - Largest error
   * - detclkdrv_2
     - tt
     - CLK_N cell_rise, slew 1885 ps, load 3.5 fF
     - 216.61 ps, 223.84 ps
     - 0.65
     - 4.0 %
   * - detclkdrv_2
     - ss
     - CLK_N fall_transition, slew 73.3 ps, load 3.5 fF
     - 43.44 ps, 42.03 ps
     - 0.67
     - 3.4 %
   * - detffq_1
     - tt
     - Q falling_edge fall_transition, slew 485 ps, load 3.5 fF
     - 70.63 ps, 73.05 ps
     - 0.66
     - 3.3 %
   * - detffq_1
     - ss
     - Q falling_edge fall_transition, slew 1885 ps, load 3.5 fF
     - 112.29 ps, 116.13 ps
     - 0.66
     - 3.3 %

3. Edge-triggered cells
=======================

A cell's job follows from its Liberty function in ``updownflops/char/cells.py``.
For a combinational cell every input is swept once for each state of the
other inputs under which an output follows it, those inputs held, and each
table is the slowest of these states. For detffq_1 the job names CLK, D, Q
and the storage node x (which holds the complement of the stored bit).

3.1 Delay, energy and capacitance
---------------------------------

Each point of the delay grid is one transient of seven CLK edges at the
point's slew, with D moving at the same slew between them. The table below
gives the edges. D moves when the previous edge's window ends, and CLK
starts to move 2 ns after D's ramp ends. Each CLK window holds the ramp and
then the longer of 3 ns and the settling time of section 1. The cell's long
windows close up to 1.27 ns after a fast CLK edge at ss, and up to 1.98 ns
after the slowest (detffq_1 datasheet, section 3), so D moves only after
they have closed and every capture is relaxed. The 2 ns and 3 ns come from a
trial sweep at tt and ss with long windows, at CLK slews from 18.6 to
1263 ps and loads of 1, 12 and 39 fF: every D window met the settling rule
of section 1 within 2 ns of the end of its ramp, and every CLK window within
3 ns. The time step is that of section 1 but never below 5 ps. At three
points 5 ps moved every delay and slew by 0.2 ps at most against the 1.55 ps
of the fastest slew, in half the time. A point whose Q transition spans
fewer than five steps runs again as in section 1, if need be below that
floor.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 18 46

   * - Step
     - CLK
     - D
     - Q
     - Figures
   * - 0
     - rise
     - 0
     - to 0
     - none, sets the latch
   * - 1
     - fall
     - 1
     - 0 to 1
     - falling_edge cell_rise and rise_transition, D rise energy
   * - 2
     - rise
     - 1
     - holds 1
     - CLK rise energy
   * - 3
     - fall
     - 0
     - 1 to 0
     - falling_edge cell_fall and fall_transition, D fall energy
   * - 4
     - rise
     - 1
     - 0 to 1
     - rising_edge cell_rise and rise_transition, D rise energy
   * - 5
     - fall
     - 1
     - holds 1
     - CLK fall energy
   * - 6
     - rise
     - 0
     - 1 to 0
     - rising_edge cell_fall and fall_transition, D fall energy

Clock to Q is taken at Q's last 50 % crossing in the step. Every capture
must also meet the criterion of section 3.2 with its own delay as the
relaxed one, Q must not move while D does, and Q must end each step within
1 % of its rail. The energy of Q from CLK is that of the steps in which Q
changes, the mean of the two CLK edges. The CLK pin carries the energy of
the steps in which Q holds, and the D pin that of D's own moves, the mean
over the loads, as a table by slew. Leakage is taken at an operating point
with a copy of the cell in each of the eight states of CLK, D and Q, each
with its own supply and a nodeset on x that puts the latch on the side of
its Q.

3.2 Capture criterion
---------------------

A capture is judged on Q alone, from the 50 % point of the CLK edge to the
next edge or the end of the transient. The three parts of the criterion are
listed below. The test cases in ``tests/cases/criterion_*.txt`` hold a clean
capture, a dip below 80 % after an unchanged crossing, a glitch to 30 %
and dips to 79 % and 81 % where Q must hold, and crossings 9 % and 11 %
late.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Requirement
   * - value
     - Q ends beyond the 80 % level (a 1) or below the 20 % level (a 0)
   * - delay
     - clock to Q at the last 50 % crossing towards the new value is no
       more than 10 % above the relaxed clock to Q of the same edge, value
       and CLK slew
   * - clean output
     - after that crossing, Q reaches the 80 % or 20 % level and never
       leaves it again; where Q must not change, it never leaves that
       level at all

3.3 Setup, hold and pulse width
-------------------------------

Each limit is found by bisection on the criterion, with Q loaded by 12 fF.
A probe is one short transient that starts from an initial condition on x,
so the latch holds the Q ahead of the judged edge with CLK and D still. The
probes are defined below. Offsets are taken between the 50 % points of D and
CLK, and a pulse width between the 50 % points of its two edges. A pulse
narrower than the CLK ramp turns back before it reaches the rail.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Limit
     - Probe
   * - setup
     - D moves to the new value ahead of the edge by the offset, and the
       edge must capture it. The rise_constraint is D rising.
   * - hold
     - D holds the old value from the start and leaves it after the edge by
       the offset, and the edge must capture the old value. The
       rise_constraint is D rising after the edge.
   * - pulse, leading capture
     - D holds the new value from the start, and the pulse's leading edge
       must capture it and the trailing edge keep it.
   * - pulse, trailing capture
     - D holds the old value at the leading edge, which must leave Q where it
       is, and moves to the new value at the leading edge's hold, measured at
       the same CLK slew. The trailing edge must capture it.

The min_pulse_width rise_constraint (a high pulse) is the largest of both
captured values and both captures, and likewise the fall_constraint. The
trailing capture puts R4 of the design review into a probe: a pulse that
ends before the delayed phase has switched loses the trailing edge's bit.

The searches of one CLK edge at one corner run as one job. Every search
goes in waves over its grid, and each wave's probes run as one ngspice
session for each starting Q. The first search of a family brackets -1 to
1.5 ns (5 ps to 2.5 ns for a pulse) and every later one starts from a guess
taken from the finished searches beside it, 16 ps on either side. A bracket
that misses the limit moves past its end and doubles, at most five times.
Bisection ends within 1 ps, and the limit is the passing end. The probes use
a time step of 10 ps. On the first twelve searches of the rising edge at tt
it moved no limit by more than 1.4 ps against 5 ps. A probe that ngspice
stops with a time step too small runs again alone at 0.8 of the step, at most
twice.

Bisection alone can miss a trailing capture's limit where a pulse narrower
than its ramp turns back. D then moves at the leading edge's hold while CLK
is still above its 50 % point, and a width can pass while wider ones fail.
In the scan of section 9, at tt, 2.5074 ns and D rising, widths of 1006 to
1256 ps pass, 1266 to 1386 ps fail and wider ones pass again, in steps of
10 ps. So, once the four searches of a CLK slew have ended, each
trailing capture runs at every width of a grid above the largest of the
four limits. Each grid width is 5 % (at least 2 ps) wider than the one
before. The grid goes up to the first width at or past both the CLK ramp
and the end of D's move plus half the ramp, beyond which a wider pulse
changes nothing ahead of its trailing ramp. A capture that fails there is
searched again by bisection between its widest failing width and the next
grid width, and its limit is the result. The leading captures are not run
on the grid (section 9). The raw results record for each trailing capture
the widest width of its grid, and their reader refuses a capture whose
grid stops short.

When every limit is found, a change just inside each (5 % or 2 ps inside,
whichever is larger) runs once. All of them must fail the criterion, and
the Liberty writer refuses a cell for which one passes. The results record
each limit with its inside probe. signoff does not simulate the constraints
of a cell with ``clocked_on_also``, so these runs are the only proof of them.

4. Accuracy
===========

``signoff run`` re-simulates the delay and slew tables at grid points, the
pin capacitance, leakage and the energy of every arc. It passes all 48 items
of detclkdrv_2 and all 34 of detffq_1 at tt and ss in the run of
``signoff run signoff/updownflops.toml`` in the CI run of section 7. It
does not simulate the setup, hold and pulse widths of a cell
with ``clocked_on_also``. The figures below are checked once more by the
project's own tests in ``tests/test_char.py`` and
``tests/test_sequential.py``, and the slowest slew at the lightest load
in ``tests/test_edge_step.py``. The values of that row are those of a build
of commit c066957, and the others those of a build of commit f478404.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Figure
     - Second source
     - Second source value
     - Liberty value
   * - CLK capacitance, tt
     - gate area of the first stage (0.72/0.13 nMOS, 1.08/0.13 pMOS) times
       the oxide capacitance of the kit's model cards
     - 3.90 fF
     - 3.27 fF
   * - energy of a rising CLK edge, tt, slew 18.6 ps, 23.4 fF on each
       phase
     - a free-running clock of 8 ns, supply energy of the half cycle less
       leakage and the C·VDD² of the two rising phases' loads
     - 17.94 fJ
     - 17.94 fJ
   * - energy of a falling CLK edge, same point
     - the other half cycle
     - 22.64 fJ
     - 22.67 fJ
   * - energy of a rising and a falling CLK edge, ss, slew 1263 ps, 180 fF
     - the same on a clock of 24 ns
     - 15.23 fJ, 18.85 fJ
     - 15.23 fJ, 18.85 fJ
   * - leakage, tt, CLK low and high
     - operating point of the test's own deck, power of all sources
     - 336.6 pW, 336.6 pW
     - 336.6 pW, 336.6 pW
   * - delay and slew of the four phases, both edges, tt, slew 329.4 ps,
       12 fF
     - ngspice's ``meas`` on a transient of the test's own deck, with its own
       ramp, thresholds and timing senses
     - 16 figures
     - all within 0.5 %
   * - the same, tt and ss, slew 2507.4 ps, 1 fF, committed and built
       Liberty
     - ngspice's ``meas`` on the test's own deck at a largest step of
       0.5 ps, which must be a tenth of every output transition or less
     - 32 figures; CLKD_P fall_transition 12.12 ps (tt), 18.36 ps (ss)
     - all within 1.1 % and 0.19 ps; 12.25 ps, 18.46 ps
   * - detffq_1 setup, falling edge, D rising, tt, D and CLK slew 18.6 ps
     - the same search at a time step of 1 ps, started 8 ps either side
     - -117.43 ps, and -103.39 ps for the rising edge
     - -117.43 ps
   * - detffq_1 hold, same point
     - the same
     - 559.45 ps, and 464.23 ps for the rising edge
     - 559.45 ps
   * - A and B of a NAND2 (``tests/cases/char_nand2.spice``), tt, slew
       96.6 ps, 1 fF
     - ngspice's ``meas`` on the test's own deck, each input toggled with
       the other held high
     - within 3 % or 2 ps of the job's figures
     - job's figures, not in a Liberty: A 45.1 and 53.8 ps, B 53.6 and
       59.2 ps (rise, fall)

The oxide figure leaves out depletion over the swing, which lowers the
capacitance, and overlap, Miller and wiring, which raise it, so the test
holds the measured value within 30 % of it. The energy test holds each edge
within 10 %. At the tt point the two edges differ by more than 20 %, so
tables with the edges swapped fail it. Leakage is held within 2 % and the
delays and slews at 329.4 ps within 2 %, each with no absolute floor. The
test at 329.4 ps also checks the timing sense of every arc against the
levels of the phases with CLK high. At 2507.4 ps and 1 fF the window's step
is longest against the fastest output edge, and the delays and slews there
are held within the specification's 5 % or 2 ps. Leakage over a window is
0.03 fJ at most, so no test can see whether it is taken off.

The limits of detffq_1 are held within 3 ps of the finer search, and both
lie further than that from the rising edge's and from twice their value,
so a swapped edge or a factor of 2 would fail. The finer search found each
limit on the passing side of the same 1 ps step. The NAND2's two inputs
differ by more than twice their bar at this point, so a job that swept B in
place of A fails the test.

5. detclkdrv_2 against the kit's cells
======================================

The driver is compared below with the kit's inverters at tt, input slew
96.6 ps and 12 fF on every output, with the kit's values interpolated from
``sg13g2_stdcell_typ_1p20V_25C``. The driver's figures are those of the
committed typical Liberty, written by ``make`` after the router's Boolean
model redrew the cell in 9 sites (11 with the first trunk router). The kit's
inverters carry only their own load, while CLK_N and CLKD_N of the driver
also drive the next stage. Like every delay of the driver, the figures hold
only for equal loads on the four outputs (section 1).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Cell and arc
     - Rise delay (ps)
     - Fall delay (ps)
     - Width (sites)
   * - detclkdrv_2, CLK to CLK_N
     - 92.7
     - 84.8
     - 9
   * - detclkdrv_2, CLK to CLK_P
     - 169.3
     - 179.5
     -
   * - detclkdrv_2, CLK to CLKD_N
     - 242.8
     - 235.7
     -
   * - detclkdrv_2, CLK to CLKD_P
     - 282.2
     - 288.4
     -
   * - sg13g2_inv_1, A to Y
     - 82.8
     - 78.1
     - 3
   * - sg13g2_inv_2, A to Y
     - 56.0
     - 54.2
     - 4

The same four stages drawn as kit cells (two sg13g2_inv_1 and two
sg13g2_inv_2) take 14 sites. At this point detclkdrv_2 draws 39.0 fJ of
internal energy per CLK cycle, which includes the gates of its inner stages.
The four kit inverters give 17.1 fJ of internal energy, and the gates of the
three inner nets (2.87, 5.67 and 5.67 fF) add 20.5 fJ, 37.6 fJ in all. Its
leakage is 337 pW in both CLK states.

6. Run table and budget
=======================

The run table below is the log of the characteriser's command in
``make characterise`` on commit f478404, given ``--jobs 6`` and held to six
cores of a machine with 8, run alone, so that each job had a core to
itself. A delay point is one
transient, and a probe one short transient of a search. The delay points of
a cell and corner take one session (and one more for the leakage of a
flip-flop), and a round of the searches takes one session for each Q that
its probes start from.

.. list-table::
   :header-rows: 1
   :widths: 16 8 24 16 18 18

   * - Cell
     - Corner
     - Job
     - Transients
     - Sessions or rounds
     - Seconds
   * - detclkdrv_2
     - tt
     - delay points
     - 128
     - 1
     - 55.8
   * - detclkdrv_2
     - ss
     - delay points
     - 128
     - 1
     - 54.5
   * - detffq_1
     - tt
     - delay points
     - 128
     - 2
     - 429.2
   * - detffq_1
     - tt
     - rising-edge searches
     - 802
     - 83
     - 343.8
   * - detffq_1
     - tt
     - falling-edge searches
     - 797
     - 81
     - 334.1
   * - detffq_1
     - ss
     - delay points
     - 128
     - 2
     - 465.6
   * - detffq_1
     - ss
     - rising-edge searches
     - 830
     - 87
     - 359.3
   * - detffq_1
     - ss
     - falling-edge searches
     - 820
     - 85
     - 373.1

The points that the edge rule of section 1 runs again take one more session
of a cell and corner. The table below gives these sessions on a build of
commit c066957 beside the session of all 128 points, each run by ngspice's
batch command on a core of its own, six at once on a machine of 8. That
machine ran the driver's 128 points in 73 s against the 55 s of the table
above. detffq_1 runs no point again at ss.

.. list-table::
   :header-rows: 1
   :widths: 16 8 28 24 24

   * - Cell
     - Corner
     - Points run again
     - Their session (s)
     - Session of all points (s)
   * - detclkdrv_2
     - tt
     - 20
     - 16.3
     - 73.1
   * - detclkdrv_2
     - ss
     - 9
     - 5.4
     - 72.6
   * - detffq_1
     - tt
     - 1
     - 8.2
     - 494.5

The run table above predates the settling rule of section 1 (commit
55e20d4), which lengthened the delay points of detffq_1. The sweep before
and after that commit ran side by side on one machine of 8 cores, one
session a core: its 128 points took 308.2 s at tt and 309.2 s at ss, against
246.0 s and 255.8 s before, 25 % and 21 % more. The run table also
predates the grid of the trailing pulse captures of section 3.3 (commit
6be886e). The searches of detffq_1 before and after that commit ran side by
side in the same way: they took 424.5 s against 368.7 s at tt and 442.1 s
against 394.7 s at ss, 15 % and 12 % more, with 1,866 and 1,856 probes
against 1,599 and 1,650. With the delay points and the searches of the run
table scaled by these ratios, detffq_1 takes about 1,350 core-seconds a
corner: 4.3 s a delay point and 0.43 s a probe, with about 11.6 probes for
each of its 160 searches and their checks just inside.

The projection below for the ten cells scales the core-seconds of detffq_1
by the device count of the plan's circuits (45 core-seconds a device and
corner), since every sequential cell has searches of the same kinds. The
device counts of the cells not built are those of the plan.
detclkdrv_2 is measured.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 42

   * - Cell
     - Devices
     - Core-s per corner
     - Basis
   * - detclkdrv_2
     - 12
     - 66
     - measured
   * - detffq_1
     - 30
     - 1,350
     - measured, delay points and searches scaled
   * - detffq_2
     - 28
     - 1,260
     - projected
   * - detffrq_1, detffeq_1
     - 32, 36
     - 1,440, 1,620
     - projected
   * - mdetffq2_1, mdetffq4_1
     - 40, 72
     - 1,800, 3,240
     - projected
   * - detsaff_1, cgdetsaff_1
     - 30, 36
     - 1,350, 1,620
     - projected
   * - sffq4_1
     - 96
     - 4,320
     - projected

The whole library then takes about 18,100 core-seconds a corner. The table
below turns that into wall time against the 60 minutes of CI.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corners
     - 2 cores (min)
     - 8 cores (min)
   * - tt and ss
     - 300
     - 75
   * - tt, ss and ff
     - 450
     - 113

On the 2-core machine of the project's kind the characterisation alone
would take more than four times the whole CI, so the budget stays on the
pending list (``budget:characterisation``). Today's two cells take 2,416
core-seconds for tt and ss in the run table above, about 2,810 with the
settling rule and the pulse grid, and 30 more in the sessions of the edge
rule, about 24 minutes on 2 cores. The parts to cut are the search grids
(four D slews by four CLK slews for every limit), the probes a search
takes, and the settling time of each delay point.

7. CI stages
============

``make check`` prints the time of each of its stages. The table below is
the log of ``.ci/run`` on a clean clone of commit 674f0f9, held to 2 cores
of a machine with 8 (``taskset -c 0,1``, so that ``nproc`` gives 2). The
characterisation's jobs, signoff's runs, the generator cases (one process a
case) and the test files (pytest-xdist, one file whole on a worker) spread
over the cores; a single cell build does not, and the flow is set to 2
cores.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Stage
     - Contents
     - 2 cores (s)
   * - all
     - virtual environment, template, two cell builds (detffq_1 289 s),
       extraction, characterisation (2,416 core-seconds), Liberty and
       Verilog
     - 1,606
   * - cases
     - the 21 generator cases, two at a time (971 s of processor time)
     - 534
   * - test
     - pytest, 452 tests on two workers
     - 719
   * - between
     - tables against ngspice between grid points, read from the
       characterisation's runs
     - 1
   * - block
     - block/central through OpenROAD-flow-scripts
     - 167
   * - block-sta
     - OpenSTA of the routed block at ss
     - 1
   * - signoff
     - ``signoff run signoff/updownflops.toml`` whole: spec 1,068 s (216
       bench runs), faults 510 s, arcs 231 s and logic 250 s among its
       checks
     - 1,580
   * - signoff-cases, signoff-plain-driver
     - the cases' drawn checks and the plain driver's window rows
     - 75

The whole ``.ci/run`` took 4,683 s, 78 minutes, on 2 cores, over the 60
minutes of CI (pending row ``budget:ci``). The characterisation, the
window bench's 216 runs and the faults' rebuild of detffq_1 are the largest
parts. The ten cells would add the characterisation of section 6 and the
cells' builds (``budget:characterisation``).

8. Not characterised yet
========================

The ff corner is not characterised (pending row ``corner:ff``). Recovery,
removal and a reset pulse width have probes of no kind yet, and come with
detffrq_1.

9. Known limits
===============

The limits below are known and stated rather than mended.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Limit
     - Effect
   * - detclkdrv_2 has one input, so Liberty gives leakage in two states
     - The cell has no third state; ``cell_leakage_power`` is their mean.
   * - internal energy is shared equally among the four output arcs
     - exact when the four phases carry equal loads, as they were
       characterised; with unequal loads a power analysis sums four
       tables read at different loads
   * - ``capacitance`` is the larger of the rise and fall means
     - the kit's cells give the mean of the two; the two differ by under
       0.1 % here
   * - the CLK pin carries the energy of an edge that leaves Q, and Q the
       whole energy of an edge that changes it
     - this is the split that signoff's arcs check measures. A power
       analysis that adds the CLK pin's energy on an edge that changes Q
       counts the clock's share twice (about 34 fJ an edge at tt and
       18.6 ps); the CLK pin has no ``when`` that would leave it out
   * - the energy of an edge that leaves Q is taken with Q at 1 and D at 1
     - the same figure stands for Q at 0
   * - setup and hold are searched with Q changing at the edge
     - a late D change that leaves Q where it was is judged only in the
       trailing pulse capture, at the leading edge's hold
   * - a leading pulse capture is not run on the grid above its limit, and
       a trailing one only at steps of 5 %
     - D holds still in a leading capture, and a wider pulse only raises
       CLK's peak and keeps it longer above each level. A failing band
       narrower than a step can lie unseen between two grid widths. A scan
       at 10 ps steps of all 64 pulse captures of detffq_1 at tt and ss,
       from 100 ps below each limit to at least 200 ps past the top of a
       trailing capture's grid, with the characteriser and extracted
       netlist of commit f139d20, found failing widths above a limit in
       one capture alone, the one quoted in section 3.3
   * - the pulse width's trailing capture moves D at the leading edge's
       hold for D's fastest slew
     - the width covers that hold and the trailing edge's setup, so it is
       at least their sum
   * - the tests of the Liberty and Verilog writers read the raw results
       of the last ``make characterise``
     - the views under test are written afresh by the writers in the test
       run, but a change to the driver is seen by them only after a new
       characterisation, as ``make check`` runs it

