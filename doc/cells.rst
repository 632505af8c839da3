Cells
=====

The library hardens its cells against single-event upsets with the
reduced-sensitive-range (RSR) structure, ported from FD-SOI to the bulk 1.2 V
devices of IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos). Every cell sits on our
own row template (site RhCoreSite, 0.48 x 5.04 um) and carries a substrate
guard bar under VSS and a well guard bar under VDD. A cell is therefore tied
wherever it is placed. Every supply pin is VDD or VSS. Cell names start with
rh\_ and not with sg13g2\_, because signoff takes any sg13g2\_ name for a kit
cell.

The central cells (the two inverters, the RSR tristate inverter and the
low-delay RSR flip-flop) must route in a block before anything else is drawn.
Fill and rh_buf_1 come with them. A gap of two sites in a row breaks NWell
spacing NW.b (0.48 um against 0.62 um), and the flow's repair and clock-tree
steps stop with RSZ-0022 when the library has no buffer. rh_fill_1 on its own
has too little pSD for pSD.k, so it is only placed between gated cells, where
the pSD of the guard bars merges.

=====================  ========================================================================  ==================  =====================
Cell                   Function                                                                  Pins                State
=====================  ========================================================================  ==================  =====================
rh_inv_rsr_1           RSR inverter                                                              A, Y                drawn in this release
rh_inv_stack_1         plain stacked inverter                                                    A, Y                drawn in this release
rh_fill_1, _2, _4, _8  fill of 1, 2, 4 and 8 sites (rails, guard bars and wells only)            none                drawn in this release
rh_buf_1               buffer of two RSR inverters                                               A, X                drawn in this release
rh_tinv_rsr_1          RSR tristate inverter (Z = !A while EN = 1, high impedance while EN = 0)  A, EN, Z            drawn in this release
rh_dff_rsrld_1         low-delay RSR flip-flop, rising edge                                      D, CLK, Q           sized, not drawn
rh_tinv_stack_1        stacked tristate inverter, reference for the hardening study              A, EN, Z            planned
rh_dff_stack_1         stacked flip-flop, reference for the hardening study                      D, CLK, Q           planned
rh_dff_rsr_1           RSR flip-flop with a transmission gate, reference for the study           D, CLK, Q           planned
rh_tdc_delay_1         ring stage of the TDC                                                     A, Y                planned
rh_tdc_latch_1         phase capture latch                                                       D, G, Q             planned
rh_dffr_rsrld_1        low-delay RSR flip-flop with asynchronous clear                           D, CLK, RESET_B, Q  planned
rh_dco_stage_1         ring stage with a 2-bit load trim                                         A, T0, T1, Y        planned
rh_pfd_1               phase-frequency detector                                                  REF, FB, UP, DN     planned
rh_buf_4               buffer                                                                    A, X                planned
rh_tiehi_1             tie high                                                                  HI                  planned
rh_tielo_1             tie low                                                                   LO                  planned
rh_tap_1               guard-ring column in both wells, also the row end cap                     none                planned
\*_hda_1               variants with hardened input stages for high data activity                as the base cell    later release
=====================  ========================================================================  ==================  =====================

Transistor topology
-------------------

Both inverters have four devices. In the stacked inverter each rail reaches Y
through two devices in series, and all four gates are on A. The diffusion
between the two NMOS devices (nmid) and the one between the two PMOS devices
(pmid) are shared and carry no contact. The RSR inverter contacts both middle
diffusions and ties them by metal into one net, mid. The outer devices then
act as an inverter that drives mid from the rails, and the inner devices pass
mid on to Y. In the paper's 65 nm FD-SOI simulations the tie clears the
charge that a strike leaves between the two devices, and an RSR latch survives
strikes at seven times the LET that upsets a stacked latch (Radiation-Hardened
Structure to Reduce Sensitive Range of a Stacked Structure for FDSOI,
section II). How much of that carries over to bulk is what our hardening study
measures.

======  ============  =======  ========================  ======================
Device  Type          Width    rh_inv_stack_1 (D, G, S)  rh_inv_rsr_1 (D, G, S)
======  ============  =======  ========================  ======================
MN1     sg13_lv_nmos  0.74 um  nmid, A, VSS              mid, A, VSS
MN2     sg13_lv_nmos  0.74 um  Y, A, nmid                Y, A, mid
MP1     sg13_lv_pmos  1.12 um  pmid, A, VDD              mid, A, VDD
MP2     sg13_lv_pmos  1.12 um  Y, A, pmid                Y, A, mid
======  ============  =======  ========================  ======================

The RSR tristate inverter puts an enable device between the data stack and Z
on each side. Its data pair on A is an RSR pair with the mid tie, and EN_N
comes from an internal RSR inverter with its own tie, emid. Every device has
the inverters' width for its type.

======  ============  =======  ========================
Device  Type          Width    rh_tinv_rsr_1 (D, G, S)
======  ============  =======  ========================
MN1     sg13_lv_nmos  0.74 um  mid, A, VSS
MN2     sg13_lv_nmos  0.74 um  nz, A, mid
MN3     sg13_lv_nmos  0.74 um  Z, EN, nz
MP1     sg13_lv_pmos  1.12 um  mid, A, VDD
MP2     sg13_lv_pmos  1.12 um  pz, A, mid
MP3     sg13_lv_pmos  1.12 um  Z, EN_N, pz
MN4     sg13_lv_nmos  0.74 um  emid, EN, VSS
MN5     sg13_lv_nmos  0.74 um  EN_N, EN, emid
MP4     sg13_lv_pmos  1.12 um  emid, EN, VDD
MP5     sg13_lv_pmos  1.12 um  EN_N, EN, emid
======  ============  =======  ========================

Every device has L = 0.13 um. The space D between the two gates of a pair is
a cell parameter, at least 0.19 um in a plain stack and 0.43 um in an RSR
pair, which needs room for the contact between the gates. A stacked reference
cell is drawn at the same D as its RSR twin to let the study compare the tie
alone. The study takes D from the layout and not from the parameter.

Low-delay RSR flip-flop
~~~~~~~~~~~~~~~~~~~~~~~

rh_dff_rsrld_1 is the RSRLD flip-flop (Radiation-Hardened Structure to Reduce
Sensitive Range of a Stacked Structure for FDSOI, section III and Fig. 11),
and Q takes D at the rising edge of CLK. Our copy of the paper has lost its
figures, so the netlist follows the text of section III. Two local inverters
make CN and CP from CLK. While CLK is low, the master's input tristate
inverter writes the inverse of D to m1 and the slave holds s1 through its RSR
tristate feedback. When CLK rises, the master's RSR tristate feedback holds
m1, and the master-to-slave tristate inverter drives s1 from m2mid, the tied
middle of the master's RSR inverter. The output inverter drives Q from s1. The
master-to-slave stage takes m2mid and not m2, which we read as the paper's N3
and N2, so it is driven by the outer devices of the RSR inverter, which sit on
the rails, and the RSR structure is kept. The slave's RSR inverter and
feedback hang off s1 and are not in the path from D to Q. The paper gives
these two choices as the reason why RSRLD is faster than the stacked
flip-flop.

======  ============  =======  ========================
Device  Type          Width    rh_dff_rsrld_1 (D, G, S)
======  ============  =======  ========================
MN1     sg13_lv_nmos  0.74 um  CN, CLK, VSS
MP1     sg13_lv_pmos  1.12 um  CN, CLK, VDD
MN2     sg13_lv_nmos  0.74 um  CP, CN, VSS
MP2     sg13_lv_pmos  1.12 um  CP, CN, VDD
MN3     sg13_lv_nmos  0.74 um  na, D, VSS
MN4     sg13_lv_nmos  0.74 um  m1, CN, na
MP3     sg13_lv_pmos  1.12 um  pa, D, VDD
MP4     sg13_lv_pmos  1.12 um  m1, CP, pa
MN5     sg13_lv_nmos  0.74 um  m2mid, m1, VSS
MN6     sg13_lv_nmos  0.74 um  m2, m1, m2mid
MP5     sg13_lv_pmos  1.12 um  m2mid, m1, VDD
MP6     sg13_lv_pmos  1.12 um  m2, m1, m2mid
MN7     sg13_lv_nmos  0.42 um  m1fmid, m2, VSS
MN8     sg13_lv_nmos  0.42 um  nb, m2, m1fmid
MN9     sg13_lv_nmos  0.42 um  m1, CP, nb
MP7     sg13_lv_pmos  0.42 um  m1fmid, m2, VDD
MP8     sg13_lv_pmos  0.42 um  pb, m2, m1fmid
MP9     sg13_lv_pmos  0.42 um  m1, CN, pb
MN10    sg13_lv_nmos  0.74 um  nc, m2mid, VSS
MN11    sg13_lv_nmos  0.74 um  s1, CP, nc
MP10    sg13_lv_pmos  1.12 um  pc, m2mid, VDD
MP11    sg13_lv_pmos  1.12 um  s1, CN, pc
MN12    sg13_lv_nmos  0.42 um  s2mid, s1, VSS
MN13    sg13_lv_nmos  0.42 um  s2, s1, s2mid
MP12    sg13_lv_pmos  0.42 um  s2mid, s1, VDD
MP13    sg13_lv_pmos  0.42 um  s2, s1, s2mid
MN14    sg13_lv_nmos  0.42 um  s1fmid, s2, VSS
MN15    sg13_lv_nmos  0.42 um  nd, s2, s1fmid
MN16    sg13_lv_nmos  0.42 um  s1, CN, nd
MP14    sg13_lv_pmos  0.42 um  s1fmid, s2, VDD
MP15    sg13_lv_pmos  0.42 um  pd, s2, s1fmid
MP16    sg13_lv_pmos  0.42 um  s1, CP, pd
MN17    sg13_lv_nmos  1.12 um  Q, s1, VSS
MP17    sg13_lv_pmos  1.12 um  Q, s1, VDD
======  ============  =======  ========================

We sized the flip-flop for the least D-to-Q at tt into 4 fF by trying a
handful of sizings, listed below, with ``python -m rhcells.characterise.flipflop
--sizings``. Both feedback tristates and the slave's RSR inverter are 0.42 um
on both sides, as the feedback devices of the kit's sg13g2_dfrbpq_1 are. That
unloads m1, m2 and s1 and gives most of the gain. The output NMOS is 1.12 um,
which speeds the falling Q until both edges of D take about the same time.
Every other device keeps the inv_1 widths, because narrower clock inverters, a
narrower input tristate and a wider master-to-slave NMOS each made the worse
edge slower. Note the area cost. Our generator lets two neighbouring devices
share a diffusion only at equal widths, and the 0.42 um feedback devices meet
the wider input and master-to-slave devices at m1 and s1. If that costs too
much, narrowing only the slave's RSR inverter keeps the widths at m1 and s1
equal and gives 341.7 ps.

===================================================================  ========  =========  ========  ==========
Sizing (every other device 0.74 um NMOS, 1.12 um PMOS)               D rising  D falling  Worse     Width step
===================================================================  ========  =========  ========  ==========
inv_1 widths everywhere                                              362.8 ps  357.3 ps   362.8 ps  none
clock inverters 0.42 um NMOS, 0.64 um PMOS                           389.6 ps  358.5 ps   389.6 ps  none
slave RSR 0.42 um                                                    341.7 ps  328.1 ps   341.7 ps  none
slave RSR and slave feedback 0.42 um                                 322.5 ps  323.5 ps   323.5 ps  s1
slave RSR and slave feedback 0.42 um, output NMOS 1.12 um            329.8 ps  317.7 ps   329.8 ps  s1
both feedbacks 0.42 um                                               316.8 ps  337.5 ps   337.5 ps  m1, s1
both feedbacks and slave RSR 0.42 um                                 295.6 ps  308.0 ps   308.0 ps  m1, s1
both feedbacks and slave RSR 0.42 um, master-to-slave NMOS 1.12 um   279.8 ps  315.4 ps   315.4 ps  m1, s1
both feedbacks and slave RSR 0.42 um, output NMOS 1.12 um (chosen)   303.0 ps  302.1 ps   303.0 ps  m1, s1
both feedbacks, slave RSR and input 0.42 um, output NMOS 1.12 um     337.7 ps  425.6 ps   425.6 ps  s1
===================================================================  ========  =========  ========  ==========

The width step names the nets where a feedback device meets a wider device,
so that the two cannot share their drain.

D-to-Q is the setup time plus CLK-to-Q. The testbench moves D's 50 %
crossing from 60 to 300 ps ahead of CLK's in 2 ps steps, one transient each,
and takes the least delay from D's 50 % crossing to Q's. Each cell and corner
is one ngspice deck that loads the models once and steps the data time with
``alterparam`` and ``reset``. CLK and D have a slew of 100 ps (20 to 80 %), a
point of our own grid and close to the kit Liberty's 96.6 ps index, and Q
drives 4 fF. A setup time counts only if Q still holds the new level at the
end of a 2 ns high phase of CLK. A least at either end of the sweep stops the
run with an error, as does any measure that ngspice fails to produce.
tests/test_flipflop_bench.py checks our least with D rising against two
transients written out in full, one at the setup time found and one at a
setup time 30 % longer.

The long high phase is there because the master of our flip-flop resolves
slowly near its capture boundary. In transients that held CLK high, run
outside this testbench, m1 stayed near its switching threshold for more than
2 ns after the edge when D came within a few ps of our least, while Q already
showed the new level, and Q fell back once the master settled to the old one.
A falling edge of CLK before that reopens the master to D and hides it. Our
CLK-to-Q hardly grows towards that boundary, so our least lies at the first
setup time that passes the 2 ns check (102 ps with D rising and 98 ps with D
falling in the run below). With CLK held high, Q still fell back about 4 ns
after the edge at 102 ps, so the first setup time that captures for good lies
above it, and our D-to-Q may be optimistic by about one 2 ps step. The kit's
least lies 22 ps (D rising) and 26 ps (D falling) past its first capturing
setup time, where this does not arise.

``make dff-compare`` runs the comparison and writes
``build/dff-compare/report.txt``. Both cells ran on their schematic netlists
(cells/rh_dff_rsrld_1.spice and the kit's sg13g2_stdcell.spice, with RESET_B
of sg13g2_dfrbpq_1 tied high) and not on an extracted layout, because our
flip-flop is not drawn yet.

========================  ========  =========  ============
Cell                      D rising  D falling  Worse
========================  ========  =========  ============
rh_dff_rsrld_1            303.0 ps  302.1 ps   303.0 ps
sg13g2_dfrbpq_1           333.8 ps  317.6 ps   333.8 ps
Ratio, ours to the kit's                       0.91
Target                                         at most 1.25
========================  ========  =========  ============

The target is met on the schematic, where our flip-flop is 9 % faster than
the kit's. The layout will add the capacitance of its wiring at m1, m2mid and
s1, so the comparison must be repeated on the extracted netlist once the cell
is drawn.

Rules for the TDC cells
-----------------------

The TDC measures a pulse with a ring oscillator and a counter. The counter of
rh_dffr_rsrld_1 flip-flops counts ring periods, rh_tdc_latch_1 cells latch
the ring phases, and the width is count x period + phase x LSB. The LSB is
one stage delay, and a ring of N stages has a period of 2N LSB. The counter is
cleared before each measurement, which also removes an upset that hit it
while idle, and a count that reaches 2^n is flagged as out of range. None of
the TDC cells is drawn yet and nothing here has been simulated. The rules
below are what the parts must meet when they are drawn.

Ring stages
~~~~~~~~~~~

Every measurement must start from the same ring state. The ring therefore
contains a stage with a static gate input, which drives the stage output to a
fixed level while the gate is low. The idle pattern of every ring node follows
from that level, is stated with the cell, and the phase decoder works from it.
The gate rises with the pulse and stays high past the end of the pulse until
the capture below has settled.

A tristate stage does not meet this rule. With rh_tinv_rsr_1 in the ring and
EN on the pulse, Z floats at its last level, so consecutive measurements start
on opposite edges and one latched pattern stands for two widths half a period
apart. At 125 C the floating node also drifts by leakage, and a strike on it
changes the start of the next measurement, which clearing the counter does not
undo. rh_tdc_delay_1 and rh_dco_stage_1 have no gate input as listed, and the
library has no NAND or NOR, so the pins in the table will change when the
gated stage is drawn.

Capture and counters
~~~~~~~~~~~~~~~~~~~~

The ring keeps running past the end of the pulse. At the falling edge of the
pulse the phases are captured together with the values of two counters clocked
half a ring period apart, and the phase selects the counter that was not
switching at that moment. A single counter fails near a counted edge. Take a
9-stage ring (18 LSB period) whose stage 1 falls at 0, 18 and 36 LSB. A pulse
that ends at 36 LSB cuts the third fall to a runt, and the latches and the
counter can judge the runt differently. The reading is then 18 LSB (phase 0,
fall not counted) or 53 LSB (phase 17, fall counted) where about 36 LSB is
right, and no fixed offset corrects both.

The TDC testbench presets the counter with ``.ic``, measures pulses of 3.4
and then 1.0 periods, sends one pulse past the range, and sweeps the pulse
width across one full ring period. Every reading in range must be within
1 LSB of the pulse width.

Phase-frequency detector
~~~~~~~~~~~~~~~~~~~~~~~~

rh_pfd_1 must be static. Each half stores two bits, its output and whether
the present high level of its clock has been used. After a reset with REF
still high, UP must stay low until the next rising edge of REF. Each of the
four bits is held in an RSR storage loop, and the reset is generated inside
the cell. The loops alone take 32 devices before any input, clock or reset
device, and the compact PFD of about 20 devices in the plan is dropped. A cell
that small keeps its state on floating nodes, which a small strike flips and
which leak away at 125 C with a slow or stopped REF, while logic and Liberty
checks at normal clock rates still pass. The generator's model and the CI
budget are sized for the real device count, and the cell stays pending
(unbuilt:cell:rh_pfd_1) until it solves.

Area and timing
---------------

The tables set our cells beside the kit's at the typical corner (tt, 1.2 V,
25 C). Our figures come from one characterisation of the extracted netlists of
this release (``python -m rhcells.characterise`` on the layouts drawn at the
recipe widths of doc/generator.rst), read by ``python -m
rhcells.characterise.compare``. The kit's come from its own
``sg13g2_stdcell_typ_1p20V_25C.lib``, read by the same command. Our areas
agree with the lvs figure (CELL.area_um2) of ``signoff run
signoff/central.toml`` on the same build. The fanout-of-4 delay is the mean
of rise and fall into four times the cell's own input capacitance on A, at
the input slew that a chain of such stages settles to.

===============  ===========  ==========  =========  ========  =============  ============
Cell             Size (um)    Area (um2)  FO4 delay  FO4 slew  A capacitance  Leakage mean
===============  ===========  ==========  =========  ========  =============  ============
rh_inv_stack_1   1.92 x 5.04  9.68        216 ps     170 ps    5.65 fF        51.7 pW
rh_inv_rsr_1     1.92 x 5.04  9.68        290 ps     223 ps    7.56 fF        80.6 pW
sg13g2_inv_1     1.44 x 3.78  5.44        61 ps      53 ps     2.87 fF        63.0 pW
===============  ===========  ==========  =========  ========  =============  ============

Each of our inverters has two devices in series on each side and twice the
gate area of inv_1 on its input, so a fanout-of-4 stage is three to four
times slower. The RSR inverter is 34 % slower than the stacked one and has
34 % more input capacitance. We have not split that difference by cause. The
likely ones are the contacted mid diffusion and its Metal1, which the stacked
inverter leaves out, and the full-swing mid node, which adds Miller charge
through the gate overlap of all four devices. Both inverters were drawn
again by the two-model generator, and their wiring, and so their input
capacitance and delay, moved against the first release (191 ps and 264 ps,
5.02 fF and 6.94 fF). The RSR inverter was drawn once more when the
generator began to keep pin access points clear of the cell's Metal2
(doc/blocks.rst), which moved it by about 1 ps and 0.02 fF, and again when the
placement steps of doc/generator.rst changed the search, which moved the stacked
inverter to 211 ps and 5.57 fF (from 217 ps and 5.68 fF) and the RSR inverter to
268 ps and 7.03 fF (from 257 ps and 6.78 fF). The constructive hint that now
keeps the poly band (doc/generator.rst) gave the RSR inverter another
placement at the same 5 sites, at 258 ps and 6.80 fF. With the diffusions at
the rails and the Via1 landing of doc/generator.rst (Routing room) the RSR
inverter fits the stacked one's 4 sites, and its wiring is denser there: its
input capacitance rose from 6.80 to 7.56 fF and its fanout-of-4 delay, into
that larger load, from 258 to 290 ps. The stacked inverter kept its width and
moved to 216 ps and 5.65 fF. Our leakage is the power of every
source, the input's gate current included. The kit's Liberty does not say
how its leakage was taken, so that column compares orders of magnitude only.

The RSR tristate inverter stands beside the kit's sg13g2_einvn_2, whose
enable is active low (TE_B). Z's capacitance is taken with the driver off.

===============  ===========  ==========  =========  ========  =============  =============  ============
Cell             Size (um)    Area (um2)  FO4 delay  FO4 slew  A capacitance  Z capacitance  Leakage mean
===============  ===========  ==========  =========  ========  =============  =============  ============
rh_tinv_rsr_1    4.32 x 5.04  21.77       439 ps     351 ps    7.60 fF        2.64 fF        172 pW
sg13g2_einvn_2   4.32 x 3.78  16.33       60 ps      53 ps     4.08 fF        6.00 fF        240 pW
===============  ===========  ==========  =========  ========  =============  =============  ============

The tinv takes 1.3 times the kit's area. Its data path has three devices in
series on each side at the _1 widths, where einvn_2 has two at its _2 widths,
so its A to Z delay into four of its own inputs is about seven times longer.
Its Z capacitance is lower because Z touches one drain on each side, where
einvn_2 has wider devices. The generator proves 9 sites least, with Metal2
along the tracks only (doc/generator.rst, Routing room). The cell was drawn at
12 sites until the placement steps of doc/generator.rst found 10, which lowered
A's capacitance from 8.46 to 6.80 fF and the fanout-of-4 delay, into that
smaller load, from 493 to 401 ps. At 9 sites A's capacitance is 7.60 fF and
the delay 439 ps.

The buffer stands beside the kit's sg13g2_buf_1. It is two RSR inverters at
the inverters' sizes, each with its own mid tie, in 6 sites where two
rh_inv_rsr_1 side by side take 8. Its fanout-of-4 delay drives four of its
own inputs from the second stage, with the first stage loaded only by the
second.

===============  ===========  ==========  =========  ========  =============  ============
Cell             Size (um)    Area (um2)  FO4 delay  FO4 slew  A capacitance  Leakage mean
===============  ===========  ==========  =========  ========  =============  ============
rh_buf_1         2.88 x 5.04  14.52       407 ps     226 ps    7.26 fF        161 pW
sg13g2_buf_1     1.92 x 3.78  7.26        83 ps      43 ps     2.26 fF        110 pW
===============  ===========  ==========  =========  ========  =============  ============

The buffer's leakage is twice the inverter's (161 against 80.6 pW), as two
copies of the inverter should give. Its input capacitance is 0.3 fF below
rh_inv_rsr_1's (7.26 against 7.56 fF), because its first stage is wired
differently. It was 389 ps and 7.60 fF at 8 sites, before the diffusions
moved to the rails. It is 4.9 times slower than buf_1 and takes 2.0 times its
area. The generator proves 6 sites least, with 5 infeasible.

Before the diffusions moved to the rails, the solver proved four sites
infeasible for the RSR inverter, whose mid net must also cross the gap between
the wells, where A has its gate contact. The rows freed between the diffusions
now carry it, and the inverter routes at 4 sites.
