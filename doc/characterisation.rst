Characterisation
================

Every cell with logic is characterised by our own ngspice runs on the netlist
that ``signoff extract signoff/central.toml`` writes to
``build/extracted/CELL.spice``. That is the RC netlist that signoff itself
simulates in its logic and arcs checks, so the Liberty and the sign-off see the
same parasitics. The device models are loaded the way signoff loads them: the
sections of ``cornerMOSlv.lib`` and ``cornerMOShv.lib`` for the corner's
process (mos_tt or mos_ss), ``cornerRES.lib`` res_typ, ``cornerCAP.lib``
cap_typ, ``cornerHBT.lib`` hbt_typ, ``cornerDIO.lib`` for the process, and the
bondpad library. ngspice runs with ``PDK=ihp-sg13g2`` in its environment and a
``.spiceinit`` of our own that loads the kit's OSDI models and sets one
thread, because the kit's ``.spiceinit`` would otherwise pull in paths of
another kit.

``make characterise`` runs ``python -m rhcells.characterise``, which writes
``build/lib/rh_sg13g2_CORNER.lib`` for each corner of
``signoff/central.limits.toml`` and ``build/verilog/rh_sg13g2.v``. ``make
views`` copies them to ``views/``, where they are committed, and the rebuilt
check of signoff compares a fresh build with the committed copy.

Corners
-------

=================  =======  ======  ======
Corner             Process  Supply  Temp
=================  =======  ======  ======
typ_1p20V_25C      tt       1.20 V  25 C
slow_1p08V_125C    ss       1.08 V  125 C
=================  =======  ======  ======

The corners are read from the locked limits file, so the characteriser and
signoff cannot disagree on them. The fast corner follows when the CI budget
allows it.

Conventions
-----------

We follow the kit's own Liberty: delays from the 50 % crossing of the input to
the 50 % crossing of the output, slews from 20 % to 80 % with
``slew_derate_from_library : 1``, times in ns, capacitance in pF, energy in pJ
and leakage in pW. The input is a straight ramp whose 20 to 80 % time is the
table's slew index, so the whole ramp lasts the index divided by 0.6. Each
output drives a grounded capacitor equal to the load index.

Every table is 7 x 7:

===================  ===========================================
Index                Values
===================  ===========================================
input slew (ns)      0.02, 0.05, 0.1, 0.2, 0.45, 1.0, 2.2
output load (pF)     0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16
===================  ===========================================

The loads are set by what our cells drive. An input of a _1 cell is 5 to
7 fF, so a fanout of four is about 25 fF and 0.16 pF is a fanout of about
twenty with its wire. ``max_capacitance`` of every output is therefore
0.16 pF. The slews cover what our outputs make into that range. The
stacked inverter's rising output reaches 2.0 ns at 0.16 pF at ss, so the
slew index ends at 2.2 ns and ``max_transition`` of every input is 2.2 ns.
Both indices step by about a factor of two, which keeps linear interpolation
between points close. The kit's own grid stops at 0.3 pF and 2.5 ns, because
its strongest cells drive far more than ours.

Figures
-------

==========================  ============================================================
Figure                      Method
==========================  ============================================================
cell_rise, cell_fall        input ramp, 50 % to 50 %, at every grid point
rise_, fall_transition      20 to 80 % of the output edge
pin capacitance             charge delivered by the input source over the whole edge,
                            divided by the supply, with the output switching into the
                            smallest load (slew point 4, load point 1)
leakage                     DC operating point in each input state, the power of every
                            source (VDD and the held inputs, whose gate current flows)
internal power              VDD energy over the edge's window, less the leakage of the
                            state after the edge and, for a rising output, C_load x VDD²
==========================  ============================================================

Rise and fall capacitance are written separately and ``capacitance`` is their
mean. ``cell_leakage_power`` is the mean over the input states. For a cell
whose arc is sensitised by more than one state of the other inputs, each
state is simulated and the delay and slew tables take the slowest, while the
energy tables take the mean.

Each edge has a window that lasts the ramp, 0.3 ns and 80 kΩ times the load.
That is several time constants of our weakest _1 output at ss, and the output
must end within 1 % of its rail, or the job fails as not settled. This keeps
the charge and energy integrals whole.

Jobs
----

A job is one cell at one corner and one ngspice deck. The deck loads the
models once, runs the operating point of every input state, and then one
transient for each grid point and sensitising state, changing the load, the
ramp and the edge times with ``alterparam`` and ``reset``. The input rises in
the first window of a transient and falls in the second, so a transient gives
both output edges. Loading the PSP models takes most of a short run, which is
why the points share a deck. The time step is at most a fifth of the ramp,
at most 2 ps plus 0.1 ps for each fF of load, and never above 20 ps. The load
term was added after ngspice's own step control gave slews 2 to 5 ps long at
the lightest loads. Against a run with a 0.5 ps step at tt, the delays and
slews of both inverters then agree within 0.7 ps and the energies within
0.13 fJ.

Each job runs in its own folder under ``build/characterise/CORNER/CELL``, with
the deck, its ``.spiceinit`` and ngspice's output. Jobs go through a process
pool with one worker for each core, and each ngspice run has one thread. A
deck holds all it needs, so the results do not depend on the number of
workers, and the same job list could go to a batch scheduler.

A failed ngspice run, an error line, a failed measure, a value that is
missing or cannot be parsed, or an output that does not settle stops the
corner. The message names the deck. No Liberty file is written for that
corner, any earlier one is removed, and without the typical Liberty no
Verilog is written either. A file is written to a ``.part`` name and renamed,
so a file in ``build/lib`` is always whole.

Verilog
-------

``views/verilog/rh_sg13g2.v`` holds one module for each cell, with its
function as a continuous assignment and a ``specify`` path for each arc. The
rise and fall delays of a path are the cell_rise and cell_fall entries of the
typical Liberty at slew point 4 and load point 4 (0.2 ns and 0.02 pF), as the
file's header says. Nothing in it is typed by hand.

What signoff checks and what it does not
----------------------------------------

Signoff's logic, liberty and arcs checks simulate the same extracted netlists
again. The arcs check compares delays and slews within 5 % or 2 ps at one grid
point and at sharp bends, and pin capacitance, leakage and energy only within
a factor of 1.35. Our own unit tests therefore compare those three kinds of
figure with a hand calculation or a second simulation
(``tests/test_hand_checks.py``), and the measurement code itself is tested on
an ideal-switch inverter whose delays, slews and energy follow from its
resistors and capacitors (``tests/test_characterise.py``).

Known limits
------------

Leakage is the power of every source, so it includes the gate tunnelling
current of the devices that are on. With A low, the two on PMOS devices of
either inverter tunnel about 42 pW at tt, more than one 0.74 um NMOS leaks
when off (19.5 pW). The stacked inverter's total leakage in that state
(47 pW) is therefore above that of one NMOS device, although its off stack
leaks only 4.8 pW. ``tests/test_hand_checks.py`` keeps the total-leakage
comparison as a listed miss and compares the off networks instead.

The uncontacted mid nodes of the stacked inverter float. After the output
rises, nmid is left near -0.24 V and recovers through MN2, which keeps drawing
a little current from VDD after the window has ended. The stacked inverter's
rise_power at slew 0.2 ns and load 0.02 pF is 6.92 fJ in its 2.23 ns window,
7.04 fJ over 10 ns and 7.17 fJ over 50 ns at tt (second simulation of
``tests/test_hand_checks.py``'s kind, run once while the tests were written).
The leakage of that cell is taken at the DC state of those nodes.

Run time
--------

``.ci/run`` on a clean clone, restricted to two cores with ``taskset -c 0,1``,
took 10 to 11 s of ngspice CPU time for each cell and corner (49 transients
each) and 24 s for the whole characterisation stage. The Liberty files built
with 2 and with 8 workers were equal byte for byte. The architecture allows 36
CPU minutes for the whole library at tt and ss.
