.. ---------------------------------------------------------------------------
.. router.rst
.. Routing model of the cell generator
.. ---------------------------------------------------------------------------

======
Router
======

1. Routing graph
================

The router connects every net of a placed cell on one graph, which a
negotiated-congestion search (``updownflops/layout/search.py``) routes and
z3 (``updownflops/layout/routemodel.py`` with the shapes of
``routeshapes.py``, driven by ``updownflops/layout/router.py``) decides.
The graph has a Metal1 node at every column and track, a GatPoly node at
every level of a gate column, a poly jumper between the same level of two
neighbouring gate columns, a poly contact (pad) at every level that
clears the Activ for one, and, where Metal2 is allowed, a Metal2 node at
every column and track with a Via1 to the Metal1 node below. The search
uses Metal1 and poly alone, except for a cell with named stages (section
3), which it routes with Metal2 once Metal1 and poly fail at a width. In any
other cell Metal2 enters a width only through the full model of section 5,
on the nets of the crossings that the placement marks.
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

A device longer than the poly width has its gate drawn as long as its
channel from its Activ to the end level of its column, and as a 130 nm stem
above that level. The pitch of the column is set by the longer of its two
gates, so the n and p gates of one column may differ in length (the delay
inverter of detffq_1 pairs 3.25 um with 0.7 um). Where such a gate ends on the
level next to a pad of its own net, the edge of the gate and the edge of the
pad face each other 125 nm apart at the kit's 340 nm track pitch, a notch
under Gat.b. The drawing fills it with poly as wide as the narrower of gate
and pad, and the independent checker explains that fill from the records.

2. Constraints
==============

Every constraint is Boolean or pseudo-Boolean and goes to z3's SAT engine
(``QF_FD``). A node that a net holds, other than one of its terminals or a
node of its chosen pin, joins at least two nodes of the net. After each sat
answer, every piece of a net (its nodes joined by the links it uses) that
holds a terminal but misses another terminal or the pin, or holds the pin
and no terminal, gets a cut at the solver's base level: some link that
leaves the piece must be used. The piece and each ring of links around it,
out to 6 rings and short of any terminal that it lacks, get a cut of their
own. On a tgate_latch candidate at 18 sites this took the full model from
256 checks and 75.8 M rlimit to 7 checks and 7.6 M. The checks repeat until
an answer needs no cut. A cut holds for every routing, so it stays in the
solver when the bounds on wiring and Metal2 change, and those bounds go in
as literals that are assumed rather than in pushed scopes. A loop that
touches no terminal meets every rule, so metal and poly that reach no
terminal are pruned from the solution before it is drawn. A net keeps to
its terminal columns and a margin; the columns just past the margin exist
in the model and are held empty by a constraint of kind ``margin``, so that
a core can name it.

A net holds a node in every column between its outer terminals, and a
jumper counts as the net's presence in the diffusion column that it
crosses, so a net may pass another net's full-height Metal1 in poly. A gate
column whose nMOS and pMOS take one gate net holds that net's poly on every
level (kind ``cut``), because the drawing makes it one piece.

Every constraint is added under one tracking literal of its kind and column.
The kinds are those of ``updownflops/kinds.py``: terminal, connect, overlap,
endcap, spacing_h, spacing_v, spacing_d, pin, min_area, poly, pad_beside,
jumper, cut, margin, metal2 and width. A pad reaches 85 nm past its level on
each side. It has no pad of any net on the neighbouring level where the
track pitch less the pad leaves less than Gat.b (kind ``poly``), and no
other net's poly there where the pitch less half the pad and half the poly
does (kind ``pad_beside``). At the kit's 340 nm pitch both hold, at 40 and
125 nm against 180 nm. A jumper of the pad's own net on the neighbouring
level leaves a notch above the pad, which the drawing fills. A jumper joins
two neighbouring gate columns, and a run across several is a chain of them
through the net's own poly node on each column between, which is drawn as
one strip.

Three rules concern Via1 and Metal2. The Metal1 of a via node is a piece of
its own where Metal2 joins the net, so the node takes a neighbour of its net
whose link makes up the minimum area (kind ``min_area``). A via landing is
wider than the link to the next track, so where that link turns along the
track it must fill the block or keep Metal1 space from the landing (kind
``spacing_v``). Metal2 runs only along a track, so runs of one net on
neighbouring tracks also keep apart, and a pin has no Metal2 in its column
or the two beside it (kinds ``metal2`` and ``pin``).

Pins are two stacked Metal1 nodes, each a post as wide as a Via1 landing or a
wide node where it also holds a contact. Every pin holds a Via1 landing on a
Metal1 routing track of the ihp-sg13g2 platform (0.48 um pitch, in the
cell's own frame), and an input pin also crosses the band of the kit's own
input pins (1.505 to 1.905 um, from the cell template). With the grid of
this kit, input pins lie on tracks 2 and 3 or 3 and 4, and other pins also
on tracks 6 and 7.

The full model can also be solved alone (``route()``), with each net kept to
a margin of 2 columns past its terminals, and 4 where an unsat core names
the margin. The kinds and the column span of an unsat core are read from
the core of the final check, with no further checks. The tests use it to
show each kind at its limit, and the build uses it at a width where every
search fails (section 5).

3. Placement candidates
=======================

At each width the placer proposes up to 8 candidates
(``updownflops/layout/candidates.py``), each placed in a CP-SAT model of exactly the
sites given. The rows are ordered independently, so a gate column can pair
an nMOS and a pMOS of different branches on one gate net. The candidates
are ranked as follows:

1. series nodes on one shared diffusion, without a contact, held as a rule
   wherever the width allows it;
2. the fewest cut gate columns, found first and then held as a rule;
3. the fewest crossing pairs. Two nets whose contacts alternate around the
   outline of the cell (the nMOS row left to right, then the pMOS row right
   to left) must cross inside it, and each such pair reserves an empty slot
   whose gate column lies within one column of the overlap of both spans;
4. the summed span of the nets and the penalties of the first placer.

Each solve has one worker, seed 1 and a limit of 2 work units (6 for the
first solve at a crossing count), and a width takes at most 16 candidate
solves. A candidate is cut from the model once found, together with its
mirror image, and is followed by up to two variants with one more empty slot
beside a reserved one. The notes of the placement record name the
candidate, its crossings and the gate columns it reserves.

A cell of more than about 24 devices is too large for these solves, which
end UNKNOWN at every width for msff_reset (28 devices) and detffq_1 (30).
Such a cell names its stages in its schematic, one comment line a stage
(``*.STAGE name device ...``), and every device must be in exactly one
(``updownflops/layout/stages.py``). Each stage is placed on its own as
above, with the nets it shares with other stages as pins, from its
narrowest width up to 12 sites wider. Every candidate that the search
routes at the first width where one does is kept, or else the one whose
search ended with the fewest conflicts.

The stages are then joined side by side in every choice of kept candidate,
order and mirror image, up to 6 stages and 200,000 joins. Neighbouring
stages share their edge diffusion where both rows hold one net there, and
are otherwise kept apart by an empty slot. A join costs the summed span of
the nets that run between stages plus 20 columns for each terminal of a
cell port that lies inside one of those spans, because a pin keeps Metal2
off its column and the one on each side, so a crossing must pass it in
Metal1 or poly. Joins are ranked by that cost, then by slots, stage names,
mirrors and candidates, so the order of the ``*.STAGE`` lines does not
matter. The best 24 joins that the placer's model accepts with every device
fixed, which also gives their column demand, are the candidates of the
cell, and each width takes the first 8 that fit. The placement record names
the join and, for each stage, its slots, its mirror image and the candidate
it came from.

4. Search and decision
======================

The search routes each signal net as a Steiner tree grown by Dijkstra from
its terminals, then adds its pin: two stacked Metal1 nodes on the net's pin
tracks, the cheapest pair to reach. A net's tree is then trimmed of every
pad, jumper and node that its terminals and pin do not need. Every node has
a present cost, which grows with the other nets on it and beside it, and a
history cost, which grows each round that the node ends in conflict. The
conflicts are judged with the router's own spacing table. A contact or pad
node is taken wide, or tall where it faces another net sideways and nothing
of another net lies above or below it. The pitch of each column gap is the
least that clears the shapes across it, and the sum of the pitches must fit
the width. The limits of the search are given below.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - rounds
     - 40
   * - present cost, first round and growth a round
     - 0.5, 2.0
   * - history cost a round in conflict
     - 1.0
   * - cost of another net beside a node, a pad or a pin, first round
     - 0.3, rising by 0.05 each round that overruns the width
   * - Metal1 node, poly node, jumper, pad
     - 1.0, 1.2, 1.5, 2.0

For a cell with named stages, every candidate of a width that Metal1 and
poly fail is searched again with Metal2 on the nets of its crossing pairs,
anywhere in the cell. Metal2 nodes lie on every other track (1, 3, 5 and 7),
so that no two runs are neighbours, and cost 3.0 a node and 4.0 a via. A
Metal2 node charges the present cost for another net's Metal2 on it or on
any of the eight places around it, and a fixed 10.0 for each pin within one
column, since no later round can part those. A via landing charges for other nets' Metal1 above,
below and beside it. Once a net is routed, each of its Metal2 runs is grown
to three columns and each via landing is given a Metal1 neighbour of its net
for the minimum area, on nodes that nothing else holds. The conflicts then
also cover the rules of section 2 on Metal2: runs shorter than three
columns, Metal2 of another net beside, of the same net on the next track,
Metal2 within a column of a pin, and a via on a pin node or without a Metal1
neighbour. z3 decides a routing found with Metal2 as any other, with every
Metal2 node and via as an assumption.

A search that ends with conflicts proves nothing and moves the build to the
next candidate. A topology without conflicts goes to z3 in a context of its
own, with each net kept to the fewest columns past its terminals that hold
the topology. Every node, pad, jumper and pin of the search is an
assumption and everything else is off (answer *fixed*). If that is unsat,
only the found nodes are forced on and the rest is free (answer *forced*).
The wiring is then shortened in up to 8 checks of 4,000,000 rlimit each, on
the nodes of the answer alone. A candidate that z3 rejects, or whose drawing
the independent checker rejects, moves the build to the next one.

5. Widths and limits
====================

Widths are tried from the narrowest that the rows allow, with every pitch
tight. Where every candidate of a width fails, the full model decides the
candidate whose search ended with the fewest conflicts, at a margin of 2
columns, with Metal2 allowed for the nets of the crossing pairs that the
placement marks, within 4 columns of each pair's reserved gate column (or
anywhere, for a pair without one). Its checks share 100,000,000 rlimit. If
it is sat, the count of Metal2 nodes is lowered one check of 4,000,000
rlimit at a time, until a check is unsat (the fewest, proved) or undecided
(recorded as fewer not ruled out), and the wiring is then shortened as in
section 4. If it is unsat, the width is recorded as not proved unroutable,
with the kinds of the core, and the cell widens by one site. If it is
undecided, the width is recorded as undecided and the cell widens in the
same way, because an undecided answer proves nothing either way. The last
line of each width counts the full model's unsat answers, those whose core
leaves the margin out, and its undecided ones. No undecided answer passes
anything: the wider width must still route, and the independent checker
judges the drawn cell. A cell with named stages skips the full model, which
was undecided within 100,000,000 rlimit at every width of detffq_1 and
msff_reset tried (21 to 24 slots), and widens once every candidate has
failed with Metal2 as well. Only two limits fail the build. Each cell has one
total rlimit for every z3 check (400,000,000) and a maximum width, given in
``cells/max_sites.toml`` and ``tests/cases/max_sites.toml`` as the width of
the kit's cells of the same function and a half, where the kit has one.
Past that width, or once the total is spent, the build fails and names
every width and candidate that it tried. The attempt lines of the routing record
name each candidate, its rating (search rounds, conflicts) and its result.

6. Results
==========

The cells and cases below were built by ``make check`` in ``.ci/run`` on a
clean clone of commit 4e447cb, one build after another on one core of an
8-core machine. The commit after it changed the wording of one attempt
line, tests and documents, and no routing. Every one passes the kit's DRC,
LVS and LEF in ``signoff run signoff/cases.toml --only drc,lvs,lef``
(detclkdrv_2 in ``signoff/updownflops.toml``). The rlimit is the sum over
the z3 checks of the cell, against its total of 400,000,000, and the
seconds are the build's processor time.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Kit peer (sites)
     - Candidates
     - Routed by
     - Metal2 nodes
     - rlimit
     - Seconds
   * - detclkdrv_2 (library)
     - 9
     - four inverters (14)
     - 1
     - search, 4 rounds
     - 0
     - 1,325,210
     - 3.9
   * - det_slice
     - 14
     - none
     - 24
     - search, 20 rounds
     - 0
     - 39,455,615
     - 62.8
   * - tgate_latch
     - 15
     - sg13g2_dlhq_1 (17)
     - 36
     - full model
     - 18
     - 158,009,420
     - 153.6
   * - tgate_latch_narrow
     - 15
     - sg13g2_dlhq_1 (17)
     - 36
     - full model
     - 16
     - 149,198,511
     - 150.3
   * - tgate_mux
     - 7
     - sg13g2_mux2_1 (10)
     - 12
     - search, 17 rounds
     - 0
     - 18,515,635
     - 15.1
   * - tgate_mux_narrow
     - 6
     - sg13g2_mux2_1 (10)
     - 3
     - search, 4 rounds
     - 0
     - 12,450,036
     - 7.9
   * - inverter_quad
     - 8
     - four sg13g2_inv_1 (12)
     - 9
     - search, 1 round
     - 0
     - 2,018,436
     - 8.9
   * - tgate_pair
     - 6
     - none
     - 5
     - search, 2 rounds
     - 0
     - 2,397,827
     - 6.9
   * - clocked_inverter
     - 5
     - sg13g2_einvn_2 (9)
     - 2
     - search, 4 rounds
     - 0
     - 1,039,579
     - 3.5
   * - nand2
     - 4
     - sg13g2_nand2_1 (4)
     - 1
     - search, 1 round
     - 0
     - 349,184
     - 1.0
   * - inverter
     - 3
     - sg13g2_inv_1 (3)
     - 1
     - search, 1 round
     - 0
     - 133,821
     - 0.5
   * - inverter_ng16
     - 19
     - sg13g2_inv_16 (19)
     - 1
     - search, 1 round
     - 0
     - 3,078,690
     - 32.2

Candidates count every candidate of every width tried. A cell routed by the
search was decided by z3 with every found node fixed, and the rounds are
those of the search that found it. det_slice routed with the sixth
candidate at 14 sites, a variant with two empty slots at the crossing of X
and DN, as before the Boolean model. At 11, 12 and 13 sites every search
ended with conflicts, and the full model with Metal2 on DN, X and XB was
unsat with the margin in its core (10 to 16 M rlimit each).

tgate_latch and tgate_latch_narrow route at 15 sites with Metal2 on their
crossings, where the search alone routed tgate_latch at 24 sites before.
Their gate columns beside 720 and 1080 nm devices hold one pad level, and
every search from 11 to 15 sites ends with conflicts. The full model was
unsat at 11 to 14 sites (2 to 56 M rlimit each), with the margin in its core
but at 11 sites for tgate_latch, and sat at 15 sites in 66 and 67 M rlimit.
Fewer Metal2 nodes were not ruled out there, since each check that lowers
the count is undecided within 4,000,000 rlimit. Every Metal2 shape is
covered by an OBS of the LEF.

An undecided full model now widens the cell as an unsat one does. The
builds below show what that changes. Each was run alone with
``python -m updownflops.build``, one process a case on an 8-core machine,
on the tree of commit 0747f13 (mux2) and 3a8e223 (the others, whose code
is the same). The seconds are processor time for the build that routed and
wall time for the builds that failed.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Kit peer (sites)
     - Full model at each width tried
     - rlimit
     - Seconds
   * - mux2
     - 14 sites, 21 Metal2 nodes
     - sg13g2_mux2_1 (10)
     - no placement fits at 8 and 9; unsat at 10 to 13 (8.3 to 11.3 M
       each); sat at 14 (22.4 M)
     - 61,280,677
     - 89.3
   * - xor2, at most 12 sites
     - no route
     - sg13g2_xor2_1 (8)
     - no placement fits at 7 to 9; unsat at 10, 11 and 12 (57.9, 44.8
       and 39.8 M)
     - 142,512,482
     - 70
   * - xor2, at most 16 sites
     - no route
     - sg13g2_xor2_1 (8)
     - as above to 12; undecided at 13 and 14 (100 M each) and at 15 (the
       57.5 M left); the total is spent at 16
     - 400,000,000
     - 171
   * - msff_reset
     - no route
     - sg13g2_dfrbp_1 (29)
     - placer UNKNOWN at 16 to 26 and 28; unsat at 27 (40.8 M); undecided
       at 29, 30 and 31 (100 M each) and at 32 (the 59.2 M left); the total
       is spent at 33
     - 400,000,000
     - 474

mux2 is a 12-device 2:1 mux with its own select inverter and buffered
inputs, every pMOS 1.12 um and every nMOS 740 nm, the drive-1 sizes of the
kit's cells. It has no undecided width, since every full model up to its
routed width is unsat, and it passes the kit's DRC, LVS and LEF in
``signoff/cases.toml``. Every gate column of its devices holds poly on
tracks 3 and 4 and a pad on track 3 alone, so its crossings take Metal2,
as those of tgate_latch do.

xor2 and msff_reset still do not route, each with its row in
``signoff/pending``. Before this change both builds failed at their first
undecided width (13 and 29 sites); they now widen there and fail once the
cell's total rlimit is spent. xor2 has five or six crossing pairs, and no
placement with a free gate column at each of them fits below 10 sites.
For msff_reset (28 devices) the placer's first solves end UNKNOWN within
their limit at most widths, so only one candidate reaches the full model
at each width that places.

The long-channel cases and the cells with named stages below were built on
the tree of this revision with ``python -m updownflops.build``, one process
a cell on an 8-core machine (detffq_1 also by ``make cells``, after
detclkdrv_2, with byte-equal records, GDS and LEF). The seconds are
processor time for a build that routed and wall time for one that failed.
delay_stage, keeper_leg and detffq_1 pass the kit's DRC, LVS and LEF;
detffq_1 also passes abutment, pex and original in
``signoff/updownflops.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (sites)
     - Kit peer (sites)
     - Routed by
     - Metal2 nodes
     - rlimit
     - Seconds
   * - delay_stage
     - 9
     - none
     - search, 1st candidate
     - 0
     - 352,513
     - 0.8
   * - keeper_leg
     - 12
     - none
     - search, 1st candidate
     - 0
     - 1,253,240
     - 4.1
   * - detffq_1 (library)
     - 40
     - sg13g2_dfrbpq_1 (27)
     - search with Metal2, 2nd join at 40 sites, z3 forced
     - 57
     - 30,350,878
     - 289

delay_stage pairs an nMOS of L = 2.5 um with a pMOS of 0.5 um on one gate
column, and keeper_leg an nMOS of 2 um with a pMOS of 1 um. Both need the
fill between a long gate and its pad of section 1. Without it delay_stage
routed one site wider, after the checker had rejected two candidates with
GatPoly notches of 125 nm.

detffq_1 is placed in four stages: driver (10 devices, 7 slots, 6 kept
candidates), branches with the input inverter (10 devices, 6 slots, one
candidate whose search alone ended with 1 conflict), keeper (8 devices, 6
slots, 8 candidates) and output (2 devices, 1 slot). Its 24 joins start at
35 sites. Every candidate from 35 to 39 sites failed in Metal1 and poly
and again with Metal2. Without stages every first solve of the placer ended
UNKNOWN from 25 to 41 sites. With one candidate a stage and the span alone
as the cost, the best join crossed the four clock phases over the CLK pin,
and its searches ended with 14 to 25 conflicts in Metal1 and poly at every
width up to 41 sites.

msff_reset, given four stages (clock, master, slave and output, one kept
candidate each), still does not route. Its 24 joins start at 27 sites, and
from 27 sites to its maximum of 44 every search of the 8 candidates of a
width ended with conflicts, in Metal1 and poly and again with Metal2 (288
searches, fewest 9 conflicts), so no width reached z3. The build took about
12 minutes of wall time on a loaded machine. Its master and slave stages
each kept a single candidate, which leaves the joins little choice.
