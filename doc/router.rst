.. ---------------------------------------------------------------------------
.. router.rst
.. Routing model of the cell generator
.. ---------------------------------------------------------------------------

======
Router
======

1. Routing graph
================

The router of ``updownflops/router.py`` connects every net of a placed cell
on a graph solved by z3. The graph has a Metal1 node at every column and
track, a GatPoly node at every level of a gate column, a poly jumper between
the same level of two neighbouring gate columns, a poly contact (pad) at
every level that clears the Activ for one, and, in the last round only, a
Metal2 node at every column and track with a Via1 to the Metal1 node below.
A gate column whose nMOS and pMOS take different nets is cut between two of
its levels. Metal1 nodes of one net on neighbouring places are always joined,
as the drawing joins them; poly nodes are joined along a column and by a
jumper only where the router sets one.

The levels of a gate column are the tracks at which a jumper keeps Gat.d from
the Activ of the slots on both sides of the column, and the pad levels are
those at which the pad keeps Gat.d and its contact Cnt.e. The n gate ends on
the lowest level of its column and the p gate on the highest. The table below
gives the levels for the device widths of the test cases.

.. list-table::
   :header-rows: 1

   * - nMOS and pMOS width (nm)
     - Poly levels (track)
     - Pad levels (track)
   * - 720 and 1080
     - 3, 4
     - 3
   * - 640 and 960
     - 2 to 4
     - 3, 4
   * - 520 and 780
     - 2 to 5
     - 2 to 4

2. Constraints
==============

Each signal net is one integer flow, in z3's default solver, from its first
terminal to every other terminal and to both nodes of its pin. Every node
that the net holds carries some of that flow. A loop of flow that touches no
terminal still meets these constraints, so metal and poly that reach no
terminal are pruned from the solution before it is drawn. A net keeps to its
terminal columns and a margin; the columns just past the margin exist in the
model and are held empty by a constraint of kind ``margin``, so that a core
can name it.

Every constraint is added under one tracking literal of its kind and column.
The kinds are those of ``updownflops/kinds.py``: terminal, connect, overlap,
endcap, spacing_h, spacing_v, spacing_d, pin, min_area, poly, jumper, cut,
margin, metal2 and width. The poly kinds keep Gat.b around a pad, which
reaches 85 nm past a level on each side. A pad has no pad of any net on the
neighbouring level, and no other net's poly there (kind ``cut``). A jumper of
the pad's own net on the neighbouring level leaves a notch above the pad,
which the drawing fills.

Pins are two stacked Metal1 nodes, each a post as wide as a Via1 landing or a
wide node where it also holds a contact. Every pin holds a Via1 landing on a
Metal1 routing track of the ihp-sg13g2 platform (0.48 um pitch, in the
cell's own frame), and an input pin also crosses the band of the kit's own
input pins (1.505 to 1.905 um, from the cell template). With the grid of
this kit, input pins lie on tracks 2 and 3 or 3 and 4, and other pins also
on tracks 6 and 7.

3. Search
=========

A cell is built in rounds of placement and routing attempts. The first round
places without cut gate columns and routes in Metal1 and poly, the second
allows cut gate columns and the third allows Metal2, so Metal2 enters only
when every attempt in Metal1 and poly is unsat. Within a round an unsat core
adds an empty slot in its column span, at most twice, and then one site;
each round has six attempts. An undecided check fails the build.

Within an attempt the margin is 2 columns, and 4 where the core names the
margin. The core's span is narrowed by bisection on each side, keeping the
constraints of no column, for as long as the rest stays unsat. After the
first answer that is sat, the Metal2 nodes are minimised first, then the
wiring length, and an undecided check ends that search with the last routing
proved sat. The limits of the search are given below.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - rlimit of the deciding check
     - 40,000,000
   * - rlimit of each check that shortens the wiring
     - 4,000,000
   * - rlimit of each check that narrows a core
     - 4,000,000
   * - checks that shorten the wiring
     - 8
   * - checks that may prove the fewest Metal2 nodes
     - 32
   * - attempts a round, empty slots a round
     - 6, 2

The plan widens the margin to the whole cell before the cell is widened. The
router stops at 4 columns, because in a trial build of det_slice the
deciding check at the whole cell was undecided within 40,000,000 after
23 s, where the attempts at 2 and 4 columns had ended unsat in 17 and 21 s
(z3's core minimisation still on). That minimisation is not used: in a
trial on the least width of detclkdrv_2 one core took 21 s to minimise,
against 0.9 s for the check itself. This departure is on the pending list.

4. Results
==========

The cases of ``tests/cases`` written for this router are listed below against
the kit's cell of the same function. The figures come from builds with
``python -m updownflops.build``, one process a case and three side by side on
an 8-core machine, at the commit that adds this page, and for msff_reset
at the review commit after it. Seconds are the build's processor time on one
core (for msff_reset the wall time of its build), and the rlimit is the largest count of a
decided check against the deciding check's limit.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices
     - Width (sites)
     - Kit peer (sites)
     - Result
   * - tgate_mux
     - 4
     - none
     - sg13g2_mux2_1 (10)
     - undecided in the Metal2 round, 133 s
   * - xor2
     - 10
     - none
     - sg13g2_xor2_1 (8)
     - undecided in the fourth Metal1 attempt, 131 s
   * - tgate_latch
     - 12
     - none
     - sg13g2_dlhq_1 (17)
     - undecided in the Metal2 round, 476 s
   * - det_slice
     - 16
     - none
     - none
     - undecided in the fourth Metal1 attempt, 229 s
   * - msff_reset
     - 28
     - none
     - undecided in the fourth attempt with cut columns, about 1290 s

None of them routes, and each has its row in ``signoff/pending``. In a trial
at rlimit 200,000,000 every attempt of tgate_mux in all three rounds ended
unsat, in about 8 minutes, and xor2 reached a Metal2 attempt that was still
undecided after 119 s. The cores
of their attempts span most of the cell, so the empty slots that they ask for
move the conflict rather than relieve it. tgate_mux and tgate_latch are
drawn at 720 and 1080 nm, where a cut gate column can take no pad. xor2 and
the slice are placed with two nets crossing over the full-height Metal1 of a
third, and the placer has no measure of such crossings.

The cells that do route are drawn in Metal1 and poly with no Metal2 and pass
the kit's DRC and LVS in ``signoff run signoff/cases.toml --only drc,lvs,lef``.
Their figures are given below, from builds of the cases four side by side,
and for detclkdrv_2 from ``make``, at the same commit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Width (sites)
     - Margin
     - rlimit used
     - Seconds
   * - detclkdrv_2 (library)
     - 8
     - 9
     - 2
     - 3,176,381
     - 22.0
   * - inverter_quad
     - 8
     - 9
     - 4
     - 5,916,479
     - 37.9
   * - tgate_pair
     - 4
     - 6
     - 2
     - 1,612,531
     - 4.0
   * - clocked_inverter
     - 4
     - 5
     - 2
     - 1,400,179
     - 3.8
   * - nand2
     - 4
     - 4
     - 2
     - 327,667
     - 1.8
   * - inverter
     - 2
     - 3
     - 2
     - 90,907
     - 0.5

detclkdrv_2 was 11 sites wide with the trunk router that this one replaces.
