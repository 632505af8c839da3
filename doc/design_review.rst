Design review
=============

Before any design work the plan was given to reviewers who saw only the
requirements and the plan. They worked concrete cases through it with the
kit's rule values, recomputed its budgets and reported only the faults they
could show. The plan was changed for each fault. Three rows about the TDC
ring and the PFD come from a second review of the TDC part of the plan, done
the same way. The last five come from a review of the change to two
generator models, by one reviewer who saw only the requirements and the
changed plan. The seven rows after those come from a review of recipe widths
and the flip-flop's staging (findings 14 to 17) and from three single-reviewer
readings of the generator rows that the plan added for cells past ten devices
(findings 18 to 20), each reviewer seeing only the requirements and the plan.
The seven after those come from a review of the placement steps as built, by
one reviewer who saw only the requirements, the plan and the generator
document's account of the change. The last nine come from two readings of the
plan after its routing room (diffusions at the rails, Metal2 both ways) and
composed cells were written, each by one reviewer who saw only the
requirements and the plan, and from one probe of the flip-flop's stages
(findings 21 to 29).
Nothing was simulated for the TDC rows because the TDC cells do not exist yet.

The table records no results. Its last column names the test or run that
covers each case and, where the part is not built yet, says so and gives the
row of the pending list that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 32 8 32 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - The central block cannot get through the flow. With only the central cells in the Liberty, repair_design stops with RSZ-0022 because there is no buffer, and clock-tree synthesis has none either. Before that, Yosys's ``check -assert -mapped`` rejects the tristate bus (two Z pins on one net), and the floorplan asks for a tie cell.
     - high
     - rh_buf_1 joins the central set. The central netlist goes in through SYNTH_NETLIST_FILES, and the block sets SKIP_REPAIR_TIE_FANOUT and DONT_BUFFER_PORTS. Two more steps emptied the block on its first runs: the floorplan's ``eliminate_dead_logic`` kept one driver per bus and removed 165 of the 180 instances, and timing-driven placement began by removing all 20 rh_buf_1. Every instance is now held by a dont-touch through the floorplan, and placement is not timing-driven (doc/blocks.rst).
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1`` at commit f044294: the central block, with every row cell of signoff/central.toml, reached 6_final.odb, and signoff's routed check passed on it (KLayout DRC clean, LVS 992 devices match). The block runner fails when the final database holds fewer instances of a cell than the netlist, and ``tests/test_platform.py`` covers it and the platform writer on missing and garbled views.
   * - A 0.085 um grid meets the Metal2 tracks (x = 0.24 + 0.48k) only at every 17th track, first at x = 4.08 um. Neither inverter then has a Via1 point, so two access points per pin cannot be met. Cell edges at multiples of 0.48 um are off that grid, and the 0.42 um Metal1 tracks miss the gate contact slot (y = 2.12 to 2.50 um).
     - high
     - Devices and Metal1 on a 0.08 um grid in x (site 6 steps, track offset 3 steps). Metal2 and Via1 only on the tracks, every y on a 0.03 um grid, and the template snapped to both.
     - ``tests/test_template.py::test_template_on_grid``, ``tests/test_generator.py::test_metal2_and_via1_on_tracks`` and ``tests/test_generator.py::test_pins_have_two_access_points``. In the central block the router reached every pin by Via1, with no pin left without an access point, once the generator kept the access points clear of the cell's own Metal2 (``tests/test_rules.py::test_access_point_keeps_other_metal2_away``, doc/blocks.rst).
   * - A cell whose solve ran out of its count stopped the build. ``make check`` then failed before signoff read the pending list, and the central block could not reach an open sign-off.
     - high
     - An unsolved cell gets a status file and no views, and the build goes on. The solve is deterministic, so the cell stays an unbuilt pending row until it solves. A missing or garbled status file fails the build.
     - ``tests/test_build.py::test_unsolved_cell_gets_status_and_no_views`` and ``tests/test_build.py::test_garbled_status_fails_build``.
   * - On 2 cores the planned stages added up to 74 minutes. Cutting the solver count or the bisection steps on small machines changes the flip-flop's LEF and moves setup and hold by 0.7 to 12 ps, while the rebuilt check allows 0.5 ps.
     - high
     - The budget is set for 2 cores at 51 minutes, with one configuration for every machine. A stage that grows is cut in its own work, the same on every machine.
     - ``.ci/run`` prints every stage's time. ``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 21 min 34 s at commit f044294: install 22 s, unit tests 216 s, generation 838 s (653 s of CPU for rh_tinv_rsr_1), extraction 3 s, characterisation 95 s, the block with its platform 76 s and sign-off 44 s. That is inside the 50 minutes, but generation is twice its 7-minute line (doc/generator.rst). The rebuilt check there found the LEF, Liberty and Verilog equal to the committed views, which came from builds with one cell per two cores and a characterisation on six workers. A run in an earlier session, at commit a085b53, took 30 min 8 s.
   * - Characterisation needs about four times its budget. One deck per point gives about 8,300 decks at tt and ss, or 179 core-minutes against a 10-minute stage on 8 cores. Loading the models dominates short runs (a 2.5 ns transient of the extracted flip-flop took 0.95 s).
     - high
     - One deck per job loads the models once and steps its points with alter and reset. Setup and hold searches start from the result at the neighbouring slew and take a fixed number of steps.
     - ``tests/test_characterise.py::test_central_set_jobs_and_model_loads`` counts eight jobs for the central set, each one deck that loads the models once and runs 49 transients (163 for the tristate inverter). ``.ci/run`` on a clean clone under ``taskset -c 0,1`` characterised the four cells at tt and ss in 95 s at commit f044294, and its rebuilt check found the Liberty equal to the committed one, built on six workers.
   * - The budget had no line for the hardening study, which runs in every CI run. About 9,400 runs for the study cells at two corners (over 200 core-minutes), and the two-node stage had no bound.
     - high
     - One deck per search, stepping the charge with alterparam and reset. The sign-off rows hold at tt with the reason written, and the two-node stage takes the two devices of each stack. ``make study`` runs ss and the two-node stage outside CI.
     - Comes with the study, which is not built yet. A unit test counts the study's jobs, and CI prints the stage time.
   * - The TDC counter cannot start from zero because no cell had a reset. With a 7-stage ring (14 LSB period) a 4-bit counter that powers up at 11 reads a 20 LSB pulse as 174 LSB, and an upset in the idle counter spoils every later reading.
     - medium
     - The counter is built from rh_dffr_rsrld_1, the low-delay RSR flip-flop with asynchronous clear, and is cleared before each measurement. A count that reaches 2^n is flagged as out of range.
     - Comes with the TDC, which is not built yet. The TDC bench presets the count with ``.ic``, measures pulses of 3.4 and then 1.0 periods to within 1 LSB, and sends one pulse past the range. Pending rows ``unbuilt:cell:rh_dffr_rsrld_1`` and ``unbuilt:block:tdc``.
   * - The flip-flop's model is large. Its routing alone is about 4,575 edges for 17 nets, near 286,000 Booleans for one worker, and a PFD of two such flip-flops would have about 68 devices.
     - high
     - The 0.08 um grid, deterministic multi-worker CP-SAT with fixed workers and counts, and a deterministic hint. The compact PFD of about 20 devices in this fix was dropped after the third TDC case below.
     - Comes with the flip-flop, which is not built yet. CI's generation stage solves rh_dff_rsrld_1 on two cores and records its status and gap. Pending row ``unbuilt:cell:rh_dff_rsrld_1``.
   * - rh_fill_1 on its own breaks pSD.k, with 0.173 um² of pSD against 0.25 um².
     - none
     - Not a fault. signoff does not check a cell without gates on its own. It places the cell between two copies of the narrowest gated row cell, where the pSD of the guard bars merges.
     - The drc item of rh_fill_1 in ``signoff run signoff/central.toml``.
   * - The TDC can be one ring period wrong when the pulse ends on a counted edge. In a 9-stage ring (18 LSB period) stage 1 falls at 0, 18 and 36 LSB. A pulse ending at 36 LSB cuts the third fall to a runt, which the phase latches and the counter judge separately. The result is 18 LSB (phase 0, fall not counted) or 53 LSB (phase 17, fall counted) instead of about 36, and no fixed offset corrects it.
     - high
     - The ring keeps running past the end of the pulse. At that edge the phases and two counters clocked half a period apart are captured, and the phase selects the counter that has settled. A bench sweeps the pulse width across a full period.
     - Comes with the TDC, which is not built yet. Pending rows ``unbuilt:block:tdc`` and ``unbuilt:tdc:lsb``.
   * - No cell can stop the ring in a known state. rh_tdc_delay_1 and rh_dco_stage_1 have no enable, and the library has no NAND or NOR. rh_tinv_rsr_1 as a gated stage leaves Z floating at its last level, so successive measurements start on opposite edges and the same latched pattern stands for widths half a period apart. At 125 C the floating Z drifts by leakage, and a strike on it flips the next start, which clearing the counter does not repair.
     - high
     - The ring contains a stage with a static gate input that drives its output to a fixed level while that input is low. The idle pattern of the ring is stated, and phases are decoded from it.
     - Comes with the TDC delay cell, which is not built yet. Pending rows ``unbuilt:cell:rh_tdc_delay_1`` and ``unbuilt:block:tdc``.
   * - A PFD of about 20 devices cannot hold its state statically. Each half stores its output and whether the present high level of its clock has been used, so the PFD stores four bits. Four loops of plain inverters take 16 devices and four loops of RSR inverters take 32, before any input, clock or reset device. A 20-device PFD keeps state on floating nodes, which a small strike flips and which leak away at 125 C with a slow or stopped REF, while logic and Liberty checks at normal clock rates still pass.
     - high
     - The PFD is static, with RSR storage loops and an internal reset. The generator's model and the CI budget are sized for its real device count, and the cell stays pending until it solves.
     - Comes with the PFD, which is not built yet. Pending row ``unbuilt:cell:rh_pfd_1``.
   * - A cut written on orders and flips removes routable placements. When the first placement of a width fails at one crowded column, the same orders and flips with a spare site moved into that column's diffusion break can gain a Metal2 track and route, and a cut on orders and flips removes both, at that width and every wider one. The status would then claim a least width that was never proved.
     - high
     - The cut excludes exactly the placement proved unroutable (gate columns, flips, shares and breaks, at its width). A cut on flips and shares alone is added only when the whole-cell routing model with the columns and band left free is infeasible, which holds for every column assignment.
     - ``tests/test_search.py::test_moved_break_routes_where_the_first_does_not`` (tc_wide_break at five sites, unroutable with its second inverter at column 22 and routed at 21, and no cut on flips and shares follows; tc_break, where it was first shown, routes every such placement since the template put the diffusions at the rails) and ``tests/test_search.py::test_cut_excludes_exactly_one_placement``.
   * - The whole-cell fallback has no bound. Rebuilt for each placement whose windowed routing fails, it takes minutes of Python for a flip-flop, and five cells of that size with four fallbacks each overrun the generation line.
     - high
     - The whole-cell routing model of a width is built once, and each placement is fixed on it by assumptions. Every build and solve is charged to a fixed count, now one for each width, and the placements of a width are bounded by a count.
     - ``tests/test_search.py::test_status_records_builds_solves_and_placements`` reads the builds, solves and placements in the status of every test cell, and ``tests/test_search.py::test_placement_count_runs_out`` and ``tests/test_search.py::test_undecided_width_goes_on`` run the counts out. CI prints the generation stage on 2 cores.
   * - The plan's routing rules left out the Metal2 enclosure of Via1. Two nets ending on one Metal2 track with end vias at y = 1.26 and 1.68 um meet V1.b, but with the 0.05 um end caps of M2.c1 their ends are 0.13 um apart and fail M2.b.
     - medium
     - M2.c and M2.c1 are in the routing rules, and other nets on a track keep two rows apart, where their capped ends are 0.53 um apart.
     - ``tests/test_rules.py::test_metal2_spacing_rejects`` (two nets ending on neighbouring points of one track, in both orders) and ``tests/test_rules.py::test_metal2_spacing_accepts``.
   * - The selected counter can still be rippling. A ring of N stages has a period of 2N LSB, so the selected counter's last edge is at least N LSB old, while an n-bit ripple counter settles in about n x (t_cq + t_inv), about 5 LSB a bit. With N = 31 and n = 8 the top bit settles at 40 LSB, and at the carry from 127 to 128, latched 36 LSB after counter A's edge, the rule picks A and reads 0 instead of 128.
     - high
     - The counter's settling time plus the latch setup must be at most N LSB at ss on the extracted netlists, with N and n sized for it, or a counter whose settling does not grow with n.
     - Comes with the TDC, which is not built yet. The TDC bench sweeps one period across the carry into the top bit with the counter preset by ``.ic``. Pending rows ``unbuilt:block:tdc`` and ``unbuilt:tdc:lsb``.
   * - The ring stages do not match. A trim that loads only the DCO stages changes only their bins, which the decode still counts as one LSB each, and the two ring nodes that clock the counters carry an extra CLK load, so their stages are slower than the rest. A one-stage ring bench sees neither.
     - medium
     - Every ring stage matches in cell, load and trim, with a dummy clock load on the nodes that clock no counter and one trim code for every stage. The LSB is measured as the width of every bin on the extracted TDC.
     - Comes with the TDC, which is not built yet. The TDC bench reports every bin width. Pending rows ``unbuilt:cell:rh_dco_stage_1``, ``unbuilt:block:tdc`` and ``unbuilt:tdc:lsb``.
   * - A wildcard pending row either fails every run or lets a drawn failure through. signoff takes no row whose check is ``*`` alone, so the drawn flip-flop's missing Liberty fails liberty and arcs, and one row per miss under a locked ``flipflop:*`` would also let ``flipflop:drc`` or ``flipflop:lvs`` stand open with CI green.
     - high
     - Four locked rows, ``flipflop:logic``, ``flipflop:liberty``, ``flipflop:arcs`` and ``flipflop:routed``, so the lock refuses a row for any drawn check or for faults. They are in signoff/pending, copied from the lock.
     - Comes with the flip-flop's drawing. The flip-flop is sized on its schematic, but the generator routes it at no width up to its recipe's 36 sites (doc/generator.rst), so signoff/flipflop.toml is not committed yet. It must end OPEN in CI with exactly those four rows open and drc, abutment, lvs, pex, lef, original and faults passing for rh_dff_rsrld_1. Pending row ``unbuilt:cell:rh_dff_rsrld_1``.
   * - One count for the whole search leaves the last widths no count. The 34-device test case spent about 17 units a width and all 300 by 31 sites, so at 28 sites the flip-flop could not afford one unroutable placement, and a build at the recipe width would start with more count than the search had there and could end elsewhere.
     - high
     - Each width has its own count, 20 units and 10 more per device, the same in the exploration and the build. A recipe states its width, the build solves at that width only, and ``make explore`` searches from the least width and writes cells/widths.toml, from which the recipes take their widths. Stage order is a recipe setting that comes with the placement work.
     - ``make widths``, run by ``make check`` in CI, compares every library cell built at its recipe width, rh_tinv_rsr_1 among them, with the decisions in the record and the GDS of the exploration at that width in cells/widths.toml. It passed in ``.ci/run`` on a clean clone under ``taskset -c 0,1`` at commits 156245e and 65a08ed. CI's run at ac22f65 failed because the digest then held CP-SAT's solver times, which vary in their last digits. They are now left out, and ``tests/test_explore.py::test_digest_leaves_out_the_solver_times`` and ``::test_digest_holds_every_decision`` cover that. ``tests/test_explore.py::test_build_at_recipe_width_repeats_the_exploration`` does the same for tc_wide_inv, and the other tests there plant a changed GDS, a changed record, a stale recipe width and a garbled table. The flip-flop's exploration run comes with the flip-flop (pending row ``unbuilt:cell:rh_dff_rsrld_1``).
   * - Two budget lines were already broken by measured figures. At f044294 the install and unit tests took 238 s against a 3-minute line, and generation kept 1.08 cores busy (909 s of cell CPU in 838 s), so five cells of 32 to 50 devices at 5 CPU minutes each would take the 2-core total past 60 minutes.
     - medium
     - The build runs as many cells at once as there are cores, each with its own two CP-SAT workers, the largest first. Cells are built at their recipe widths, and the unit tests solve their generator cases at fixed widths or with smaller counts, keeping every assertion. The lines are 5 CPU minutes for install and tests and 40 for generation.
     - ``tests/test_generator.py::test_views_equal_one_cell_and_several_at_once`` compares the GDS and LEF of two test cells built one at a time and two at once. Two builds of the library at commit 156245e, two cells at a time on 2 cores and one at a time, gave byte-equal GDS and LEF. ``.ci/run`` on a clean clone under ``taskset -c 0,1`` with an empty HOME at commit 65a08ed took 760 s: install 33 s and unit tests 196 s (229 s against 5 minutes), generation 191 s (against 20 minutes, with 206 s of CPU for rh_tinv_rsr_1), extraction 5 s, characterisation 137 s, the block 121 s and sign-off 75 s.
   * - CI never runs the staging configuration. The flip-flop is in neither signoff/central.toml nor a library configuration until its Liberty exists, so a flip-flop drawn with an LVS short would leave CI green.
     - medium
     - ``make check`` runs signoff on every configuration, central first, then flipflop while it exists, then library, and fails when any run fails.
     - The Makefile's ``signoff`` target, run by ``make check``, runs signoff/central.toml, then signoff/flipflop.toml and signoff/library.toml where they exist (library only when central passed or is open), and fails when any run fails. Neither of the other two exists yet, so CI runs central alone. The flip-flop's fault patch, which must fail lvs under signoff/flipflop.toml, comes with its drawing. Pending rows ``unbuilt:cell:rh_dff_rsrld_1`` and ``unbuilt:configuration:library``.
   * - A cut from the proof's core comes back whole unless the proof runs on one worker without objective. Under the objective or on two workers, rh_tinv_rsr_1 at 9 sites returned all 100 assumptions as its core, so the cut was exactly the old one.
     - medium
     - Dropped together with the plan row that it was about. On a plain 6-device gate at 6 sites the one-worker proof gave cores of 13 of 36 assumptions, and each held every device's gate column, so no cut on such a core reaches the next shifted placement. The plan took cuts from the core out.
     - No test is owed, because the row is not in the plan. The run is the measurement stated with the finding, made on the models of commit 2a3a096, which this project has not run again.
   * - The first rows that replaced the core cut assumed what the routing model does not hold. The whole-cell model takes placement constraints only through assumptions, so it accepted placements that break the row order, pitch and pair distance, and a supply strip may reach its rail by a jog while a signal passes over it on Metal2.
     - high
     - Joint placement and routing first is dropped. Straight supply strips were built as a named restriction and dropped, because the test cases measured worse with it: tc_nand3 routed at no width from 6 to 12 sites (doc/generator.rst, placement steps).
     - Commit 266ff6c carried the step with its cases: tc_mix at 4 sites, whose routing needs its VDD strip to jog, failed with ``straight supply strips`` in its status, and the placement model allowed every placement that the restricted router had routed for the session's test cells. Its exploration runs are in doc/generator.rst. Commit aa10c5e reverts the step and its cases together, and neither restriction nor joint placement and routing is in the code.
   * - Topologies first never returned to column variants, and cheap proofs bought no placements. With the assumption held to the end of a width and four placements a width, the column variants of tried topologies (finding 9's repair among them) were never tried, and the four-placement bound, not the units, ended each width of the measured gate.
     - high
     - The topology cut follows every failed routing, proved or undecided, holds for a fixed share of a width's placements and is then dropped, and the placements a width may try follow from its unit count.
     - ``tests/test_placement_steps.py::test_column_variant_comes_back_after_the_share`` runs tc_break at 6 sites (64 topologies against a share of 15 of its 30 placements) with a stand-in router under which the first placement fails and only its column variants route, and the search routes a column variant after dropping the literal, once at the share and once when half of the units are spent first. ``::test_cheaper_proofs_buy_more_placements`` gives each proof 10, 4 and 1 units and checks that the width tries more placements each time, up to its bound of 30. ``make widths`` checks that the exploration and the build agree at every recipe width.
   * - The topology literal outlived the count. At about 10 units a proved placement, a 6-device gate's 80 units ran out after 7 to 9 placements, before the share of 20, so the column variants never came back and no width could be proved infeasible.
     - high
     - The literal is also dropped when half of the width's units are spent.
     - ``tests/test_placement_steps.py::test_column_variant_comes_back_after_the_share`` at 3 units a proof drops the literal after 10 placements, before the share of 15, and still routes the column variant. The exploration run in doc/generator.rst records each width's drop in its status.
   * - The free-column proof was deferred, not saved. After the drop each tried topology had to come back and fail again before its proof ran.
     - medium
     - At the drop, the flips and shares of every placement proved unroutable are tried once with free columns, and each new one after the drop at once.
     - The tests' exploration of tc_wide_inv proves 3 sites infeasible (``tests/test_search.py::test_each_width_has_the_formula_count``), and ``tests/test_search.py::test_placement_count_runs_out`` proves tc_tight infeasible with 4 placements and not with 2.
   * - Windows were kept against the change's own figures: an unroutable placement paid for the window build, two window solves and the whole-cell proof.
     - medium
     - Every placement is routed on the whole-cell model by assumptions, and a placement that routes is routed again in its windows, where the improvement reaches a bound. The cost of a proved placement against the plan's 2 units is stated. The charge for loading each solved model, under which a proof cost about 10 units, was dropped after it left rh_tinv_rsr_1 without a width.
     - The exploration runs in doc/generator.rst, placement steps and results.
   * - Some decisions rested on runs that did not measure the step: the span row used an earlier hint, the window row one worker, and the hint had no figure.
     - medium
     - The rows name what each run measured, and the hint was measured on and off on the code that landed.
     - doc/generator.rst, placement steps, names each run.
   * - The central flip-flop has no demonstrated path. By the plan's figures its whole-cell model holds about 1.3 million constraints, so a width of 360 units buys a few proved placements, and supply strips, the routing hint and stage order are not built.
     - high
     - Stated as not met in doc/generator.rst. Supply strips, the routing hint and stage order were then built, measured and dropped, and tc_logic34 still finds no placement within its count, so the path is still not shown. The flip-flop stays in the pending list until it is drawn.
     - Pending row ``unbuilt:cell:rh_dff_rsrld_1``. tc_logic34 stands for it in the generator's test cases.
   * - Chain contacts can differ between study twins: the node between MN2 and MN3 of the RSR and stacked tristate inverters may be plain in one and contacted in the other.
     - medium
     - Not fixed yet, because the stacked tristate inverter is not drawn. The study must compare diffusion areas of shared nodes before it credits a difference to the tie.
     - Comes with rh_tinv_stack_1 (pending row ``unbuilt:cell:rh_tinv_stack_1``).
   * - Determinism across processes is not shown: the hint's trails and the device order could follow Python's hash seed.
     - low
     - The device sort key sorts each device's drain and source, and the hint and the chains iterate over lists and insertion-ordered dictionaries only, never over sets.
     - ``make widths`` compares the exploration and a later build, which run in separate interpreters with different hash seeds, and requires equal GDS.
   * - Horizontal Metal2 that ends in a Via1 on a cell's first or last track fails abutment. On a 0.20 um wire M2.c1 puts the via's 0.05 um end caps along the wire, so the Metal2 ends 0.095 um from the cell side, and two such ends meet 0.19 um apart against M2.b's 0.21.
     - high
     - Every Metal2 node is drawn with its caps along the track, so a Via1 takes its end caps along the track on every track and no Metal2 edge comes closer than 0.14 um to a cell side (half of M2.b is 0.105). ``rhcells/grid.py`` asserts both margins from the rule values.
     - ``make rule-cases`` in ``make check``: tc_room_edge_via, a Via1 on the first track landed on a vertical wire with horizontal Metal2 to the next track, passes signoff's drc and its abutment check, which abuts it with itself in every flip. ``tests/test_routing_room.py`` checks the drawn caps and the side clearance on the same routing, with cases that fail.
   * - The stage pins of a composed cell stay ports after flattening, so the kit's extraction sees twelve ports on the flip-flop against the schematic's five, and a stage placed twice puts one label on two nets.
     - high
     - Composed drawings keep pin purpose and labels only on the cell's own ports.
     - Comes with the composed cells (pending row ``unbuilt:cell:rh_dff_rsrld_1``).
   * - A port that reaches two stages cannot be joined, because every access point of a cell pin was kept free and the routing between stages could place a via only at access points.
     - high
     - Such a port is routed like any shared net, and two of its access points stay free for the block.
     - Comes with the composed cells (pending row ``unbuilt:cell:rh_dff_rsrld_1``).
   * - The CI budget counts no sequential characterisation and no study rows: some 13 CPU minutes a flip-flop for tt and ss, 65 for the five sequential cells, against a characterisation line of 24.
     - high
     - The characterisation and sign-off lines are set again from timed runs of the first flip-flop's Liberty and of its study rows, and the work is cut only in ways that leave the views unchanged.
     - Comes with the flip-flop's timing views and the hardening study (pending rows ``unbuilt:tdc:flip_flop_delay`` and ``unbuilt:study:critical_charge``).
   * - A composed cell gets one stage order and no room: if the order of least Metal2 length does not route, nothing cuts it and no site can be added.
     - medium
     - A failed or undecided routing between stages cuts that order, mirroring and spacing from the order model, which may also put empty sites between stages.
     - Comes with the composed cells (pending row ``unbuilt:cell:rh_dff_rsrld_1``).
   * - Stages that use Metal2 block the routing between them. Joined as drawn, with vias only at access points, every one of seven orders of the flip-flop's stages was proved infeasible, because one stage's own Metal2 closed its track on all nine rows.
     - high
     - Stages are routed without Metal2 or Via1, and the routing between stages may drop a via wherever a stage pin's Metal1 carries a landing.
     - Comes with the composed cells (pending row ``unbuilt:cell:rh_dff_rsrld_1``).
   * - An RSR feedback stage without Metal2 cannot keep its width: its s1 contacts end up on opposite sides of the s2fmid tie, or the chains run the same way and need 8 sites against 7.
     - high
     - A stage pin may be several Metal1 pieces, each a terminal that the routing between stages joins.
     - Comes with the composed cells (pending row ``unbuilt:cell:rh_dff_rsrld_1``).
   * - A Via1 at any landing can break M1.b. A pad beside a same-net Metal1 run that turns up 3 to 5 columns further on, or beside a same-net strip with one Cont there, leaves a notch under 0.18 um.
     - high
     - In the flat model a Via1 or access pad keeps same-net vertical wires and single-Cont strips out of those columns, and other nets 6 columns away. The routing between stages takes only the crossings where that whole condition holds.
     - ``tests/test_routing_room.py`` (pad beside a strip 3, 4 and 5 columns away on either side, 6 accepted, and the same for access pads), which fail under ``tests/faults/pad_slot_dropped.patch`` in signoff's faults check of signoff/central.toml. Drawn without the constraint, tc_one_contact with a via 3, 4 and 5 columns from its strip failed signoff's drc on M1.b, and tc_room_strip_slot at 6 columns passes it in ``make rule-cases``. The composed cells' candidates come with them.
   * - Empty sites between stages left undrawn break NW.b and split the VDD rail.
     - high
     - Every empty site inside a composed cell is drawn as rh_fill_1 is.
     - Comes with the composed cells (pending row ``unbuilt:cell:rh_dff_rsrld_1``).
