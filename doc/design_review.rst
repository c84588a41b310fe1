.. ---------------------------------------------------------------------------
.. design_review.rst
.. Review findings of the library plan and their cover
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Plan review
==============

The plan of the library was reviewed against the specification and the help
of ``signoff`` before any design work. The review was done by reading; each
finding below names a failing case, and the plan carries its fix. Severity is
*high* where the fault would ship a wrong or unusable cell or stop CI for
good, and *medium* where it would cost a rerun, a miss on the pending list or
a weaker proof.

The table below lists every finding with the test or run that covers it. A
cover that names a later part is not written yet, and that part has its own
row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A falling_edge arc of detffq_1 relabelled as rising_edge passes arcs,
       because the two edges of a symmetric cell agree within 5 % or 2 ps.
     - medium
     - The relabel patch takes the delay table whose rising and falling
       values differ most and names that point; where none differs by more
       than the tolerance, the fault stays and is listed as a miss.
     - Later part: the Liberty of detffq_1 and its ``[[fault]]`` entry
       (pending row ``fault:relabel_falling_arc``).
   * - L2
     - A router constraint kind dropped by the planted fault changes nothing
       on detclkdrv_2, so the checker has nothing to report.
     - high
     - The fault runs on a case in ``tests/cases/`` whose routing at a fixed
       width is unsat with the kind and sat without it.
     - ``tests/test_router.py::test_unsat_core_names_the_binding_kind`` shows
       that ``tests/cases/inverter_quad.cdl`` at its least width is unsat with
       ``spacing_h`` in the core and sat without it. The ``[[fault]]``
       ``drop_spacing_h`` applies ``tests/faults/drop_spacing_h.patch`` to a
       copy, builds that case with ``make case`` and must print the kind
       ``spacing_h`` from the independent checker (``updownflops/checker.py``).
   * - L3
     - A write of 0 to the latch node is weakest at mos_sf and a write of 1
       at mos_fs, which the logic check at tt and ss never simulates.
     - high
     - The window bench is judged at sf and fs, at 1.08 V 125 C and
       1.32 V -40 C, through spec rows of a second configuration.
     - Later part: the window bench of detffq_1 (pending row ``spec:window``).
   * - L4
     - detffrq_1 forces x low, yet a clock edge during reset opens the window
       and D fights the reset; recovery, removal and pulse widths are missing.
     - high
     - RESET_B also blocks both pass branches; recovery, removal and minimum
       pulse widths are characterised with cases just inside that must fail.
     - Later part: detffrq_1 (pending row ``cell:detffrq_1``).
   * - L5
     - CP-SAT cannot prove a sense-amplifier cell optimal within its limit,
       so an OPTIMAL-only placer fails that build forever.
     - medium
     - FEASIBLE at the deterministic limit is accepted with objective and
       bound in the placement record; INFEASIBLE, MODEL_INVALID and UNKNOWN
       fail with the cell's name.
     - ``tests/test_placer.py::test_one_site_too_narrow_is_infeasible``
       (INFEASIBLE fails with the cell's name); the placement record of
       every build carries status, objective and bound of each stage.
   * - L6
     - An unpinned ortools or z3 counts work differently or returns the
       other of two mirrored optima, so pins move and rebuilt fails.
     - medium
     - ortools and z3-solver are pinned exactly in ``pyproject.toml``; the
       placement ends with a lexicographic tie-break on device order.
     - ``tests/test_build.py::test_two_builds_are_byte_equal`` (placement and
       routing records and LEF); the ``rebuilt`` check of ``signoff run``; the
       independent checker re-reads every build, so a view that moved with a
       solver release is judged again on its polygons.
   * - L7
     - A pass device gated by CLK itself sits near mid-rail through the
       window at a 2.5 ns clock slew.
     - high
     - Pass devices are gated only from the driver's outputs; CLK carries a
       max_transition taken from the window bench at ss.
     - ``cells/detclkdrv_2.cdl`` drives every phase from an inverter stage.
       Later part: the window bench at the largest slew (pending row
       ``spec:window``).
   * - O1
     - CI routes the block before the non-central cells exist, or routes the
       central cells alone and fails ``routed``.
     - high
     - Two configurations: the central cells with block/central, run first,
       and all ten cells with block/full, run last.
     - Later part: the routed blocks (pending rows ``block:central``,
       ``block:full``).
   * - O2
     - The energy arrangements of one driver and 1 to 16 slices are no
       library cells and fail ``routed`` and the model checks as row cells.
     - medium
     - A configuration of kind analog lists each arrangement as a block with
       a hand-written CDL.
     - Later part: the energy study (pending row
       ``study:energy:1_3_5_10_16``).
   * - O3
     - The build overwrites the committed views, so ``rebuilt`` compares
       each file with itself.
     - high
     - Every view is written under ``build/``; ``[[rebuilt]]`` pairs the
       built LEF and template record with the committed ones.
     - ``signoff run`` check ``rebuilt`` on ``lef/detclkdrv_2.lef`` and
       ``updownflops/kit_template.py``.
   * - O4, B1
     - Per-edge setup and hold by bisection on full grids need about 50,000
       transients at tt and ss, several core-hours.
     - high
     - A run table with measured seconds per transient; searches start from
       the neighbour's result; one transient serves every bit and both edges.
     - Later part: the characteriser (pending rows of ``updownflops:liberty``
       and ``updownflops:arcs``).
   * - O5, B4
     - Routing is unsat in the congested columns, and a site added at the
       edge leaves those columns as they were.
     - high
     - The placer counts the Metal1 demand of every column; an unsat core
       comes back as a column span, and the placer must leave an empty slot
       there before the cell is widened.
     - ``tests/test_placer.py::test_column_demand_one_over_the_tracks_is_infeasible``;
       the ``demand`` kind of the independent checker compares the tracks
       drawn in every column with the placement's count
       (``tests/test_checker.py``); the attempt lines of
       ``build/cells/detclkdrv_2/routing.txt``.
   * - B2
     - A long ngspice session keeps every transient plot and runs out of
       memory.
     - medium
     - Only measured vectors are saved and each plot is destroyed once
       measured; a test holds the resident size flat over 200 points.
     - Later part: the characteriser.
   * - B3
     - OPTIMAL on width and span together does not close for cells of 35 or
       more devices.
     - medium
     - Width is proved first, then the span is minimised with the width
       fixed; FEASIBLE at the limit is accepted as in L5; large cells carry
       named stages.
     - The three placement stages of every build record; named stages come
       with the larger cells (pending rows ``cell:detffeq_1``,
       ``cell:detsaff_1``, ``cell:cgdetsaff_1``, ``cell:sffq4_1``).
   * - B5
     - At ss one stage driving 16 slices or one slice leaves the window with
       no margin over the time to overwrite x.
     - high
     - Pass gates are driven from sized stages; spec rows at ss bound the
       overlap less the overwrite time for 1 and 16 slices.
     - Later part: the window bench and the energy study.

2. Faults found while building
==============================

The faults below were met while the first cell was generated. Each changed
the generator, not a requirement.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The kit's DRC flagged pSD.i and pSD.j on the first drawing: device
       rows placed from the tie and end-cap rules alone come within 0.22 um
       of the pSD edges, against 0.30 um required.
     - high
     - The device rows are derived from pSD.i and pSD.j as well; the grid
       lost its ninth track and the pMOS finger limit fell to 1.09 um.
     - ``tests/test_template.py::test_grid_matches_the_rule_sums``;
       ``signoff run`` check ``drc``.
   * - P2
     - At the contacted gate pitch (0.255 um from gate to contact) two nets'
       Metal1 on neighbouring columns is 0.095 um apart, below M1.b.
     - high
     - The router chooses for each column pair a tight, a loose (0.34 um) or
       a wider (0.39 um) pitch under the width budget of the cell.
     - ``tests/test_router.py::test_width_budget_one_step_short_is_unsat``.
   * - P3
     - A column where an output joins its nMOS and pMOS contacts blocks
       every track between the rows, so the narrowest placement of
       detclkdrv_2 cannot be routed in Metal1.
     - high
     - The placer penalises nets that pass such a column and diffusions with
       no partner across the gap; fingers of one gate share a poly strap and
       one contact.
     - The build of detclkdrv_2, whose routing record lists the unsat
       attempts and the one that routed.
   * - P4
     - The placer counts the Metal1 of a poly-strapped gate group at its first
       column, but the router could put the group's pad on another column,
       so the drawn cell used fewer tracks there than the placement record
       claimed (found by the independent checker on the transmission-gate
       pair).
     - medium
     - The pad of a strapped group goes on its first column.
     - ``tests/test_checker.py::test_clean_builds_have_no_findings[tgate_pair]``.
