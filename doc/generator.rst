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
       Metal2 pad there (doc/blocks.rst), with that track free of other nets' Metal2 from the point
       to one cell edge, so that the pad can leave along it, and no same-net single-Cont strip 3 to 5
       columns along its row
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

Routing room
------------

At a743e89 every placement of the flip-flop at 40 sites was proved unroutable in its windows, and
the cause was routing room. An RSR stage is a wall that no Metal1 row and no poly strap crosses, and
the template spent the rows between the diffusions and the rails on supply strips alone. Three changes
were then made for every cell alike:

- **Diffusions at the rails.** Every NMOS is drawn from 0.15 um below the lowest Metal1 row and every
  PMOS up to 0.15 um above the highest (doc/template.rst), so a supply strip is one row long and the
  rows between the diffusions stay free. A supply strip with one Cont meets M1.d through its rail.
- **Via1 landing by the Metal1 polygon.** A Via1 pad meets M1.d by a run of 7 nodes along its row, as
  before, or by a vertical wire of its net at its node, which a contact strip of two Conts also is.
  Other nets keep 6 columns from the pad on its row, because the pad is 0.29 um wide against the
  wire's 0.16. Reading ``rhcells/route.py`` showed that a pad with a same-net single-Cont strip 3 to 5
  columns along its row leaves a slot under M1.b, which the model did not see. With that constraint
  left out, tc_one_contact drawn with a Via1 3, 4 and 5 columns from its Y strip failed the kit's DRC
  on M1.b in signoff's drc (one or two markers each). The model now keeps such strips out of those
  columns for every Via1 and access pad.
- **Metal2 both ways.** Metal2 also runs horizontally between neighbouring tracks on the Metal1 rows,
  with Via1 only at the crossings. Every node keeps its 155 nm caps along the track, so a Via1 takes
  its M2.c1 caps there on every track, the first and last included, and no Metal2 edge comes closer
  than 0.14 um to a cell side (finding 21 asks 0.105). Other nets on one track keep two rows apart as
  before, so horizontal Metal2 of two nets meets a track two rows apart, and 5 of the 9 rows can
  carry it past a column. The column capacity of the placement model counts those 5 lanes between
  the first and last track, so it stays a necessary condition. The LEF lists this Metal2 under OBS.

- **Pin access that can leave.** The first block run with horizontal Metal2 stopped with DRT-0073 on
  rh_buf_1's A, whose access points had other nets' Metal2 above and below them on their tracks
  (doc/blocks.rst). Every access point now keeps its track free of other nets' Metal2 from the point
  to one cell edge.

Each constraint has a rule test just past its limit in ``tests/test_routing_room.py``, in both orders
where it picks a side. The drawn case of each routing rule at its limit (tc_room_*) passes signoff's
drc, abutment, lvs and lef checks in ``make rule-cases``, which ``make check`` runs, and the central
block's pin access covers the last rule.

The template and the landing were measured together, with horizontal Metal2 switched off, and Metal2
both ways was measured against that. Each figure is one exploration of the cell on 369e217's models,
``python -m rhcells.explore`` with ``grid.HORIZONTAL_METAL2`` set by a probe script, on two CP-SAT
workers, with up to eight cells running at a time on the 8-core development machine. The flip-flop
was built alone at 40 sites by ``search.search_width`` with a bound of 4 placements, the hint's
placement and the next three, as the plan's Walls table did.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - change
     - flip-flop at 40 sites
     - test cases
     - library cells
   * - before, on be44cc1 and eec5ce0 (the last results table)
     - every placement proved unroutable in its windows at a743e89
     - the 6-device gates at 7 sites, none proved least, 290 to 817 CPU s; tc_break 6, tc_inv 4
     - rh_inv_rsr_1 5, rh_buf_1 8 and rh_tinv_rsr_1 10 sites, the last two not proved least
   * - diffusions at the rails and the Via1 landing by polygon, Metal2 vertical only
     - all four placements found at their first solve and every routing undecided within its 10 units
       on a whole-cell model of 604,536 variables and 2,617,667 constraints (573 CPU s)
     - tc_nand3, tc_nor3, tc_break and tc_wide_break at 5 sites, proved least in 17 to 23 CPU s;
       tc_and2 at 6, proved (123 CPU s); tc_aoi21 and tc_oai21 at 6, not proved (187 and 303 CPU s);
       tc_inv, tc_narrow and tc_one_contact at 3; tc_nand4 at 6 and tc_oai22 at 7, proved (77 and
       220 CPU s); tc_aoi211 at 7, not proved (317 CPU s); tc_aoi22_inv at 9, not proved (745 CPU s)
     - rh_inv_rsr_1 and rh_inv_stack_1 at 4, rh_buf_1 at 7 and rh_tinv_rsr_1 at 9 sites, every one
       proved least, rh_tinv_rsr_1 in 74 CPU s
   * - and Metal2 both ways in the flat model
     - all four placements found at their first solve and every routing undecided within its 10 units
       on a whole-cell model of 626,649 variables and 2,647,151 constraints (658 CPU s)
     - tc_and2 and tc_aoi21 one site narrower, at 5 sites proved least (20 and 45 CPU s), and
       tc_aoi211 at 6, proved (248 CPU s); tc_oai21 at 6, not proved, with 16 units less (227 CPU s);
       every other case at the same width, charging between 8 units less (tc_nand4) and 19 more
       (tc_oai22); tc_aoi22_inv routed at no width up to 16 sites, every routing tried undecided
       (3,842 CPU s)
     - rh_buf_1 at 6 sites, proved least (26 CPU s); rh_tinv_rsr_1 at 10 sites, with every routing
       at 9 sites undecided within its 10 units (1,126 CPU s)

The plan's Walls table measured the same changes one at a time on a743e89 (horizontal Metal2 alone:
three of the flip-flop's placements proved unroutable and one undecided; the landing alone: all four
proved unroutable; both: all four undecided after 100 units; the rails alone: all four proved
unroutable, tc_aoi21 at 6 sites and rh_tinv_rsr_1 at 9). Our runs, with and without horizontal Metal2, give
the same picture for the flip-flop: with room to pass its walls, its whole-cell routing model of 34
devices is too large to decide within the count, and it goes on to the composed cells.

The flat model takes horizontal Metal2 by default, because the cells of up to 8 devices are never
wider with it and three of them route a site narrower. The two cells of 10 devices are the
exceptions. With horizontal Metal2 rh_tinv_rsr_1 routed at 10 sites against 9 without, and
tc_aoi22_inv at no width up to 16 against 9, because the first routing of each placement ended
undecided within its 10 units on the larger whole-cell model. Their recipes therefore set
``horizontal_metal2 = false``. The status names that setting as the restriction ``vertical Metal2``,
and a width is proved least only within it. The setting is chosen by hand from these two
explorations, and the exploration does not try both.

Results
-------

Each run below is one exploration of the cell, ``python -m rhcells.explore`` as ``make explore`` runs
it, on two CP-SAT workers each with up to eight cells at a time on the 8-core development machine,
all on the models of 369e217, which are those of this landing. cells/widths.toml was written from the
library cells' statuses. CPU is the process time of the run, both workers included. Units are
those charged over every width, and placements count every placement tried. The narrower widths give
the placements tried at each in parentheses. Models give the variables and constraints of the
largest of each kind built, and the gap is that of the routing kept. A whole-cell routing's objective
also counts Metal1 and Metal2 pieces that reach no terminal, which the drawing leaves out, so a gap
near 100 % there says that the improvement ended before it removed them.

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
   * - rh_inv_stack_1
     - 4
     - 4 sites
     - yes
     - none
     - none
     - 1
     - 1,008 / 3,583
     - 6,027 / 21,226
     - 9,425 / 32,424
     - 40 %
     - 5
     - 9 s
   * - rh_inv_rsr_1
     - 4
     - 4 sites
     - yes
     - none
     - none
     - 3
     - 885 / 3,456
     - 5,366 / 18,422
     - 7,969 / 27,099
     - 100 %
     - 6
     - 7 s
   * - rh_buf_1
     - 8
     - 6 sites
     - yes
     - 5 infeasible
     - none
     - 2
     - 2,715 / 11,714
     - 9,611 / 33,556
     - 19,927 / 72,767
     - 100 %
     - 14
     - 26 s
   * - rh_tinv_rsr_1
     - 10
     - 9 sites
     - yes
     - 6 infeasible, 7 infeasible, 8 infeasible
     - chains, vertical Metal2
     - 3
     - 6,076 / 25,657
     - 20,152 / 76,989
     - 43,578 / 174,664
     - 100 %
     - 38
     - 74 s
   * - tc_inv
     - 2
     - 3 sites
     - yes
     - none
     - none
     - 5
     - 394 / 1,323
     - 3,560 / 11,365
     - 4,105 / 13,051
     - 0 %
     - 6
     - 21 s
   * - tc_narrow
     - 2
     - 3 sites
     - yes
     - none
     - none
     - 5
     - 394 / 1,323
     - 3,560 / 11,365
     - 4,105 / 13,051
     - 0 %
     - 6
     - 24 s
   * - tc_one_contact
     - 2
     - 3 sites
     - yes
     - none
     - none
     - 3
     - 394 / 1,323
     - 3,763 / 12,135
     - 4,217 / 13,611
     - 67 %
     - 7
     - 25 s
   * - tc_tight
     - 2
     - none, every width up to 3 infeasible
     - no width routes
     - 3 infeasible (4)
     - none
     - 4
     - 394 / 1,323
     - not built
     - 4,105 / 13,115
     - 
     - 1
     - 3 s
   * - tc_wide_inv
     - 2
     - 4 sites
     - yes
     - 3 infeasible (4)
     - none
     - 5
     - 604 / 2,373
     - 3,582 / 12,139
     - 6,175 / 20,806
     - 0 %
     - 6
     - 24 s
   * - tc_stack
     - 4
     - 4 sites
     - yes
     - none
     - none
     - 1
     - 1,008 / 3,583
     - 6,027 / 21,226
     - 9,425 / 32,424
     - 40 %
     - 5
     - 11 s
   * - tc_mix
     - 4
     - 4 sites
     - yes
     - none
     - chains
     - 1
     - 868 / 3,245
     - 5,936 / 20,373
     - 7,969 / 27,167
     - 53 %
     - 5
     - 11 s
   * - tc_break
     - 4
     - 5 sites
     - yes
     - 4 infeasible
     - none
     - 3
     - 1,520 / 6,031
     - 8,146 / 28,639
     - 13,297 / 50,465
     - 100 %
     - 13
     - 23 s
   * - tc_wide_break
     - 4
     - 5 sites
     - yes
     - 4 infeasible
     - none
     - 3
     - 1,520 / 6,031
     - 8,146 / 28,647
     - 13,297 / 50,721
     - 100 %
     - 11
     - 16 s
   * - tc_nand3
     - 6
     - 5 sites
     - yes
     - 4 infeasible
     - chains
     - 3
     - 2,204 / 8,241
     - 10,053 / 37,884
     - 17,627 / 67,478
     - 100 %
     - 14
     - 18 s
   * - tc_nand3_reordered
     - 6
     - 5 sites
     - yes
     - 4 infeasible
     - chains
     - 3
     - 2,204 / 8,241
     - 10,053 / 37,884
     - 17,627 / 67,478
     - 100 %
     - 14
     - 20 s
   * - tc_aoi21
     - 6
     - 5 sites
     - yes
     - 4 infeasible
     - chains
     - 9
     - 2,204 / 8,242
     - 11,081 / 42,403
     - 17,627 / 67,478
     - 100 %
     - 19
     - 45 s
   * - tc_oai21
     - 6
     - 6 sites
     - no
     - 4 infeasible, 5 undecided (40)
     - chains
     - 43
     - 2,738 / 10,510
     - 11,372 / 42,539
     - 22,067 / 85,869
     - 100 %
     - 50
     - 227 s
   * - tc_nor3
     - 6
     - 5 sites
     - yes
     - 4 infeasible
     - chains
     - 3
     - 2,204 / 8,241
     - 10,053 / 37,986
     - 17,627 / 67,478
     - 100 %
     - 14
     - 21 s
   * - tc_and2
     - 6
     - 5 sites
     - yes
     - 4 infeasible
     - chains
     - 3
     - 2,074 / 8,372
     - 9,688 / 34,882
     - 15,634 / 58,086
     - 100 %
     - 13
     - 20 s
   * - tc_aoi211
     - 8
     - 6 sites
     - yes
     - 5 infeasible
     - chains
     - 17
     - 3,625 / 13,738
     - 14,245 / 53,934
     - 27,991 / 113,307
     - 100 %
     - 69
     - 248 s
   * - tc_nand4
     - 8
     - 6 sites
     - yes
     - 5 infeasible
     - chains
     - 3
     - 3,625 / 13,737
     - 13,660 / 52,076
     - 27,991 / 113,307
     - 100 %
     - 22
     - 32 s
   * - tc_oai22
     - 8
     - 7 sites
     - yes
     - 5 infeasible, 6 infeasible (36)
     - chains
     - 39
     - 4,327 / 16,684
     - 15,050 / 56,446
     - 33,616 / 137,665
     - 100 %
     - 81
     - 344 s
   * - tc_aoi22_inv
     - 10
     - 9 sites
     - no
     - 6 infeasible, 7 infeasible, 8 undecided (43)
     - chains, vertical Metal2
     - 54
     - 6,908 / 28,209
     - 20,419 / 78,210
     - 48,697 / 215,063
     - 100 %
     - 208
     - 745 s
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
     - 396 s

tc_maj3, tc_mux2 and tc_xor2 (12 devices each) and tc_logic34 (34 devices) were not explored to their
end on this code. The explorations of tc_maj3 and tc_mux2 ran on the same models for 95 CPU minutes
each without ending and were then stopped, tc_xor2 was queued behind them and did not start, and
tc_logic34 ran for 68 CPU minutes and was stopped the same way, so the table has no rows for them. A
status is written only at the end of a run.

Every library cell now routes at a width proved least: rh_inv_rsr_1 at 4 sites (5 before), rh_buf_1
at 6 (8) and rh_tinv_rsr_1 at 9 (10), and rh_inv_stack_1 at its 4. Every test case of up to 6 devices
but tc_oai21 is proved least within 49 CPU s, and tc_oai21 routes at 6 sites with 5 left undecided
after 40 placements (227 CPU s). Of the 8-device gates, tc_nand4 and tc_aoi211 route at 6 sites and
tc_oai22 at 7, each proved least, in 32 to 344 CPU s, where they routed at 9, 9 and 10 sites before
without a proof. rh_tinv_rsr_1, of 10 devices, is proved least in 74 CPU s, but only within the
vertical Metal2 restriction, and tc_aoi22_inv, also of 10, routes at 9 sites within it without a
proof (745 CPU s).

In ``.ci/run`` on a clean clone of 7b59e43 under ``taskset -c 0,1`` with an empty HOME, the central
set was generated at its recipe widths in 98 CPU s (rh_tinv_rsr_1 60 s, rh_buf_1 23 s, the inverters
6 and 10 s), against 467 s at a743e89, and installing and running the unit tests took 197 s. So the
targets of this change on 2 cores are met: no library cell is wider than before, rh_tinv_rsr_1 is at
9 sites, the central set stays within 300 CPU s and the install and unit tests within 5 minutes.
rh_tinv_rsr_1 reaches 9 sites only with its Metal2 kept along the tracks.

The flip-flop is still not drawn. Its placement model found no placement within its count at any
width from 14 to 36 sites, as before, because its hint needs 39 sites, and at 40 sites every routing
of the four placements tried ended undecided. The composed cells take it from here.
