.. ---------------------------------------------------------------------------
.. block.rst
.. Datasheet of the routed block central
.. ---------------------------------------------------------------------------

=============
block/central
=============

1. Design
=========

central is a small block of kit cells and the library's row cells, placed
and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform. signoff's
routed check takes its final database and GDS, so the library's pins,
rails, LEF and GDS are shown to work in a real block. The netlist
(``block/central/block.v``) instantiates its cells, because Yosys maps no
DET flip-flop. ``make block`` first checks that it holds every cell listed
in ``signoff/updownflops.toml``.

The block has four lanes. In each lane a detclkdrv_2 takes the primary
clock, and its four phases clock kit flip-flops (sg13g2_dfrbp_1), kit
latches (sg13g2_dlhq_1) and the detffq_1 of its own lane and of the lanes
beside it. Kit NAND, XOR, XNOR, inverter and buffer cells lie between the
registers and mix bits across lanes, so the library's pins are reached
from several sides. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 55

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock of every detclkdrv_2
   * - rst_n
     - input
     - 1
     - reset of the kit flip-flops, active low
   * - din
     - input
     - 8
     - two bits into each lane
   * - dout
     - output
     - 8
     - two bits out of each lane
   * - flag
     - output
     - 4
     - one bit out of each lane

The netlist holds the cells below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Count
     - Clocked by
   * - detclkdrv_2
     - 4
     - clk
   * - detffq_1
     - 12
     - CLK_P, CLKD_P and CLK_N
   * - sg13g2_dfrbp_1
     - 12
     - CLK_P, CLK_N and CLKD_N
   * - sg13g2_dlhq_1
     - 8
     - CLKD_P and CLKD_N
   * - kit logic cells
     - 44
     -

``block/central/constraint.sdc`` sets a clock of 5 ns on clk with 0.1 ns of
uncertainty, and 1 ns of external delay on every input and output.

2. Flow
=======

``make block`` runs the ORFS Makefile of ``$FLOW_HOME`` with
``block/central/config.mk``. The run folder is ``build/block/central``, the
flow's log is ``build/block/central_flow.log``, and nothing is written into
the ORFS tree. The flow reads the LEF, the typical Liberty and the GDS of
the library as built in ``build/``. Synthesis is skipped, because the
netlist is already one of cells.

ORFS has no variable that keeps its optimiser away from given cells, so
two step hooks do it. ``dont_touch.tcl`` runs after synthesis and marks as
dont_touch the detclkdrv_2 instances, every signal net on their pins and the
CLK net of each detffq_1; the database keeps the flag for every later stage.
The detffq_1 instances and their D and Q nets stay free, because the
resizer cannot buffer a pin of a frozen instance and hold is repaired on
those nets; no kit cell has the function of detffq_1, so the resizer has
nothing to swap it for. global_connect skips frozen instances, so the hook
joins their VDD and VSS pins first. CTS does not honour dont_touch on nets
and stops with ODB-0370 on a frozen clock pin, so ``cts_skip.tcl`` names
the same nets to CTS as nets to skip. The clock therefore reaches every
register through the detclkdrv_2 cells alone.

The flow repairs hold with the typical Liberty. At the fastest slews the
hold of detffq_1 grows from 464 and 559 ps at tt to 720 and 978 ps at ss
(rising and falling edge), more than a kit buffer slows, so ``config.mk``
sets a hold margin of 0.1 ns (HOLD_SLACK_MARGIN).

3. Results
==========

The figures below come from ``make block`` and ``make block-sta`` in the CI
run of commit 674f0f9 on a clean clone, held to 2 cores of a machine with 8
(Characterisation, section 7), with the flow set to 2 cores and the routed
check passing.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - instances
     - 114, of which 46 buffers of the flow's timing repair (20 for hold),
       and 400 with fill and decoupling cells
   * - cell area
     - 2,678 um²
   * - core area, die area
     - 5,343 um², 12,126 um²
   * - utilisation
     - 50.1 %
   * - flow time
     - 167 s of wall time; the flow's steps log 205 s of processor time
   * - routed check
     - both library cells used as drawn, LVS 1,848 devices match, KLayout
       DRC no violation (``signoff run signoff/updownflops.toml``)

The project's own OpenSTA run (``block/central/sta_ss.tcl``) reads the
routed netlist and its SPEF with the ss Liberty of the kit
(sg13g2_stdcell_slow_1p08V_125C) and of the library
(updownflops_ss_1p08V_125C). ``updownflops/block.py`` reads its report and
fails on a negative slack. Its worst paths are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Check
     - Slack (ns)
     - Path
   * - setup
     - 0.000
     - u_rise_3 to the latch u_hi_3, which borrows 0.562 ns
   * - setup at edge-triggered ends
     - 0.277
     - u_det_mid_2 to u_det_out_2 (both detffq_1), through two hold
       buffers
   * - recovery
     - 0.475
     - rst_n to u_fall_1
   * - hold
     - 0.057
     - din[7] through an input buffer and an XOR to u_det_in_3 (detffq_1),
       whose hold is 0.826 ns there

The hold of detffq_1 leaves the least margin, and its hold buffers lie on
the path of the least setup slack at an edge-triggered end. The flow fixes
hold at tt with the margin of section 2, and the slack above is the margin
left at ss.

4. Open items
=============

block/central holds the two cells drawn so far. The other central cells
enter it as they are drawn (pending row ``block:central``), and block/full
comes with all ten cells (``block:full``). Antennas and density are not
checked by the routed check.
