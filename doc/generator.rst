Cell generator
==============

Each cell is placed and routed by two exact CP-SAT models (OR-Tools) that are linked by cuts. The
placement model (``rhcells/place.py``) chooses where every transistor goes. The routing model
(``rhcells/route.py``) wires one placement with Cont, Metal1, Via1, Metal2 and the poly band. The
width search in ``rhcells/search.py`` passes placements from the first to the second and cuts the
ones that cannot be routed. Neither model knows any particular cell. Both take the kit's rule values
from ``rhcells/rules.py``, and the grid steps derived from them are in ``rhcells/grid.py``.
``rhcells/draw.py`` then draws the solution with klayout.db, and ``rhcells/lef.py`` writes the LEF from
the drawn shapes.

We started with one joint model. It solved the two inverters, but it did not reach ten devices, and
most of its size was the routing grid repeated for every net over the whole cell.

The recipe
----------

.. code-block:: toml

   cell = "rh_inv_rsr_1"
   inputs = ["A"]
   outputs = ["Y"]
   widest_finger = 1.12
   max_sites = 8
   sites = 5

   [[pair]]
   devices = ["XMN1", "XMN2"]
   d = 0.43

   [function]
   Y = "!A"

A ``[[pair]]`` fixes the gate-to-gate distance D of a stacked pair, which must then share its middle
diffusion. Both inverters use D = 0.43 um, the least that fits a contact between the gates
(Cnt.f on both sides of a 0.16 um Cont asks 0.38, and the 0.08 um grid rounds it up), so that the
stacked and RSR inverters differ only by the mid tie. A three-state output adds a ``[three_state]``
table (``Z = "!EN"``). ``sites`` is the cell's width, taken from the exploration below, and
``max_sites`` is the widest that the exploration tries. A recipe without ``sites`` is searched from the
least width, so a new cell can start without one. A cell without devices (fill) gives only ``sites``.
A width that is not a whole number of at least one site, or that is wider than ``max_sites``, stops
the build with an error that names the recipe.

Before anything is solved, every device is checked against the template. A device whose length is
not 0.13 um, that is too narrow for one diffusion contact (under 0.30 um) or too wide for its region
stops the build with one error that names it.

Grids
-----

All lengths are integer nm. A column is an 80 nm step in x: diffusion contacts and vertical Metal1 sit
on columns, and a gate sits half a column off, at x = 40 + 80g. The contacts of a device are then at
columns g - 3 and g + 4, 280 nm from the gate, so the contacted gate pitch is 7 columns and the
uncontacted one 4. Metal1 nodes lie where a column crosses a Metal1 track (y = 0.42k, k = 2 to 10).
Metal2 nodes lie on the Metal2 tracks (every sixth column, from column 3) at the same y. The poly band
in the gap between the wells is indexed in 40 nm steps, so a gate centre and a contact centre are both
band positions.

Placement model
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - part
     - variables
     - constraints and the rules they come from
   * - rows
     - a gate column and a flip per device; for each ordered pair in a row, whether the second follows
       the first, whether they share a diffusion, and whether that shared diffusion is left without a
       contact (a plain share)
     - a Hamiltonian path through each row (AddCircuit); shared nets must agree; a shared diffusion
       may be left uncontacted only when its net has no other terminal, and a recipe pair's then is; pitch 4 (Gat.b) or 7 (Cnt.f), or the
       recipe's D; 14 columns between unshared neighbours (Act.b); contacts at least 4 columns from a
       cell side (Act.b across the abutment)
   * - poly band
     - occupancy by net at every band position
     - every gate enters the band at its own column; other nets' poly at least 8 steps away (Gat.b); a
       net's poly within 7 steps is one strap (no notch); every gate reaches, along its strap, a spot
       with 3 steps of poly on either side for a gate contact (Cnt.d)
   * - column capacity
     - for each signal net and column, whether the net has terminals on both sides and whether it
       needs a Metal1 node there
     - the nets that need a node at a column, plus the extra rows of the contact strips there, fit in
       the 9 Metal1 tracks and, between the first and last Metal2 track, the 5 Metal2 lanes; a strip
       within 4 columns (M1.b) takes its rows from every other net; a net carried across a column by
       its poly strap needs no node there
   * - chains (a restriction)
     - none of their own
     - two devices of equal width joined by an internal series node (no other diffusion terminal, no
       gate, no pin) share that diffusion, with or without a contact
   * - equal devices
     - none of their own
     - of two devices with the same type, size and nets that are in no recipe pair or chain, the first
       by name lies to the left

The capacity constraint is a necessary condition for any routing, because every net that crosses a
column must do so on Metal1, on horizontal Metal2 or on its strap. Horizontal Metal2 of two nets keeps
two rows apart where it meets a track, so 5 of the 9 rows can carry it past one column. The constraint
removes no routable placement. The objective is the summed horizontal span of the signal nets' terminals, then the band
length. The band found here only shows that one exists; the router draws its own.

Before the models are built the devices are sorted by type, gate net, diffusion nets, width and name,
so the line order of the schematic does not change them. tc_nand3 and tc_nand3_reordered, the same
gate with its devices renamed and listed in another order, give placement models that differ only in
their names (``tests/test_placement_steps.py``), and their explorations charged the same units and
routed the same width.

The placement model takes a constructive placement as its hint (``rhcells/hint.py``). The devices are
split into stages, the groups joined through diffusion nets other than the supplies, and the stages
are taken in order of their depth from the cell's inputs. In each row a stage's devices follow Euler
trails of its diffusion graph (Hierholzer's algorithm, with the nets of odd degree joined to one extra
node), so that neighbours share a net, and a trail is turned round where that lets it share a supply
with the one before. The two rows are then packed from the left at their least pitches, and the next
N and P devices on one gate net take the same column where that breaks no share. The hint need not
meet the band and capacity constraints, and CP-SAT repairs it where it breaks one.

Routing model
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - part
     - variables
     - constraints and the rules they come from
   * - Metal1
     - node use by net, horizontal and vertical edges by net, edges from the rails
     - one net per node; nodes of other nets at least 5 columns apart in a row and vertical wires of
       other nets at least 5 columns apart (M1.b with 0.16 um wires); a net's nodes 3 or 4 columns apart
       in a row are joined (no notch); no wire closer than 3 columns to a cell side
   * - diffusion contacts
     - one strip per contacted diffusion, placed by the placement
     - a strip covers the contact rows of its device (Cnt.c) with 50 nm end caps (M1.c1), and keeps
       same-net vertical wires 3 to 4 columns away (M1.b notch). A strip with one Cont meets M1.d only
       with a wire to the next track, a run of 4 columns along its own or, for a supply strip on the row
       next to its rail, the rail, and that choice is a variable
   * - poly band and gate contacts
     - band occupancy by net, gate contacts by column and net
     - as in the placement model; a gate contact takes 3 steps of poly on either side (Cnt.d) and a
       Metal1 bar across tracks 2.10 and 2.52; gate contacts 5 columns apart (Cnt.b)
   * - Via1 and Metal2
     - Metal2 node use by net on the track and row crossings, vertical edges along the tracks and
       horizontal edges between neighbouring tracks, Via1 by track, row and net
     - a Via1 pad meets M1.d as part of its Metal1 polygon, by a run of 7 nodes of its net along its
       row or by a vertical wire of its net at its node (a contact strip of two Conts is one); other
       nets keep 6 columns from the pad on its row (M1.b against the pad's 0.145 um half width), and
       same-net vertical wires and single-Cont strips keep out of the 3 to 5 columns where the pad would
       leave a notch; Metal2 is 0.20 wide (M2.a, M2.c) and every node is drawn 155 nm either way along
       its track, which covers M2.c1 on every track and makes a two-node piece meet M2.d; pieces span
       two nodes at least; other nets on a track keep two rows apart, because their capped ends are
       then 0.53 um apart against M2.b, while one row leaves 0.11 um; other nets on neighbouring tracks
       of one row are 0.28 um apart; every Metal2 edge is 0.14 um from the cell side, more than half of
       M2.b
   * - pins
     - access points by track, row and net
     - each signal pin has two or more, each on 5 Metal1 nodes of its net centred on a Metal2 track,
       with no Metal2 of another net on that track within one row, because the block's Via1 lands a
       Metal2 pad there (doc/blocks.rst), and no same-net single-Cont strip 3 to 5 columns along its
       row
   * - connectivity
     - an integer flow per net and edge direction
     - flow from one anchor of each net (its rail, its first gate, or its first diffusion terminal)
       reaches every terminal and every pin access point

The objective is lexicographic by weights: Metal2 edges first (weight 100,000), then Via1 and gate
contacts (100), then Metal1 edges and poly band steps (1). Metal1 or poly that reaches no terminal is
left out of the drawing, and the status counts it.

On a placement, each net exists only in its window: the columns of its terminals and one site (6
columns) either side, widened for a pin until it holds two access points. The whole-cell routing model
of a width has every net everywhere and leaves the placement free. It is built once for a width, and
each placement is fixed on it by assumptions, so it costs a solve and not a build.

The search
----------

The build solves at the recipe's width only. The exploration, and a build of a recipe that gives no
width, try widths from a lower bound (the longer diffusion row at the plain pitch) up to the recipe's
``max_sites``. The steps at each width are the same in both:

#. One worker looks for the placement of shortest span, starting from the constructive hint described
   above. INFEASIBLE ends the width. A width whose placement model finds nothing within its count is
   undecided, and the search goes on.
#. The placement is routed on the whole-cell model, which is built once for the width and takes each
   placement by assumptions. One worker looks for a first routing, which proves the placement
   unroutable if there is none, and two workers improve a routing found from it as a hint. A placement
   that routes is routed again on its window model, which holds each net only within its terminals'
   span and a site on either side, because there the improvement reaches a bound, and the better of
   the two routings is kept.
#. A placement that does not route is cut exactly (its gate columns, flips, shares and breaks, at this
   width). A second cut, which holds only while an assumed literal does, makes the next placements
   differ from it in the order, flips or shares of a row (topologies first). Moving a spare site into
   a crowded column can make a placement routable, so nothing wider is cut.
#. The literal is held until half of the width's placements or half of its units are spent, or until
   no new topology is left, and then dropped, so that the column variants of the tried topologies come
   back. A width is proved infeasible only without it.
#. When the literal is dropped, the flips and shares of each placement proved unroutable are tried
   once more on the whole-cell model with the columns and band left free. If that is infeasible too,
   no column assignment of them can route, and the cut takes all of them. After the drop every new
   unroutable set of flips and shares gets the same proof at once. The first of these proofs that
   ends undecided stops them for the width, because the others are of the same size, and the units
   go to further placements.
#. A placement whose routing is undecided is cut in the same two ways, and the status then records
   that the width is not proved least.
#. When a routing needs Metal2, two more placements of the width are routed in their windows without
   Metal2, and a routing without it replaces the first.

Every build and every solve is charged to the count of its width. A solve is charged its deterministic
time and a build 5e-5 units for each constraint, which is about its Python time on the development
machine. CP-SAT's deterministic time leaves out loading and presolving a model, so one unit of a
routing solve is 5 to 13 CPU s there (one routing solve of tc_nand3 took 2 to 5 CPU s against 0.2 to
0.7 units). Each width has a count of its own, 20 units and 10 more for each device, so what happens
at one width never depends on what the narrower widths cost. A width may try one placement for every
two units of its count, the cost that the plan set for a placement proved unroutable, and the
topology literal is held for the first half of them, or for the first half of its units if those run
out sooner. The counts are constants of ``rhcells/search.py``, the same on every machine.

.. list-table::
   :header-rows: 1

   * - count
     - value
   * - placement
     - 5
   * - first routing of one placement
     - 10
   * - improvement of a routing
     - 1
   * - routing of flips and shares for every column
     - 3
   * - placements for one width
     - one for every 2 units (30 for rh_inv_rsr_1, 60 for rh_tinv_rsr_1)
   * - placements that differ in topology first
     - half of those, within half of the units
   * - placements looked at for a routing without Metal2
     - 2
   * - each width
     - 20 + 10 per device (60 for rh_inv_rsr_1, 120 for rh_tinv_rsr_1)

CP-SAT runs with seed 1 and two workers in its deterministic interleaved mode, so a rebuild gives the
same GDS and LEF on every machine. Presolve probing and symmetry detection are switched off because on
the inverters they took about half of the wall time.

``build/gds/CELL.status`` records the status, width, how the width was found (``searched``), whether
it is proved least, the restrictions in force (``chains`` where the cell has a series node), objective, bound and gap, the builds, solves
and placements and the units charged, and one table for every width and every placement tried with
the model sizes (variables and constraints), status, objective and time of each model. Each width's
table also holds its own builds, solves, placements, units charged and count. A build at the recipe's
width says that narrower widths were not searched in it, and one whose width did not route says that
the recipe is out of date. A cell whose widths are all infeasible, or whose counts run out with no
routing, gets that status and no views, and the build goes on with the other cells and lists it at
the end. A missing or unreadable status file fails the build. There is no fallback to a non-exact
method.

Recipe widths and the exploration
---------------------------------

``make explore`` builds every cell under build/explore with the recipe's width ignored, so that each
is searched from its least width up, and writes cells/widths.toml. For each cell the table gives the
least width routed, whether every narrower width was proved infeasible, the statuses of the narrower
widths, the restrictions needed, and two SHA-256 digests: one of the decisions in the width's record
and its placements in the status, and one of the GDS. The recipes take their ``sites`` from it. Because
each width runs on its own count with fixed seeds and workers, the build at the recipe's width repeats
exactly what the exploration did there.

The record's digest holds every status, objective, bound, model size, result and the numbers of
builds, solves and placements, but not the solver times (``charged`` and the ``*_time`` keys). CP-SAT's
reported deterministic time is not reproducible to its last digits: a two-worker interleaved solve that
ends by a proof also counts the other worker's unfinished task. CI's run at commit ac22f65 failed on
this. Three builds of rh_inv_stack_1 then charged 3.103, 3.102 and 3.099 units, and six runs of its
placement solve read 0.03932 five times and 0.03893 once, with the same placement and GDS every time.
A time can change a decision only when a solve's limit is cut to what is left of the width's count. In
the exploration run, every routed width ended with more than 50 units left, and the largest single
limit is 10. ``make widths`` (part of ``make check``) checks that for every library cell:
the recipe's width must be the one in the table, the build must have solved at it, and both digests
must match. After any change to the models, the counts or a cell, ``make explore`` is run again and
the table and recipes are committed with the change.

The build runs as many cells at once as there are cores, each with its own two CP-SAT workers and the
largest cells first. CP-SAT's deterministic interleaved search does not depend on the load, so the
views are the same whether the cells are built one at a time or several at once.

Placement steps
---------------

The plan's steps past ten devices were taken in its order and measured on the test cases before the
next. Every step changes the models of every cell alike. The measurements below are single runs of
``python -m rhcells.build --explore`` under ``taskset`` on two cores each, and the CPU is the build's
process time. Most were made while every solve was also charged 5e-5 units for each constraint of its
model, to count loading and presolve, which the last row drops.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - step
     - state
     - what was measured
   * - window model reused by assumptions on the whole-cell model
     - dropped
     - On tc_nand3 at 6 sites a one-worker routing solve by assumptions on the whole-cell model (75,915
       constraints) took 4.0 CPU s, against 0.6 s to build the window model (35,912 constraints) and
       2.2 s to solve it. Both proved the placement unroutable.
   * - spans shortened after a placement routes
     - dropped
     - Placements found without the span objective, from an earlier hint that packed each row on its
       own, were unroutable eight times out of eight on tc_nand3 at 7 sites, where the shortest-span
       placement routes at the first attempt.
   * - whole-cell routing for every placement
     - kept
     - The windows gave no proof, so an unroutable placement paid for a window build, two window solves
       and the whole-cell proof. On tc_nand3, routing every placement on the whole-cell model charged
       5.4 units a placement against 10.5 with the windows first, and reached the same 7 sites (36
       placements in 232 CPU s against 19 in 201 s). Against the plan's 2 units, a placement proved
       unroutable costs 4 to 6 units on the 6-device gates. The whole-cell improvement seldom reaches a
       bound, so a placement that routes is routed again in its windows.
   * - free-column proof only where it can pay
     - kept
     - It runs once for each unroutable set of flips and shares when the topology literal is dropped,
       and at once for each new one after that. Without it tc_inv tried 20 placements at 3 sites and
       ended undecided. With it, 3 sites is proved infeasible after 8. In the explorations of tc_nand3
       and tc_aoi21 on 812030b, every such proof at 5 sites was infeasible (12 and 8), and every one at
       the wider widths that did not route ended undecided at its 3 units (20 and 34). The proofs
       charged 74 of tc_nand3's 116 units and 107 of tc_aoi21's 196. Since commit be44cc1 the first
       undecided proof stops them for the width. tc_nand3 then tried 55 placements in 69 units and 463
       CPU s, against 38 in 116 units and 721 s, and still routed at 7 sites with 5 proved infeasible.
       tc_aoi21 routed at 7 sites instead of 8, with 82 placements in 114 units and 817 CPU s against
       54 in 196 units and 1,243 s.
   * - placements from the unit count
     - kept
     - A width may try one placement for every two units. With the load charge, the 6-device gates'
       counts, not the bound, ended every undecided width (5 to 11 placements). Without it
       rh_tinv_rsr_1 tried 21 placements at 9 sites.
   * - topologies first
     - kept
     - On the 6-device gates the count would run out before the share of 20 placements, so the literal
       is also dropped when half of the units are spent. ``tests/test_placement_steps.py`` covers the
       return of the column variants both ways.
   * - supply strips
     - dropped
     - Every supply strip was drawn straight along its column to its rail, and the column capacity
       closed the rows of that path to other nets for 4 columns on either side, so that a VDD strip
       leaves a crossing net only the rows below the P diffusion. Explored on commit 266ff6c,
       tc_nand3 routed at no width from 6 to 12 sites (151 placements, 572 units, 3,691 CPU s), where
       it routes at 7 without the restriction. At 7 sites alone its count ran out after 20 placements
       proved unroutable and 19 free-column proofs that ended undecided. The routing of tc_mix at 4
       sites needs its left VDD strip to jog along a Metal1 row to a rail edge 12 columns away. Commit
       aa10c5e reverts the step.
   * - chains
     - kept, changed
     - With the chained diffusion left uncontacted, as the plan had it, tc_nand3 has no placement at
       any width, because three gates at the 0.32 um pitch leave the middle strap no room for its gate
       contact. A chain may therefore share with a contact; a recipe pair's internal node stays plain.
   * - equal devices
     - kept
     - Exact, and none of the measured cells has two equal devices, so it changed no run.
   * - constructive hint
     - kept, changed
     - With the first hint, tc_nand3 charged 192 units (306 CPU s) and tc_aoi21 285 (534 s), against
       199 (320 s) and 296 (541 s) without it, at the same 7 and 8 sites. That hint filled each row on
       its own, so N and P gates of different nets could sit closer than the band spacing, and neither
       tc_logic34 nor the flip-flop found a placement within the 5-unit placement count at 30 to 38
       sites. The hint now fills both rows in one pass, N before P within each stage, and each unit
       (a pair or a chain) takes the leftmost columns at which every gate lands on a strap of its own
       net or on a new strap with a contact spot, clear of the other nets by the band spacing. Two
       faults of the old hint also broke it: a stage whose diffusion graph is one closed circuit was
       opened at a chain's series node, and the stages of a feedback loop were ordered by a depth that
       grew round the loop, which put more nets across one column of the flip-flop than its Metal1
       rows hold. A closed circuit is now opened at a supply, and a loop is cut where a depth-first walk
       from the inputs closes it. Fixed in the model, the new hint is a placement of the flip-flop at
       40 sites (``tests/test_placement_steps.py``). tc_logic34's hint at 30 sites puts 8 nets across
       one column and breaks the column capacity, and the first solve repairs it. Both cells now find a
       placement at the first solve, and neither routes (Results). Explored again, the library cells kept their widths. rh_inv_stack_1 and
       rh_tinv_rsr_1 gave the same GDS, and rh_inv_rsr_1 and rh_buf_1 another placement at the same
       width.
   * - band resource
     - dropped
     - It adds nothing: two nets' contact spots lie at least 7 columns apart because of the band's own
       poly spacing (Gat.b with 3 steps of poly either side of a contact), more than the 5 of Cnt.b.
       ``tests/test_placement_steps.py`` places spots of two nets 5, 6 and 7 columns apart.
   * - routing hint
     - dropped
     - A greedy router on the routing model's own grid (nets one at a time, fewest free nodes first,
       each as a tree of shortest paths with the M1.b halo of every routed net blocked, supplies
       straight to their rails) gave the routing model's hint for the first routing of every
       placement. Explored on the same code with and without it, tc_nand3 gave 7 sites, 37 against 38
       placements, 116 units either way and 708 against 721 CPU s, and tc_aoi21 8 sites, 54
       placements, 197 against 196 units and 1,249 against 1,243 CPU s. The greedy completed none of
       the 91 placements of the two gates, because its gate contacts land beside their gates and fence
       off the gap rows, where the model moves them along the strap. A complete hint would save little
       anyway: the free-column proofs charged 74 of tc_nand3's 116 units and 107 of tc_aoi21's 196,
       and a routable placement's first routing 1 to 3 units once a width. Not merged.
   * - stage order
     - dropped
     - Built as a recipe setting (``stage_order = true``), which bounds each stage's gate columns
       by the next stage's and keeps stages two apart from overlapping, and which the exploration set
       for a cell that routed no width without it. Built at 30, 34 and 38 sites, tc_logic34 found no
       placement within the placement count of 5 units with or without it (27.6 to 35.6 CPU s each).
       The 30-site placement model alone, given 60 units, found a placement with it after about 100
       CPU s and none without it in 291 s, and that placement was not routed. tc_aoi22_inv with stage
       order routed no width from 6 to 16 sites in 6,832 CPU s (135 placements). These runs were made
       on 812030b's models with the setting added, which left the models of every cell without it
       unchanged. No cell routed with it, so it was not merged.
   * - load charge of 5e-5 units for each constraint of a solved model
     - dropped
     - It made units track CPU (tc_nand3 charged 200 units in 201 CPU s), but on rh_tinv_rsr_1, whose
       whole-cell model holds 223,604 constraints, a placement then cost 25 to 45 units, and every
       width from 9 to 16 sites ended undecided after 3 to 5 placements (2,043 CPU s). Without it the
       cell routes at 10 sites, two fewer than before this landing.

What the grid costs
-------------------

The 0.08 um grid is coarser than the rules in three places. The contacted gate pitch is 0.56 um against
the 0.51 that the rules allow, and the uncontacted pitch 0.32 against 0.31. The end of a diffusion
is 0.43 um from its gate centre (0.405 would do), and a diffusion contact may come no closer than
0.32 um to the cell side. For a row of n devices that share contacted diffusions, the grid costs about
0.05 um per device plus 0.05 um at the ends, so a cell of up to ten contacted pitches loses at most one
site to it.

Results
-------

Each run below is one of ``python -m rhcells.build --explore --jobs 1`` under ``taskset`` on two
cores of the 8-core development machine, with up to four runs at a time. The library cells and
rh_dff_rsrld_1 were explored on the code of commit eec5ce0, with the constructive hint that keeps the
poly band. cells/widths.toml was written from their statuses by ``rhcells.explore``'s summary, as
``make explore`` does, and the library cells' width records and GDS are those of the committed views.
The test cases were explored on the models and counts of commit be44cc1, before the hint changed, and
were not run again, so their rows say how that code did. tc_nand3 and tc_aoi21 ran in the free-column
measurement above and the others in one later batch. tc_logic34 has a row from each code, each built
at 30 sites only, on be44cc1 with ``sites = 30`` added to a copy of its recipe and on eec5ce0 by
``search.search_width`` alone.

CPU is the process time of the run, both CP-SAT workers included. Units are those charged over every
width, and placements count every placement tried, those that looked for a routing without Metal2
included. The narrower widths give the placements tried at each in parentheses. Models give the
variables and constraints of the largest of each kind built, and the gap is that of the routing
kept. A whole-cell routing's objective also counts Metal1 and Metal2 pieces that reach no terminal,
which the drawing leaves out (``floating_removed`` in the status), so a gap near 100 % there says
that the improvement ended before it removed them.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - width
     - proved least
     - narrower widths (placements)
     - restrictions
     - placements
     - placement model
     - window model
     - whole-cell model
     - gap
     - units
     - CPU
   * - rh_inv_rsr_1
     - 4
     - 5 sites
     - yes
     - 4 infeasible (4)
     - none
     - 6
     - 1,185 / 4,842
     - 5,334 / 17,662
     - 10,000 / 34,714
     - 18 %
     - 15
     - 70 s
   * - rh_inv_stack_1
     - 4
     - 4 sites
     - yes
     - none
     - none
     - 1
     - 1,008 / 3,583
     - 5,559 / 18,548
     - 8,741 / 29,472
     - 25 %
     - 6
     - 24 s
   * - rh_buf_1
     - 8
     - 8 sites
     - no
     - 5 infeasible, 6 infeasible (2), 7 undecided (29)
     - none
     - 34
     - 3,807 / 16,886
     - 12,731 / 42,414
     - 26,314 / 97,605
     - 100 %
     - 129
     - 849 s
   * - rh_tinv_rsr_1
     - 10
     - 10 sites
     - no
     - 6 infeasible, 7 infeasible, 8 infeasible, 9 undecided (40)
     - chains
     - 49
     - 6,826 / 29,029
     - 20,536 / 72,490
     - 47,607 / 181,262
     - 100 %
     - 187
     - 1,368 s
   * - tc_inv
     - 2
     - 4 sites
     - yes
     - 3 infeasible (4)
     - none
     - 5
     - 604 / 2,373
     - 3,330 / 10,969
     - 5,797 / 19,226
     - 13 %
     - 7
     - 37 s
   * - tc_narrow
     - 2
     - 4 sites
     - yes
     - 3 infeasible (4)
     - none
     - 5
     - 604 / 2,373
     - 3,330 / 10,969
     - 5,797 / 19,226
     - 13 %
     - 7
     - 37 s
   * - tc_one_contact
     - 2
     - 4 sites
     - yes
     - 3 infeasible (4)
     - none
     - 5
     - 604 / 2,373
     - 3,344 / 11,035
     - 6,149 / 20,906
     - 16 %
     - 5
     - 19 s
   * - tc_tight
     - 2
     - none, every width up to 3 infeasible
     - no width routes
     - 3 infeasible (4)
     - none
     - 4
     - 394 / 1,323
     - not built
     - 3,835 / 12,003
     - 
     - 1
     - 4 s
   * - tc_stack
     - 4
     - 4 sites
     - yes
     - none
     - none
     - 1
     - 1,008 / 3,583
     - 5,559 / 18,548
     - 8,741 / 29,472
     - 25 %
     - 6
     - 23 s
   * - tc_mix
     - 4
     - 4 sites
     - yes
     - none
     - chains
     - 3
     - 868 / 3,245
     - 5,579 / 18,526
     - 7,438 / 25,051
     - 0 %
     - 9
     - 38 s
   * - tc_break
     - 4
     - 6 sites
     - no
     - 4 infeasible, 5 undecided (30)
     - none
     - 33
     - 1,892 / 7,699
     - 8,542 / 28,318
     - 15,511 / 57,802
     - 100 %
     - 46
     - 249 s
   * - tc_nand3
     - 6
     - 7 sites
     - no
     - 4 infeasible, 5 infeasible (12), 6 undecided (40)
     - chains
     - 55
     - 3,272 / 12,777
     - 9,782 / 34,499
     - 24,581 / 92,462
     - 100 %
     - 69
     - 463 s
   * - tc_nand3_reordered
     - 6
     - 7 sites
     - no
     - 4 infeasible, 5 infeasible (12), 6 undecided (40)
     - chains
     - 55
     - 3,272 / 12,777
     - 9,782 / 34,499
     - 24,581 / 92,462
     - 100 %
     - 69
     - 456 s
   * - tc_aoi21
     - 6
     - 7 sites
     - no
     - 4 infeasible, 5 infeasible (8), 6 undecided (40)
     - chains
     - 82
     - 3,272 / 12,778
     - 10,681 / 37,136
     - 24,581 / 92,462
     - 100 %
     - 114
     - 817 s
   * - tc_oai21
     - 6
     - 7 sites
     - no
     - 4 infeasible, 5 infeasible (8), 6 undecided (40)
     - chains
     - 73
     - 3,272 / 12,778
     - 10,837 / 37,742
     - 24,581 / 92,462
     - 100 %
     - 95
     - 638 s
   * - tc_nor3
     - 6
     - 7 sites
     - no
     - 4 infeasible, 5 infeasible (12), 6 undecided (40)
     - chains
     - 64
     - 3,272 / 12,777
     - 11,184 / 38,943
     - 24,581 / 92,462
     - 100 %
     - 70
     - 381 s
   * - tc_and2
     - 6
     - 7 sites
     - no
     - 4 infeasible, 5 infeasible (4), 6 undecided (40)
     - chains
     - 48
     - 3,094 / 13,004
     - 11,383 / 38,366
     - 21,973 / 81,652
     - 100 %
     - 57
     - 290 s
   * - tc_aoi211
     - 8
     - 9 sites
     - no
     - 5 infeasible, 6 undecided (50), 7 undecided (50), 8 undecided (47)
     - chains
     - 161
     - 5,731 / 22,576
     - 15,323 / 53,898
     - 41,572 / 161,414
     - 100 %
     - 278
     - 1,688 s
   * - tc_oai22
     - 8
     - 10 sites
     - no
     - 5 infeasible, 6 infeasible (36), 7 undecided (50), 8 undecided (43), 9 undecided (30)
     - chains
     - 179
     - 6,433 / 25,522
     - 14,955 / 52,229
     - 46,819 / 182,725
     - 100 %
     - 411
     - 2,683 s
   * - tc_nand4
     - 8
     - 9 sites
     - no
     - 5 infeasible, 6 undecided (50), 7 undecided (50), 8 undecided (49)
     - chains
     - 154
     - 5,731 / 22,575
     - 14,124 / 49,628
     - 41,572 / 161,414
     - 100 %
     - 231
     - 1,764 s
   * - tc_logic34 (be44cc1)
     - 34
     - none at 30 (built there only)
     - no
     - 30 undecided
     - chains
     - 0
     - 68,668 / 305,353
     - not built
     - not built
     - 
     - 20
     - 29 s
   * - tc_logic34 (eec5ce0)
     - 34
     - none at 30 (built there only)
     - no
     - 30 undecided (4)
     - chains
     - 4
     - 68,668 / 305,353
     - not built
     - 405,677 / 1,687,008
     - 
     - 165
     - 854 s
   * - rh_dff_rsrld_1
     - 34
     - none up to 36
     - no
     - 14 to 36 undecided, no placement at any
     - chains
     - 0
     - 79,385 / 360,782
     - not built
     - not built
     - 
     - 400
     - 599 s

The generator's targets on two cores are missed:

- No cell or test case of 6 or more devices is proved least. In each, the width below the routed one
  ended undecided after 26 to 50 placements. The 6-device gates took 290 to 817 CPU s, against the
  target of 2 minutes for a proof.
- tc_break, of 4 devices, is not proved least either (250 CPU s). The other cells and test cases of
  up to 4 devices are, within 46 CPU s each.
- tc_logic34 is not solved. On be44cc1 it found no placement at 30 sites within the placement count
  of 5 units (29 CPU s). On eec5ce0 it finds one at the first solve, but of its 4 placements 2 were
  proved unroutable and 2 ended undecided, and then the placement model found no fifth within its
  count (165 units, 854 CPU s).
- rh_dff_rsrld_1 is not drawn, against the target of 5 CPU minutes at its recipe width. With the
  sized schematic its hint needs 39 sites, because the 0.42 um feedback devices share no diffusion
  with the wider devices at m1 and s1, and the recipe stops the search at 36 sites, 1.8 times the area
  of the kit's sg13g2_dfrbpq_1. The placement model found no placement at any width from 14 to 36
  (599 CPU s). Built alone at 40 sites by ``search.search_width`` on eec5ce0's code, where the hint
  fits, the width tried 15 placements until its 360 units ran out (2,885 CPU s). Each placement was
  found at its first solve, and the routing of every one ended undecided within its 10 units on a
  whole-cell model of 594,168 variables and 2,431,415 constraints, whose build alone is charged 122
  units. These were no near misses. Routed in its windows with 100 units, the first of those
  placements, and the hint's own placement at 40 and at 46 sites, were each proved unroutable within
  7 to 9 units.
- tc_aoi22_inv is not solved. Its exploration was stopped after 2,446 CPU s, before it ended, and
  a status is written only at the end of a run, so the table has no row for it.
- tc_mux2 and tc_xor2 (12 devices each) were stopped the same way after 7,511 and 5,189 CPU s, and
  tc_maj3 was not run on this code.
- rh_buf_1 and rh_tinv_rsr_1 kept their widths on eec5ce0 and are not proved least. Their
  explorations took 849 and 1,368 CPU s, against 783 and 1,347 s on be44cc1. rh_tinv_rsr_1's undecided
  width tries 40 placements, as on be44cc1, and rh_buf_1's 29 against 26.

tc_nand3 and tc_nand3_reordered made the same decisions at every width and charged the same 68.777
units, so the line order of the schematic changed nothing. Against the last landing, stopping the
free-column proofs made the 6-device gates cheaper (tc_nand3 463 against 721 CPU s) and one site
narrower where a gate had routed at 8 (tc_aoi21, and tc_oai21, which ran with the load charge then).

Three causes are left for the next steps. Above the widths that they prove infeasible, the
free-column proofs decide nothing on gates of 6 devices or more, so a width that does not route can
only end undecided. After its cuts the placement model of 70,000 to 90,000 variables may find no
next placement within its 5 units, because every solve starts from the same constructive hint, which
the cuts may already exclude.
tc_logic34 at 30 sites stopped so after 4 placements and the flip-flop's first sizing at 34 sites
after 2, while the sized flip-flop at 40 sites found 15.

The third is routing room, and it is what stops the flip-flop. Metal2 runs only up and down on the
block's tracks, so every net that crosses a column does it in Metal1, on the poly band, or not at all.
A supply strip's path to its rail closes the rows on its side of the band, and a contact strip leaves
no room for another net's vertical Metal1 within 4 columns of it. Where an N supply strip and a P
supply strip stand within 4 columns of each other, only the two gap rows pass, and a gate contact
there closes those too. The flip-flop's CN and CP run from the clock inverters through the master to
the slave, and with m1, m2 and m2mid they are five nets across the master's RSR inverter. We took
the sized flip-flop's placement at 38 sites from a trial version of the hint, which also turned each
trail to face the stages that its end nets reach and to follow the N row's gate order and was not
kept, and routed it on ``RouteModel`` with nets left out. Every one of the 23 nets routed on its own,
and with any single net left out the rest was still proved unroutable. Leaving nets out one at a time
for as long as the rest stayed unroutable left m1, m2, m2mid, CN and CP. Without CN or CP those five
routed, and without m1, m2 or m2mid they ended undecided within 10 units. There the VDD strip that
ends the master's RSR inverter and the VSS strip that starts the slave's tristate stand 3 columns
apart. The sized flip-flop's hint of eec5ce0, with every break between units widened from 14 to 21
columns and built at 52 sites, was also proved unroutable. With inv_1 widths on every device, before
the sizing, the hint fitted 34 sites, and the first two placements of that width were proved
unroutable in about 4 units each before the placement model found no third (283 CPU s). A hint that keeps supply strips of the two rows apart where more nets pass
than the gap rows hold was tried once and pushed the slave's P row 40 columns to the right, and it was
not kept. The next step is a router with more than two through rows wherever supply strips meet,
which is a change to the template or to the Metal2 rule and goes to review first.
