Cell generator
==============

Each cell is placed and routed by one CP-SAT model (OR-Tools), built by ``rhcells/model.py`` from the
hand-written schematic in ``cells/CELL.spice`` and a short recipe in ``cells/CELL.toml``. The model
knows nothing about particular cells. Its variables are the placement of every transistor and every
piece of poly strap, Cont, Metal1, Via1 and Metal2 that the cell may use, and its constraints are the
kit's rule values, taken from ``rhcells/rules.py``. ``rhcells/draw.py`` then draws the solution with
klayout.db, and ``rhcells/lef.py`` writes the LEF from the drawn shapes.

The recipe
----------

.. code-block:: toml

   cell = "rh_inv_rsr_1"
   inputs = ["A"]
   outputs = ["Y"]
   widest_finger = 1.12
   max_sites = 8

   [[pair]]
   devices = ["XMN1", "XMN2"]
   d = 0.43

A ``[[pair]]`` fixes the gate-to-gate distance D of a stacked pair, which must then share its middle
diffusion. Both inverters use D = 0.43 um, the least that fits a contact between the gates
(Cnt.f on both sides of a 0.16 um Cont asks 0.38, and the 0.08 um grid rounds it up), so that the
stacked and RSR inverters differ only by the mid tie. A cell without devices (fill) gives ``sites``
instead.

Grids
-----

All lengths are integer nm. A column is an 80 nm step in x: diffusion contacts and vertical Metal1 sit
on columns, and a gate sits half a column off, at x = 40 + 80g. The contacts of a device are then at
columns g - 3 and g + 4, 280 nm from the gate, so the contacted gate pitch is 7 columns and the
uncontacted one 4. Metal1 nodes lie where a column crosses a Metal1 track (y = 0.42k, k = 2 to 10).
Metal2 nodes lie on the Metal2 tracks (every sixth column, from column 3) at the same y. The poly band
in the gap between the wells is indexed in 40 nm steps, so a gate centre and a contact centre are both
band positions.

Variables and constraints
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - part
     - variables
     - constraints and the rules they come from
   * - placement
     - a gate column and a flip per device; for each ordered pair in a row, whether the second follows
       the first, whether they share a diffusion, and whether that shared diffusion is left without a
       contact
     - a Hamiltonian path through each row (AddCircuit); shared nets must agree; a shared diffusion is
       left uncontacted exactly when its net has no other terminal; pitch 4 (Gat.b) or 7 (Cnt.f),
       or the recipe's D; 14 columns between unshared neighbours (Act.b); contacts at least 4 columns
       from a cell side (Act.b across the abutment)
   * - gate access
     - poly band occupancy by net, gate contacts by column and net
     - every gate enters the band at its own column; other nets' poly at least 8 steps away (Gat.b);
       a net's poly within 7 steps is one strap (no notch); a gate contact takes 3 steps of poly on
       either side (Cnt.d) and a Metal1 bar across tracks 2.10 and 2.52; gate contacts 5 columns apart
       (Cnt.b)
   * - Metal1
     - node use by net, horizontal and vertical edges by net, edges from the rails
     - one net per node; nodes of other nets at least 5 columns apart in a row and vertical wires of
       other nets at least 5 columns apart (M1.b with 0.16 um wires); a net's nodes 3 or 4 columns apart
       in a row are joined (no notch); no wire closer than 3 columns to a cell side
   * - Via1 and Metal2
     - Metal2 node use and edges by net on the tracks, Via1 by track, row and net
     - a Via1 lands on 7 Metal1 nodes of its net (V1.c, V1.c1 and M1.d); Metal2 pieces span two rows
       at least (M2.d); other nets are two rows apart on a track (M2.b); a Via1 pad keeps same-net
       vertical wires 3 to 5 columns away, and a contact strip's end cap 3 to 4 columns away (M1.b
       notches)
   * - pins
     - access points by track, row and net
     - each signal pin has two or more, each on 5 Metal1 nodes of its net centred on a Metal2 track
   * - connectivity
     - an integer flow per net and edge direction
     - flow from one anchor of each net (its rail, its first gate, or its first diffusion terminal)
       reaches every terminal and every pin access point

The objective is lexicographic by weights: width first, because widths are tried from the least one
upwards, then Metal2 edges (weight 100,000), then Via1 and gate contacts (100), then Metal1 edges and
poly band steps (1). Metal1 or poly that the flow does not need and that reaches no terminal is left
out of the drawing; the status file counts it.

Solving
-------

For each width from a lower bound up to the recipe's ``max_sites``, the model is built and solved in
two steps. First one worker looks for any solution, at first with Metal2 switched off and then with it.
INFEASIBLE moves on to the next width. A solution found is then given as a hint to an optimisation with
two workers in CP-SAT's interleaved mode. Presolve probing and symmetry detection are switched off in
both steps, because on the inverters they took about half of the wall time and bought nothing. The seed (1), the worker counts and both limits are
constants of ``rhcells/model.py`` and are deterministic time, never seconds, so a rebuild gives the
same GDS and LEF on every machine.

``build/gds/CELL.status`` records the status, width, objective, bound, gap and the solver's counts for
every width tried. A cell that is infeasible up to ``max_sites``, or whose limit runs out without a
solution, gets its status and no views, and the build goes on with the other cells and lists it at the
end. A missing or unreadable status file fails the build. There is no fallback to a non-exact method.

What the grid costs
-------------------

The 0.08 um grid is coarser than the rules in three places. The contacted gate pitch is 0.56 um against
the 0.51 that the rules allow, and the uncontacted pitch 0.32 against 0.31. The end of a diffusion
is 0.43 um from its gate centre (0.405 would do), and a diffusion contact may come no closer than
0.32 um to the cell side. For a row of n devices that share contacted diffusions, the grid costs about
0.05 um per device plus 0.05 um at the ends, so a cell of up to ten contacted pitches loses at most one
site to it.

Results of the current build
----------------------------

The figures below are from one run of ``python -m rhcells.build --jobs 6`` on the 8-core development
machine, read from the status files. A second run into another folder gave byte-equal GDS and equal
LEF for every cell.

.. list-table::
   :header-rows: 1

   * - cell
     - width
     - status
     - objective
     - bound
     - gap
     - CPU
   * - rh_inv_stack_1
     - 4 sites, 1.92 um
     - FEASIBLE
     - 153
     - 132
     - 14 %
     - 82 s
   * - rh_inv_rsr_1
     - 5 sites, 2.40 um (4 sites proved infeasible)
     - FEASIBLE
     - 216
     - 128
     - 41 %
     - 82 s

A run of ``.ci/run`` on a clean clone restricted to two cores (``taskset -c 0,1``) built the same
layouts, which its rebuilt check confirmed on the LEF, in 87 s of CPU for rh_inv_rsr_1 and 83 s for
rh_inv_stack_1.

The kit's sg13g2_inv_1 is 1.44 x 3.78 um (5.44 um2). Our stacked inverter takes 9.68 um2 and the RSR
inverter 12.10 um2, because each holds four devices on a taller row with both guard bars. Both cells
take longer than the one CPU minute we aimed for. Most of it goes to the improvement step, and neither
cell is proved optimal within its limit, so the routing is longer than it needs to be. The width is
optimal for both, because the smaller widths are below the lower bound or proved infeasible.
