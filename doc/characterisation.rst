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
signoff cannot disagree on them. The fast corner, fast_1p32V_m40C, follows
when the CI budget allows it.

The slow corner is taken at 125 C. At ss and 1.08 V these cells are slower
cold than hot, so slow_1p08V_125C does not bound delay for a chip that runs
below 125 C. No cold slow corner is characterised.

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
0.16 pF. The slews cover what the inverters and the buffer make into that
range: their rising outputs reach 2.04 ns at most at 0.16 pF at ss, so the
slew index ends at 2.2 ns and ``max_transition`` of every input is 2.2 ns.
The rising Z of rh_tinv_rsr_1 reaches 3.06 ns at 0.16 pF at ss, in the A arc
and in the enable arc, past the index, so the 2.2 ns ``max_transition`` of
the inputs it drives limits its load before ``max_capacitance`` does (figures
from the committed slow_1p08V_125C Liberty).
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

Three-state outputs
-------------------

A recipe marks an output as three-state with a ``[three_state]`` table that
gives, for each such output, the Liberty condition under which it floats. The
RSR tristate inverter has ``Z = "!A"`` under ``[function]`` and ``Z = "!EN"``
under ``[three_state]``, so Z follows !A while EN is high and floats while EN
is low. The Liberty follows the kit's sg13g2_einvn_2 and sg13g2_ebufn_2 in the
typical kit Liberty, and the characteriser writes these groups on such a pin:

======================  ===========  ==================  ======================================
Group                   Related pin  Sense (tinv)        Tables
======================  ===========  ==================  ======================================
combinational           A            negative_unate      delays, slews and energy, with EN high
three_state_enable      EN           positive_unate      cell_rise is Z to 1, cell_fall Z to 0
three_state_disable     EN           negative_unate      cell_rise is 0 to Z, cell_fall 1 to Z
======================  ===========  ==================  ======================================

The pin also carries ``three_state``, and a ``capacitance`` with its
``rise_capacitance`` and ``fall_capacitance`` measured with the driver off.
The senses are those that OpenSTA derives from the condition, so an active-low
enable such as the kit's TE_B gets the opposite pair. Leakage is written for
every input state, as for any cell.

Side states
~~~~~~~~~~~

The data arc is simulated only in the input states that keep the output
driven, which for the tinv is EN high. An enable input is simulated in every
state of the other inputs. For the tinv, A low gives the Z to 1 tables and A
high the Z to 0 tables. Where several states give the same table, delays and
slews take the slowest and energies the mean, as for any arc.

Enable
~~~~~~

The enable delay runs from the 50 % crossing of EN to the 50 % crossing of Z,
and the slew is Z's 20 to 80 % time, into the table's load. The output must
start at the other rail, as signoff's arcs check starts it. Each three-state
output therefore has a hold switch (1 Ω on, 1 PΩ off) to a source of its own.
The switch is open in the operating point, so the output and the cell's inner
nodes float to their DC state, closes at 5 ps to take the output to the other
rail and opens again at 45 ps, before the ramp starts at 50 ps. The
characteriser checks that the output is within 1 % of the other rail when the
ramp starts. On the extracted tinv, Z creeps back towards its floating level
at about 3 mV/ps once let go into 1 fF, so an earlier release at 25 ps left it
13 mV (1.1 %) off the rail and failed that check. We first held the output from time zero, which put the tinv's
floating inner nodes, probably nz between XMN2 and XMN3, in another DC state,
and the enable rise delays came out about 4 ps above signoff's at the fastest
slews. With the output floating in the operating point, the enable delays and
slews of the table points that signoff picked agree with it within 0.8 % at
both corners.

An enable input can turn its driver on before it reaches 50 % itself. In the
tinv, EN drives XMN3 directly, so with a 2.2 ns slew and a 1 fF load Z falls
127 ps before EN crosses 50 % at tt. Enable and disable delays may therefore
be negative, but not by more than half the input ramp, since an output that
moved before its input did points to a broken measurement. A combinational
delay must still be positive.

Disable
~~~~~~~

A released output on a capacitive load does not move, so no voltage threshold
marks the disable. We measure it with the output clamped at the other rail
through the hold switch, as if another driver held the net there. The cell
drives a steady current into the clamp, and the disable delay runs from EN's
50 % crossing to the point where that current has fallen to 10 % of its value
just before the edge. That is the time a driver needs to let go of a shared
net, which is what a disable arc stands for in timing. The clamp absorbs the
load, so the load plays no part. Each disable table therefore holds one value
per input slew, repeated over the loads, which is the shape of the kit's own
disable tables. A released output makes no edge of its own, so the transition
tables repeat the delay, as the kit's do. OpenSTA warns about a disable arc
without transition tables.

We took 10 % rather than 50 % of the current because XMN3 is gated by EN
itself. At slow slews its current halves well before EN crosses 50 %, so a 50
% point gave disable delays of up to -840 ps at tt. The delay ends at the last
time the current crosses 10 %. At the fastest slews the EN edge also couples
into the clamped output, most likely through the overlap capacitance of XMN3
and XMP3, and that current can take the total through the 10 % level early,
once or more. With the first crossing the tinv's 1 to Z delay at 0.02 ns and
ss came out at -15 ps. With the last one every disable delay of the tinv is
positive at both corners. The characteriser checks that the current flows in
the expected direction before the edge and has fallen below 1 % of it at the
end of the window.

Signoff's arcs check does not simulate disable arcs. Run on the tinv's
schematic netlist, it notes "entry types that are not simulated:
three_state_disable", so the definition above is ours, and our own tests hold
it to hand values.

The tinv's disable delays on its schematic netlist, in ps:

==================  ======  ======  ======  ======  ======  ======  ======
Slew (ns)           0.02    0.05    0.1     0.2     0.45    1.0     2.2
==================  ======  ======  ======  ======  ======  ======  ======
0 to Z, tt          17      40      11      10      13      25      60
1 to Z, tt          73      84      106     139     198     278     396
0 to Z, ss          17      42      70      15      13      14      26
1 to Z, ss          113     123     144     190     271     387     549
==================  ======  ======  ======  ======  ======  ======  ======

The 0 to Z rows are not monotonic at the three fastest slews, where the
coupled current and the driver's own are of a size. We keep these values as
measured and count them among the known limits below.

Output capacitance
~~~~~~~~~~~~~~~~~~

The capacitance of a three-state output is measured in every input state that
turns its driver off. The hold switch forces a ramp at slew point 4 onto the
output, and the charge over each edge, less the load's charge at load point 1,
is divided by the supply. The states are averaged. Over a whole swing the
charge going up equals the charge coming back, so rise and fall capacitance
differ only by the small share of charge that the window does not see. On
the extracted netlist, which the Liberty describes, the tinv's Z has 2.64 fF
at tt (``capacitance`` of pin Z in the committed typical Liberty, printed by
``python -m rhcells.characterise.compare --tristate --ours
views/lib/rh_sg13g2_typ_1p20V_25C.lib``).

Energy
~~~~~~

Liberty ties the internal energy of an output pin to that output's
transitions, and a disable makes none. The enable tables therefore carry the
energy of a whole enable and disable cycle, that is the enabling window plus
the disabling window of the same side state and grid point, each less its
leakage and, where the output rises, the load's C x VDD². Signoff's arcs check
compared only A's energy in our runs. With A's energy tables taken out of a
copy of the Liberty, it noted that no allowed input sequence shows the energy
of Z, so EN's energy is for our own tests to bound.

Deck
~~~~

A deck with a three-state output runs with ``.option method=gear``. With the
default trapezoidal method, the output clamped through the 1 Ω switch rang
from step to step, because its time constant is far below any step. In the
switch fixture the clamp current still read 3 % of its value after the
release. The decks of cells without three-state outputs are unchanged. For the
tinv a deck holds 163 transients, 147 on the grid, 14 for the disable delays
and 2 for the output capacitance, and took 74 to 77 s of ngspice CPU time per
corner.

Verilog
~~~~~~~

A three-state output becomes a ``bufif0`` with the function as its data and
the three-state condition as its control, so the model floats exactly when
Liberty says it does. The enable pin's specify path has six delays, in
Verilog's order 0-1, 1-0, 0-z, z-1, 1-z and z-0. The edges into and out of z
come from the enable and disable tables at the same grid point as every other
delay, and 0-1 and 1-0 repeat the enable's. Yosys reads this form without a
warning, while an ``assign`` with ``1'bz`` draws one.

Tests
~~~~~

``tests/test_three_state.py`` checks the figures on ``tc_switch_tinv``, an
ideal-switch tinv. Its pull-up and pull-down switches each have a 1 Ω enable
switch in series, EN reaches them through 100 ps and 25 ps RC delays, and an
inner node of 4 fF is charged from VDD while the pull-up is disabled. The
enable delays follow from the RC lag of the ramp plus ln 2 times the pull
resistance and the load, the disable delays from the RC lag alone, Z's
capacitance is its 2 fF, and the enable energy holds both the 2 fF and the
inner node's 4 fF.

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

The disable delays of a three-state output at the fastest slews include the
current that the enable edge couples into the clamped output, so the tinv's
0 to Z tables are not monotonic below 0.2 ns. Signoff does not simulate
disable arcs, so nothing outside our own tests bounds these values.

Run time
--------

``.ci/run`` on a clean clone, restricted to two cores with ``taskset -c 0,1``,
took 10 to 11 s of ngspice CPU time for each cell and corner (49 transients
each) and 24 s for the whole characterisation stage. The Liberty files built
with 2 and with 8 workers were equal byte for byte. The architecture allows 36
CPU minutes for the whole library at tt and ss.
