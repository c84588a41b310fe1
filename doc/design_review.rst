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
     - ``[[fault]]`` relabel_falling_arc of ``signoff/updownflops.toml``:
       ``tests/faults/relabel_falling_arc.patch`` writes the falling_edge arc
       of detffq_1 as a second rising_edge arc, and the arcs check must fail
       at the Q fall tables, where the two edges differ by 14 % at tt
       (174 ps CLK slew, 108 fF).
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
       copy, builds that case with ``make case`` held to the 8 sites at
       which it routes clean, and must print the kind ``spacing_h`` from the
       independent checker (``updownflops/check/``) and fail.
   * - L3
     - A write of 0 to the latch node is weakest at mos_sf and a write of 1
       at mos_fs, which the logic check at tt and ss never simulates.
     - high
     - The window bench is judged at sf and fs, at 1.08 V 125 C and
       1.32 V -40 C, through spec rows of a second configuration.
     - The window bench ``benches/window/detffq_1.sp``, run by ``signoff run
       signoff/updownflops.toml`` at tt, ss, sf_hot (mos_sf, 1.08 V, 125 C)
       and fs_cold (mos_fs, 1.32 V, -40 C). The sign-off took the skewed
       corners as ``[[corner]]`` entries with no Liberty in the same
       configuration, so no second one was needed. The bench also runs
       cold at 1.08 V (ss, tt, ff) and at 1.2 V (ss), where the write of 1
       is nearest to falling back (D5). On the extracted netlist every row
       holds at all eight corners; the least margin is 233 ps (detffq_1
       datasheet, section 3).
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
       (INFEASIBLE fails with the cell's name);
       ``tests/test_placer.py::test_latch_and_chain_place`` (a 12-device
       latch and a 40-device chain, whose width and span stages end
       FEASIBLE at the limit); the placement record of every build carries
       status, objective and bound of each stage.
   * - L6
     - An unpinned ortools or z3 counts work differently or returns the
       other of two mirrored optima, so pins move and rebuilt fails.
     - medium
     - ortools and z3-solver are pinned exactly in ``pyproject.toml``, and
       every package they pull in by ``requirements.lock``; the placement
       ends with a lexicographic tie-break on device order.
     - ``tests/test_build.py::test_builds_are_byte_equal`` (placement and
       routing records, GDS and LEF); the ``rebuilt`` check of ``signoff run``; the
       independent checker re-reads every build, so a view that moved with a
       solver release is judged again on its polygons.
   * - L7
     - A pass device gated by CLK itself sits near mid-rail through the
       window at a 2.5 ns clock slew.
     - high
     - Pass devices are gated only from the driver's outputs; CLK carries a
       max_transition taken from the window bench at ss.
     - ``cells/detclkdrv_2.cdl`` and ``cells/detffq_1.cdl`` gate every pass
       device from a driver stage. The window rows hold at 2.5074 ns, the
       largest CLK slew of the grid, at every corner on the schematic, so
       that slew is the CLK max_transition of the Liberty to come. The rows
       on the extracted netlist wait for the layout (pending rows
       ``updownflops:spec:*``).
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
       built LEF, Liberty, Verilog and template record with the committed
       ones. Raw results stay in ``build/char/`` and the Liberty writer is
       its own make target.
     - ``signoff run`` check ``rebuilt`` on ``lef/detclkdrv_2.lef``,
       ``lib/*.lib``, ``verilog/detclkdrv_2.v`` and
       ``updownflops/kit_template.py``.
   * - O4, B1
     - Per-edge setup and hold by bisection on full grids need about 50,000
       transients at tt and ss, several core-hours.
     - high
     - A run table with measured seconds per transient; searches start from
       the neighbour's result; one transient serves every bit and both edges.
     - The run table and projection of the Characterisation datasheet
       (section 6), from the measured sessions of detclkdrv_2 and detffq_1:
       about 800 probes for each CLK edge and corner of detffq_1, each
       search started from a guess taken from its neighbours. The
       projection for two cores is over the CI budget and pending
       (``budget:characterisation``).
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
       ``build/cells/detclkdrv_2/routing.txt``. Metal2 that crosses a column
       with no via there counts in its demand: without it the checker
       refused every routing of the cut detffq_1 for columns crossed in
       Metal2 (``test_metal2_that_crosses_a_column_counts_in_its_demand``).
   * - B2
     - A long ngspice session keeps every transient plot and runs out of
       memory.
     - medium
     - Only measured vectors are saved and each plot is destroyed once
       measured; a test holds the resident size flat over 200 points. In a
       trial deck ngspice's own ``meas`` commands grew the session at every
       point, so each point's vectors are written out and measured in Python.
     - ``tests/test_char.py::test_two_hundred_points_leave_the_resident_size_flat``,
       which also runs the deck with its plots kept and sees the growth.
   * - B3
     - OPTIMAL on width and span together does not close for cells of 35 or
       more devices.
     - medium
     - Width is proved first, then the span is minimised with the width
       fixed; FEASIBLE at the limit is accepted as in L5; large cells carry
       named stages.
     - The width, span and order stages of every placement record, and
       ``tests/test_placer.py::test_latch_and_chain_place``. Named stages
       place detffq_1 (30 devices, four stages), whose first solves ended
       UNKNOWN at every width without them; ``tests/test_stages.py`` and the
       stage rows of ``tests/test_cdl.py`` cover the reader and the joins.
       msff_reset (28 devices) is placed in stages but does not route
       (pending row ``generator:msff_reset``).
   * - B5
     - At ss one stage driving 16 slices or one slice leaves the window with
       no margin over the time to overwrite x.
     - high
     - Pass gates are driven from sized stages; spec rows at ss bound the
       overlap less the overwrite time for 1 and 16 slices.
     - One slice: the margin rows of the window bench at ss, 18.6 ps and
       2.5074 ns CLK slew, least 271 ps on the schematic. The 16 slices of
       one driver come with the energy study (pending row
       ``study:energy:1_3_5_10_16``).

2. Faults found while building
==============================

The faults below were met while the first cells were generated, or found
later when the generator was tried on latches, multi-finger devices and
the kit's device widths (P5 to P11). Each changed the generator, not a
requirement.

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
   * - P5
     - The per-device tie-break of the placer demanded OPTIMAL, so a 12-device
       transmission-gate latch, a 40-device inverter chain and every
       placement retry after an unsat routing stopped with "tie-break ended
       FEASIBLE". The 40-device model also spent its whole limit without a
       placement of the optimum width.
     - high
     - Every stage accepts OPTIMAL or FEASIBLE at its deterministic limit.
       The model places fingers on slots by Boolean literals with one net a
       diffusion column, starts from a legal first placement that bounds its
       width, and orders the fingers by a lexicographic tie-break of six
       fingers a solve.
     - ``tests/test_placer.py::test_latch_and_chain_place``,
       ``tests/test_placer.py::test_first_placement_of_the_chain``.
   * - P6
     - A device of three fingers (``w=2.16u ng=3``) failed the checker with
       "column 2 uses 5 tracks, fewer than the 6 the placement demands": the
       placer counted a gate terminal at each strapped finger's left
       neighbour, while the router draws one pad and a strap.
     - medium
     - A strapped gate column reaches its net at the first column of its
       group, in the placer as in the router.
     - ``tests/test_placer.py::test_strapped_fingers_count_one_pad``;
       ``tests/test_build.py::test_kit_widths_and_fingers_build`` with 3, 4
       and 16 fingers; kit DRC and LVS of the cases in
       ``signoff/cases.toml``.
   * - P7
     - The track grid took pMOS fingers of 440 to 1090 nm only, while the
       kit's own cells draw 420 nm and 1.12 um fingers in the same row.
     - medium
     - The template records the least and greatest finger width of each row
       in the kit's cells. The tracks take the lowest offset at which the
       narrowest fingers hold a contact, and each gate group takes only the
       pad tracks that clear the Activ around it. A width outside the kit's
       range is refused with the device named.
     - ``tests/test_template.py::test_grid_matches_the_rule_sums``,
       ``test_track_offset_follows_the_narrowest_pmos``,
       ``test_pad_tracks_clear_the_activ_around_them``;
       ``tests/test_build.py::test_kit_widths_and_fingers_build`` (420 nm and
       1.12 um) and ``test_width_outside_the_kit_is_refused`` (415 nm and
       1.125 um).
   * - P8
     - Where devices of different widths share a diffusion, the Activ step
       of the wider one was drawn 40 nm from the narrower gate's poly,
       against Gat.d = 0.07 um, and only the kit's DRC saw it.
     - high
     - The pitch from such a diffusion to the narrower gate is at least
       Gat.a/2 + Gat.d + Cnt.a/2 + Cnt.c, and the checker holds the kind
       ``gate_space``.
     - The inverter_pair_step case (640 and 740 nm nMOS) in
       ``signoff/cases.toml``; ``tests/test_checker.py`` case
       ``gate_space-activ_step`` one grid step past the rule.
   * - P9
     - The checker read the schematic and the records with the generator's
       own readers and re-derived its grid, so ``w=1.5u ng=2.5`` was cut to
       two fingers in both and the cell passed.
     - high
     - The checker has its own readers, takes the grid from the routing
       record and shares only the constraint kinds and the kit's rule
       values; the device and net comparison with the schematic was dropped,
       since that is LVS.
     - ``tests/test_checker.py::test_checker_imports_nothing_of_the_generator``,
       ``test_fractional_fingers_are_an_error_of_the_own_reader``,
       ``test_every_kind_has_a_limit_case``.
   * - P10
     - A second subcircuit's ``*.PININFO`` overwrote the first one's, a net
       named with ``|`` gave a false checker finding, and a net that drives
       only gates was built.
     - medium
     - The reader keeps the pin table of its own subcircuit, no name is
       joined with a separator, and a gate-only net that is no port is
       refused with its name.
     - ``tests/test_cdl.py``, and the case pipe_nets, whose ports and inner
       net carry a bar, clean in the checker and in the kit's DRC and LVS.
   * - P11
     - The recorded rlimit was z3's count for the whole process, so the same
       cell routed twice recorded 24769 and then 49445.
     - medium
     - One z3 context a routed cell, and the rlimit of each check taken as
       the difference of the count across it.
     - ``tests/test_build.py::test_builds_are_byte_equal[after]``.

3. Second review
================

A second reading of the plan against the specification found five more cases
(updownflops design review, section 5). The first changes the sense of the
latch node, so x holds the complement of D and the reset of detffrq_1 forces
x high. R1 is covered on the schematic of detffq_1; the other cases are not
covered yet, and each has a rule row of its own in ``signoff/pending``.

The cases, their fixes and their covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - D settles at 1 long before the edge, driven at ss by a weak kit gate
       whose resistance adds to that of the two pass devices. The write time
       constant doubles and x is still 0 when the window closes, while STA
       shows setup slack and the Liberty re-simulation passes with its ideal
       ramp.
     - high
     - Every slice drives its pass branches from its own input inverter on
       D, and the window is sized with that inverter in place. Q is driven
       from x through one inverter.
     - ``cells/detffq_1.cdl`` drives both branches from its input inverter
       (MN6 MP6) and Q from x through MN15 MP15, and the window bench writes
       x through that inverter at every corner. The LVS of the drawn cell
       comes with its layout (pending rows ``rule:input_inverter`` and
       ``updownflops:lvs:detffq_1``).
   * - R2
     - detffeq_1 captures a 1 at a rising edge, a large legal load keeps Q
       low for 1.2 ns against a half period of 1 ns, and DE falls after its
       hold time. At the falling edge the multiplexer writes the old 0 back
       into x. The path is inside the cell, so no Liberty check sees it.
     - high
     - The multiplexer reads the stored bit from an internal node buffered
       from x, never from the Q pin. The least time between CLK edges after
       a capture with DE low is characterised at the largest Q load.
     - Later part: detffeq_1 (pending rows
       ``rule:enable_from_internal_node`` and ``cell:detffeq_1``).
   * - R3
     - Q rises through 50 % and clock-to-Q is recorded, then D falls late in
       the window and pulls x near its trip point, so Q dips and recovers.
       Value and first crossing are unchanged, hold is placed at the
       metastable limit and the case just inside hold passes too. Where Q
       must not change there is no clock-to-Q to compare.
     - high
     - Clock-to-Q is taken at the last 50 % crossing, after which Q must stay
       beyond the 20 % or 80 % level. Where Q must not change it never
       leaves those levels.
     - ``updownflops/char/criterion.py``, used by every probe and delay
       point of detffq_1. ``tests/test_sequential.py`` runs it on the
       waveforms of ``tests/cases/criterion_*.txt``: a dip below 80 % with
       unchanged crossings, a glitch to 30 % where Q holds and a crossing
       11 % late must fail, a clean capture and one 9 % late must pass.
   * - R4
     - The driver chain takes 300 ps at ss and a distorted clock gives a
       200 ps high pulse. The delayed phase has not risen when CLK falls, the
       falling window does not open in order and the bit of that edge is
       lost. With D from a multicycle path no half-cycle check shows it, and
       STA reports nothing.
     - high
     - Every sequential cell carries minimum CLK high and low widths,
       characterised with correct capture on both edges of the pulse, as
       min_pulse_width in Liberty and as $width in the Verilog model.
     - The pulse searches of the characteriser (Characterisation, section
       3.3), whose trailing capture moves D once the leading edge's hold has
       passed, in the min_pulse_width of detffq_1's Liberty and the $width
       checks of ``verilog/detffq_1.v``. Every later sequential cell takes
       the same searches.
   * - R5
     - A slice whose D charges x through pass devices takes that energy from
       the D source (7.2 fJ for a 0 to 1 capture on 5 fF at 1.2 V, plus the
       keeper current). A bench that reads VDD alone misses it, while the
       D pin of the kit cell drives gates only.
     - medium
     - D and CLK of both designs are driven by identical kit gates whose
       supply energy is counted with the cell's, and each energy row states
       the boundary. The input inverter of R1 also moves the write current
       onto the cell's own supply.
     - Later part: the energy study (pending rows ``rule:energy_boundary``
       and ``study:energy:1_3_5_10_16``).

4. Review of the changed plan
=============================

The changes of section 3 and the new routing model (a Metal1 and poly graph,
Metal2 as a last resort and a checker with its own readers) were read again,
and five faults were found (updownflops design review, section 6).

The faults, their fixes and their covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With a stage delay d after a rising edge, the nMOS pair of the rising
       branch conducts from 2d to 3d and the pMOS pair from d to 4d. A
       capture of D = 1 writes x to 0, which only the nMOS pair passes
       fully, so it has one stage (about 15 ps at ss) against about 55 ps to
       overwrite x. An overlap taken per pass gate reads two stages and
       passes.
     - high
     - A window is defined for each edge and written value as the time both
       devices of the passing polarity conduct. All four cases are benched
       and captured in a transient at every bench corner, and stage 3 is
       sized for the short window.
     - ``benches/window/detffq_1.sp`` prints window, write time, margin and
       capture for each edge and written value, with the window taken as the
       time both devices of the passing polarity conduct. The ``margin_*``
       and ``capture_*`` rows hold at every corner on the schematic. The
       short windows (rising edge with D = 1, falling edge with D = 0) are
       set by the delay and restoring inverters MN3 MP3 MN4 MP4, whose sizes
       the schematic states.
   * - C2
     - With Metal2 allowed in the first check, the length search prefers a
       Via1 and Metal2 hop to a longer poly route. A cell that Metal1 and
       poly can route then carries Metal2 and needs an obstruction where the
       block router reaches its pins.
     - medium
     - The first check uses Metal1 and poly alone. Metal2 is allowed only
       when every placement attempt is unsat, and its use is minimised
       before the wiring length.
     - ``tests/test_router.py::test_metal1_and_poly_leave_metal2_out`` routes
       a crossing that poly can carry with Metal2 allowed and finds no Metal2
       node and no Via1; ``test_metal2_only_where_metal1_and_poly_have_no_solution``
       shows Metal2 taken where neither can. The build's search and z3's
       decision use Metal1 and poly alone (Router, section 4), and Metal2
       enters at a width only through the full model (section 6 of this
       page, I3).
   * - C3
     - z3 breaks ties by the order in which expressions were created, and a
       CP-SAT model built by iterating a Python set changes from run to run.
       detffq_1 built after detclkdrv_2 in one process can then differ from
       detffq_1 built alone in a fault copy, so ``[[rebuilt]]`` fails, or
       one rlimit gives unknown in one build order only.
     - high
     - One z3 context per cell, models built in sorted order, a fixed
       PYTHONHASHSEED (exported as 0 by the Makefile) and the rlimit recorded
       as a difference per check. A test builds a cell alone and after
       another cell and compares the records byte for byte.
     - ``tests/test_build.py::test_builds_are_byte_equal`` builds
       det_slice after tgate_mux in one process and compares its placement
       and routing records, GDS and LEF with those of a build alone; the
       routing record carries the largest check's rlimit, the sum of each
       candidate's checks and the total of the cell.
   * - C4
     - The cut patch changes the schematic of detffq_1 and the fault's build
       remakes everything. The characterisation then finds no passing setup
       point on the falling edge and stops, and ``signoff`` counts the crash
       as no catch. A cut clock gate floats and can stop ngspice as well.
     - high
     - The cut is a diffusion connection between the falling branch and x,
       and the fault's build redraws and re-extracts the cell only, keeping
       the clean Liberty and Verilog.
     - ``tests/test_cdl.py::test_floating_gate_fails`` shows that a schematic
       with a floating gate net is refused when read.
       ``[[fault]]`` cut_falling_clock_node of ``signoff/updownflops.toml``:
       ``tests/faults/cut_falling_clock_node.patch`` moves the X terminals
       of MN9 and MP9 onto their own series nodes, so no net is added, and
       the fault's build redraws and re-extracts detffq_1 alone (41 sites),
       keeping the clean Liberty and Verilog. The logic check of detffq_1
       must fail.
   * - C5
     - With one tracking literal per constraint kind, the core of an unsat
       detffq_1 names only connect, overlap and spacing, so the placer cannot
       put a break where the conflict is and can only widen the cell at its
       edge.
     - high
     - Tracking literals per kind and column, with core minimisation, so the
       core names the kinds and a column span. The dropped-constraint fault
       reads its kinds from the same literals.
     - ``tests/test_router.py::test_core_names_a_span_inside_the_cell``: the
       core of a net that cannot pass a full column in the middle of an
       11-column cell names column 5 alone. The span is read from the core
       of the final check, with no further checks (Router, section 2). The
       build no
       longer widens by cores: it rates placement candidates by the search
       (S2 in section 6), and the attempt lines of every routing record name
       each candidate and its result.

5. Review of the clock-driver change
====================================

A schematic trial showed that the window needs a restored delay stage in
place of stage 3 of the driver, and the plan took it. A reading of that
change found four faults (updownflops design review, section 7). Note that
``cells/detclkdrv_2.cdl`` is still the plain chain of four inverters.

The faults, their fixes and their covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CLKD_N now comes from CLK_N through a delay inverter and a restoring
       inverter, five stages in all, while the specification and the letter
       name four inverters. No document or pending row states the departure,
       and the four-inverter driver that wrote nothing is described in prose
       only.
     - medium
     - Every datasheet, the energy report and a row of ``signoff/pending``
       state the departure. The four-inverter driver stays in the window
       bench as a case with a listed miss.
     - ``cells/detffq_1.cdl``, the detffq_1 datasheet (sections 1 and 4) and
       the pending row ``driver:four_inverters`` state the departure.
       ``tests/cases/detffq_1_plain_driver.cdl`` runs in the same bench
       through ``signoff/plain_driver.toml``, where no case is written at
       any corner, a listed miss (pending row ``plain_driver:spec:*``). The
       energy report states it when it is written.
   * - D2
     - Both short windows run from the CLK_P edge to the CLKD_N edge, which
       now come from separate branches. With 16 slices at ss, CLK_P arrives
       about 240 ps late while CLKD_N does not move, against a least margin
       of 65 ps measured on one slice.
     - high
     - Stage 2 and the restoring stage are sized as a matched pair for the
       rated slice count. All four cases are benched for 1, 2 and 4 slices
       and for detclkdrv_2 at the max_capacitance of its phase outputs, at
       every bench corner.
     - Later part: mdetffq4_1 and the energy study (pending rows
       ``cell:mdetffq4_1`` and ``study:energy:1_3_5_10_16``).
   * - D3
     - A row with samples and no corners runs at the typical corner alone,
       so the mismatch samples miss fs_cold, where the least margin is, and
       sf_hot. The slow delay stage turns a threshold spread of about 15 mV
       into a timing spread.
     - medium
     - The mismatch rows name fs_cold, sf_hot and ss, each with its sample
       count, and every sample must hold.
     - The rows ``margin_rise_d1_mismatch``, ``capture_rise_d1_mismatch``,
       ``margin_fall_d0_mismatch`` and ``capture_fall_d0_mismatch`` take 20
       samples each at fs_cold, sf_hot and ss at both CLK slews, and the
       capture rows also at ss_1p20_m40 and tt_1p08_m40. Every sample holds
       on the extracted netlist; the least margin is 232 ps (falling edge,
       D = 0, fs_cold).
   * - D4
     - The flow reads the typical Liberty and the routed check is DRC and
       LVS. A direct Q to D path is buffered for 190 to 300 ps of hold at
       tt, while hold grows three to five times at ss and the kit's delay
       gate slows 1.56 times, so the hold slack at ss is negative and
       nothing computes it.
     - high
     - The project runs its own OpenSTA on the routed database with the ss
       Liberty and bounds setup and hold slack at zero. A miss becomes a
       pending row.
     - Later part: the routed central block (pending row ``block:central``).
   * - D5
     - Cold at 1.08 V, and under mismatch at 1.2 V, the falling write of 1
       fell back after its window.
     - high
     - Longer delay channels, earlier CLK_P, earlier keeper release.
     - Window rows at four cold corners; cold mismatch captures.
   * - D6
     - At 2.5 ns CLK slew and 1 fF the 10.4 ps window step put CLKD_P's
       transition 3 ps above ngspice.
     - medium
     - A point whose output edge spans under five steps runs again finer.
     - ``tests/test_edge_step.py`` at tt and ss.
   * - D7
     - No document gave the operating range, or that detclkdrv_2's delays
       need equal loads on its four phases.
     - medium
     - The README and detffq_1 datasheet give the range; Characterisation,
       sections 1 and 5, the loads.
     - Documents alone; no check.
   * - D8
     - Sweep windows closed before detffq_1's supply settled: at ss, capture
       energy up to 15 % low, clock to Q 6 % fast.
     - high
     - Windows must settle; unsettled points run longer.
     - ``tests/test_settling.py``; Characterisation, section 1.
   * - D9
     - At tt and 2.5074 ns the Liberty allowed a 1260.8 ps high pulse;
       1266 to 1386 ps failed the trailing capture.
     - high
     - Trailing captures run on a 5 % grid above the limit; failures are
       searched again.
     - ``tests/test_pulse.py``; Characterisation, section 3.3.

6. Review of the router search
==============================

None of the five crossing cases routed with the first router. Two spikes on
the project's own graph found the causes, and the plan now rates placement
candidates by a negotiated-congestion search and lets z3 decide the routing
that the search finds. A reading of that change found the faults below
(updownflops design review, section 8).

The faults, their fixes and their covers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The connect kind asks a net for a node in every column between its
       outer terminals, so a net that passes a diffusion column on a poly
       jumper alone is unsat (5 columns, A on track 3 at columns 0 and 4,
       B on the whole of column 2).
     - high
     - A jumper counts as the net's presence in the column that it
       crosses, in the router's model and in the checker's demand check.
     - ``test_jumper_counts_as_presence_under_a_full_column`` (unsat
       before the fix, sat with a jumper of A after it) and
       ``test_jumper_passes_a_full_column`` for the search. The checker's
       limit case ``demand_under_jumper`` on detclkdrv_2 counts a jumper
       toward the demand of the column it crosses and fails one step
       short of it.
   * - S2
     - The placer's placements of the crossing cases cannot route even
       with every geometric kind left out, so z3 spends its whole rlimit
       on them.
     - high
     - A fixed count of placement candidates per width, with gate columns
       paired across branches, the fewest cut columns, a crossing measure
       and a free gate column reserved at each crossing, each rated by the
       search before z3 sees it.
     - ``test_crossing_needs_the_free_gate_column`` and the placer's
       candidate tests. det_slice, tgate_mux, tgate_mux_narrow and
       tgate_latch route and pass the kit's DRC, LVS and LEF in
       ``signoff run signoff/cases.toml`` (Router, section 6).
   * - S3
     - Jumpers join only neighbouring gate columns, a pad may not stand
       beside another net's poly, and every input pin holds track 3.
     - high
     - A pad may stand beside another net's poly on the next level of its
       column wherever the track pitch keeps Gat.b (kind ``pad_beside``).
       At the kit's 340 nm pitch it is 125 nm from that poly, so the rule
       still holds every such pad apart. A jumper across several gate
       columns is a chain of single jumpers through the net's own poly
       node between, the same drawn strip, with no kind of its own. Pins
       keep platform access and the kit's band, which holds track 3 alone,
       so two input pins still cannot share a column. The crossings of the
       latches are served by Metal2 (I3).
     - ``test_pad_beside_another_net_only_where_gat_b_holds`` (unsat at
       340 nm, sat at 480 nm, where the pads and poly keep Gat.b) and the
       checker's limit case ``pad_beside`` on detclkdrv_2. The jumper
       kind and the shared pin column are open (pending rows
       ``generator:long_jumper`` and ``generator:input_pins_share_column``).
   * - S4
     - The router could leave a level of a gate column out where both
       rows take one gate net, so the record splits a column that the
       drawing makes one piece, and the checker rejects the cell.
     - medium
     - Every level of such a column holds the net's poly (kind cut), the
       search holds the whole column from the start, and a candidate that
       the checker rejects moves the build to the next one.
     - ``test_shared_gate_column_is_one_piece`` (a model with the middle
       level left out is unsat, and sat without the cut kind),
       ``test_shared_gate_column_holds_every_level`` and
       ``test_rejected_candidate_moves_to_the_next``, in which a candidate
       rejected by z3, or a drawing rejected by the checker, is followed by
       the next candidate at the same width.
   * - I1
     - One Liberty file per corner holds cells from two stages.
     - medium
     - One Liberty file per configuration and corner.
     - The Liberty writer takes the cells of one configuration and writes
       its file for each corner. detffq_1 moved to
       ``signoff/updownflops.toml`` with its layout, so today one
       configuration holds both cells in ``lib/updownflops_*.lib``, and the
       run of ``signoff run signoff/updownflops.toml`` in CI lists every cell
       of those files.
   * - I2
     - At the narrowest width every candidate can fail the search, and
       the full model cannot prove that width unroutable either, so the
       build fails on every run. The first code of this fix widened after
       an unsat full model but failed the build after an undecided one.
     - high
     - A width on which every candidate fails is recorded as not proved
       unroutable and the cell widens by one site, whether the full model
       ends unsat or undecided; an undecided width is recorded as such.
       Each cell has one total rlimit and a maximum width, past which the
       build fails naming every width and candidate.
     - ``test_width_without_routing_widens``,
       ``test_undecided_width_widens`` (the full model of two widths
       undecided within a small rlimit, and the next width routes),
       ``test_undecided_width_at_the_maximum_fails``,
       ``test_maximum_width_below_the_routing_fails``,
       ``test_small_total_rlimit_fails_the_build`` and
       ``test_search_with_conflicts_moves_on``. The maximum widths are in
       ``cells/max_sites.toml`` and ``tests/cases/max_sites.toml``.
   * - I3
     - Metal2 enters only after every Metal1 attempt has failed.
     - medium
     - At each width where every search ends with conflicts, the full
       model decides the least-conflicted candidate with Metal2 on the
       nets of the crossings that placement marks, within 4 columns of
       each reserved gate column, before the cell widens. An undecided
       full model widens the cell as an unsat one does (I2). A cell with
       named stages, too large for the full model, has every candidate
       searched again with Metal2 instead. The LEF covers every Metal2 shape
       with an OBS.
     - ``test_crossing_with_one_pad_level_takes_metal2_at_its_width``,
       ``test_metal2_routes_what_metal1_and_poly_cannot`` and
       ``test_metal2_rule_one_step_past_its_limit`` (the search with Metal2,
       which a cell with named stages takes in place of the full model;
       detffq_1 routes so with 60 Metal2 nodes),
       ``test_width_without_routing_widens`` (the full model's line before
       each width that widens) and
       ``test_undecided_width_widens`` (its full-model lines). tgate_latch and
       tgate_latch_narrow route at 15 sites with Metal2 and pass the kit's
       DRC, LVS and LEF in ``signoff run signoff/cases.toml`` (Router,
       section 6).
   * - I4
     - A slice routed alone leaves the four phases open at its edges.
     - high
     - The slice is routed as a tile with phase feedthroughs.
     - Later part: mdetffq4_1 (pending row ``cell:mdetffq4_1``).
   * - I5
     - Two configurations run the central cells twice.
     - medium
     - The central cells' rows stand in one configuration, and a run table
       counts every stage of CI.
     - ``signoff/updownflops.toml`` is the one configuration, with
       block/central in its ``[routed]`` table, so no bench runs twice. The
       table of CI stages is section 7 of the Characterisation datasheet,
       from the times that ``make check`` prints for each stage.
