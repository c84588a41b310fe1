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
40 ns/pF of output load for settling. The largest time step is 1/500 of a
window. In a trial sweep at 1/200, the 20 ps output edges that follow a
slow input were resolved to a few picoseconds, which put centres of the grid
over 5 %. Every output must end its window within 1 % of the rail it is
driven to, and the point fails otherwise. The thresholds are the kit's, as
the table below gives them.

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
slices of a multi-bit cell load the four phases alike. The cell's internal
energy in an edge window is shared equally among the four output arcs, so a
power analysis that sums the arcs counts it once. The rise and fall
capacitances are the means over the grid, and ``capacitance`` is the larger
of the two.

The driver fails, and no raw results are written, on any ngspice error or
non-converged point, a waveform file that is missing or garbled, a crossing
that is not found in its window, a slew that is not positive, or an output
that does not settle. The raw results record a digest of the netlist they
were taken on. The Liberty writer reads the raw results of every cell and
corner first, refuses results taken on another netlist than the one in
``build/extracted/``, and writes no library when any of them is missing or
garbled.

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
5 % or 2 ps. The largest errors in the run of section 5 are given in the
table below. Every centre is also within 5 % without the 2 ps floor.

.. list-table::
   :header-rows: 1
   :widths: 10 38 22 15 15

   * - Corner
     - Worst table and point
     - Table, ngspice
     - Share of the bar
     - Largest error
   * - tt
     - CLK_N cell_rise, slew 1885 ps, load 3.5 fF
     - 216.62 ps, 223.86 ps
     - 0.65
     - 4.1 %
   * - ss
     - CLK_N fall_transition, slew 73.3 ps, load 3.5 fF
     - 43.37 ps, 41.96 ps
     - 0.67
     - 3.4 %

3. Accuracy
===========

``signoff run`` re-simulates the delay and slew tables at grid points, the
pin capacitance, leakage and the energy of every arc, and passes all 48 items
of detclkdrv_2 at tt and ss. The figures below are checked once more by the
project's own tests in ``tests/test_char.py``; the values are those of the
tests on the build of section 5.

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

The oxide figure leaves out depletion over the swing, which lowers the
capacitance, and overlap, Miller and wiring, which raise it, so the test
holds the measured value within 30 % of it. The energy test holds each edge
within 10 %. At the tt point the two edges differ by more than 20 %, so
tables with the edges swapped fail it. Leakage is held within 2 % and the
delays and slews within 2 %, each with no absolute floor. The last test
also checks the timing sense of every arc against the levels of the
phases with CLK high. Leakage over a window is 0.03 fJ at most, so
no test can see whether it is taken off.

4. detclkdrv_2 against the kit's cells
======================================

The driver is compared below with the kit's inverters at tt, input slew
96.6 ps and 12 fF on every output, with the kit's values interpolated from
``sg13g2_stdcell_typ_1p20V_25C``. The driver's figures are those of the
committed typical Liberty, written by ``make`` after the router's
Boolean model redrew the cell in 9 sites (11 with the first trunk router). The kit's inverters carry only their own
load, while CLK_N and CLKD_N of the driver also drive the next stage.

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

5. Run table and budget
=======================

The run table below is the log of ``.ci/run`` on a clean clone of commit
5deb2d1, on a machine with 8 cores. A transient simulates both edges of one
point. The two sessions ran side by side, and the whole ``.ci/run``,
including the install of the virtual environment, took 305 s.

.. list-table::
   :header-rows: 1
   :widths: 20 12 16 18 18 16

   * - Cell
     - Corner
     - Transients
     - Session (s)
     - Per transient (s)
     - Cores used
   * - detclkdrv_2
     - tt
     - 128
     - 29.5
     - 0.230
     - 1
   * - detclkdrv_2
     - ss
     - 128
     - 26.9
     - 0.210
     - 1

The projection below for the ten cells assumes device counts from the plan's
circuits, not yet drawn, and a time per transient that grows with the device
count from the measured 0.22 s for the 12 devices of detclkdrv_2. A
sequential cell's delay point carries both CLK edges and both data values,
twice the events of the driver's, and its setup, hold and pulse-width
searches take 360 transients (four constraints on the 4x4 grid and two pulse
widths on its 4 points, five bracketing steps each, every search started
from its neighbour's result).

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 42

   * - Cell
     - Devices
     - Core-s per corner
     - Basis
   * - detclkdrv_2
     - 12
     - 28
     - measured
   * - detffq_1, detffq_2
     - 26, 28
     - 294, 317
     - projected
   * - detffrq_1, detffeq_1
     - 32, 36
     - 362, 407
     - projected
   * - mdetffq2_1, mdetffq4_1
     - 40, 72
     - 452, 814
     - projected
   * - detsaff_1, cgdetsaff_1
     - 30, 36
     - 339, 407
     - projected
   * - sffq4_1
     - 96
     - 1,086
     - projected

The whole library then takes about 4,500 core-seconds a corner. The table
below turns that into wall time against the 60 minutes of CI. On 8 cores
the total shared over eight jobs sets the wall time, and the longest single
job (sffq4_1 at one corner, 18 minutes) only just fits under it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corners
     - 2 cores (min)
     - 8 cores (min)
   * - tt and ss
     - 75
     - 18.8
   * - tt, ss and ff
     - 113
     - 28.2

On the 2-core machine of the project's kind the characterisation alone would
take longer than the whole CI, so the budget is on the pending list
(``budget:characterisation``). The grids, the search steps, the time step
and the share of transients per point are the parts to cut.

6. Not characterised yet
========================

The job descriptions carry clocked arcs (rising_edge, falling_edge, setup and
hold per edge and min_pulse_width) and the constraint grid above, but the
driver has no deck for setup, hold and pulse-width searches yet. It refuses
a cell with such arcs rather than write a partial library. These come with
the arcs of detffq_1 (pending row ``char:constraint_searches``).

7. Known limits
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
   * - the tests of the Liberty and Verilog writers read the raw results
       of the last ``make characterise``
     - the views under test are written afresh by the writers in the test
       run, but a change to the driver is seen by them only after a new
       characterisation, as ``make check`` runs it

