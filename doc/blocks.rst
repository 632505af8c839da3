Blocks
======

Our cells are placed and routed by OpenROAD-flow-scripts from $FLOW_HOME, with a platform of our own
that the build writes to build/platform. The central block is the first user of that platform. It
holds every row cell of signoff/central.toml tens of times, and signoff's routed check runs the
kit's DRC and LVS on its final GDS.

Central block
-------------

The block is a two-bus selector. Each of its 32 lanes, 16 on each bus, takes one data input through
a chain of four inverters, alternately rh_inv_rsr_1 and rh_inv_stack_1, to an rh_tinv_rsr_1 that
drives the lane's bus. Each select bit is buffered once by rh_buf_1 and enables lane k of both
buses. The select inputs must be one-hot, so that exactly one driver is on per bus. Each bus reaches
its output through two rh_buf_1. With four inversions in the chain and one in the tinv, ``q[b]`` is
the complement of the selected ``d{b}[k]``. The netlist holds no fill, and the flow's fill step adds
every fill cell. When the flip-flop is drawn, the block becomes a hardened shift register with a
tristate bus.

=========  =========  ======  =========================================================
Port       Direction  Width   Function
=========  =========  ======  =========================================================
d0, d1     input      16      data of bus 0 and bus 1, one bit per lane
sel        input      16      lane select, one-hot; bit k enables lane k of both buses
q          output     2       ``q[b] = !d{b}[k]`` for the selected lane k
=========  =========  ======  =========================================================

The netlist, blocks/central/central.v, is written by blocks/central/netlist.py and committed with
it. A unit test checks that the two agree, that the netlist uses only listed cells and that each row
cell appears at least 20 times.

Platform
--------

``python -m rhcells.platform`` copies the sources in platform/ to build/platform together with one
LEF of our site and cells, our Liberty at typ_1p20V_25C and slow_1p08V_125C, and one GDS of our
cells. It takes the cell list from signoff/central.toml and fails, leaving no platform behind, when
a listed cell has no LEF, GDS or Liberty, when a LEF cannot be read or is off the site, or when a
platform source names a cell that the configuration does not list. The technology LEF, the RC values
and the KLayout technology come from the kit's platform in $FLOW_HOME/platforms/ihp-sg13g2 and are
read in place. No kit cell goes into the platform.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - item
     - setting
     - reason
   * - site
     - RhCoreSite, 0.48 x 5.04 um
     - our row
   * - tracks
     - Metal1 horizontal at y = 0.42k; Metal2 to Metal5 at x = 0.24 + 0.48k and y = 0.42k; TopMetal1
       and TopMetal2 as in the kit's platform
     - the cells' pins sit on the Metal1 tracks, with their Via1 points on the Metal2 tracks
   * - core
     - lower left corner at (20.16, 20.16) um, a multiple of 3.36 um
     - 3.36 um is the least common multiple of the site width and the Metal1 pitch, so the rows put
       every pin on the block's tracks
   * - power grid
     - Metal1 followpins 0.48 um wide on the rails, TopMetal1 straps every 30.24 um, and a TopMetal1
       and TopMetal2 ring, joined by via stacks
     - as the kit's platform, with the followpins at our rail width
   * - taps and end caps
     - none
     - every cell carries both guard bars, so the rows are tied wherever a cell sits
   * - fill
     - rh_fill_8, rh_fill_4, rh_fill_2, rh_fill_1
     - a gap of two sites breaks NW.b
   * - buffer
     - rh_buf_1 for repair and clock-tree synthesis
     - the only buffer of the central set
   * - routing layers
     - Metal2 to Metal5
     - as the kit's platform. The pins are reached by Via1 from Metal2, so Metal1 stays inside the
       cells

The flow finds the kit's layer map for the GDS merge by the platform's name, so the block runs with
``PLATFORM = ihp-sg13g2`` and ``PLATFORM_DIR`` pointing at build/platform.

Flow configuration
------------------

``python -m rhcells.block blocks/central`` checks that every cell of the netlist is listed in
signoff/central.toml, runs the flow from $FLOW_HOME in one run folder, build/blocks/central, and
writes build/blocks/central/summary.toml. It fails when the flow fails, when a metric or a pin access
counter is missing, or when the final database holds fewer instances of a cell than the netlist.
blocks/central/config.mk sets the following.

* ``SYNTH_NETLIST_FILES``, because Yosys's ``check -assert -mapped`` rejects the bus with its 16
  drivers.
* ``SKIP_REPAIR_TIE_FANOUT`` and ``DONT_BUFFER_PORTS``, because the central set has no tie cell.
* A dont-touch on every instance from the start of the floorplan until its end. The floorplan's
  ``eliminate_dead_logic`` keeps only one driver of a net with several. On the first run it removed
  165 of the 180 instances, every bus driver but one per bus and their input chains. The hold is
  released at the end of the floorplan, because the power grid's global connections skip dont-touch
  instances and would leave their supply pins unconnected.
* ``GPL_TIMING_DRIVEN = 0``. Timing-driven global placement starts with ``remove_buffers``, which took
  out all 20 rh_buf_1 on the second run. The block's timing is not judged, so placement is driven by
  wire length only.
* One virtual clock of 10 ns in the SDC, so that input-to-output paths are timed. CTS reports that the
  block has no clock net and goes on.

Results
-------

The figures of this release come from the block stage of ``.ci/run`` on a clean clone under
``taskset -c 0,1`` at commit 7b59e43, which took 75 s with the platform, and from signoff's routed
check in the same run. A ``make blocks`` on 8 cores gave the same figures. The column beside them
gives the same stage at commit f044294, the last run whose figures this page recorded, when every
cell was wider and Metal2 ran only along the tracks.

================================  ==================================  ==================================
Figure                            this release                        f044294
================================  ==================================  ==================================
rh_inv_rsr_1                      64 (4 sites)                        64 (5 sites)
rh_inv_stack_1                    64 (4 sites)                        64 (4 sites)
rh_tinv_rsr_1                     32 (9 sites)                        32 (12 sites)
rh_buf_1                          20 (6 sites)                        20 (8 sites)
fill (rh_fill_8, _4, _2, _1)      111, 33, 39, 40                     84, 32, 42, 54
core area                         70.56 x 70.56 um, 4,978.7 um2       the same
logic area and utilisation        2,225.7 um2, 44.7 %                 2,709.5 um2, 54.4 %
detailed-route violations         0                                   0
wire length                       2,479 um                            2,731 um
vias                              554                                 616
pin access                        206 access points generated,        306 generated, 68 valid, all
                                  52 planar and 134 by Via1, no       by Via1, none planar, no pin
                                  pin without access                  without access
signoff routed                    every cell as now drawn,            every cell as then drawn,
                                  KLayout DRC clean, LVS 992          KLayout DRC clean, LVS 992
                                  devices match                       devices match
================================  ==================================  ==================================

The logic area checks by hand against the cells' areas: 64 x 9.677 + 64 x 9.677 + 32 x 21.773 +
20 x 14.515 = 2,225.7 um2. With the 223 fill cells the block holds 403 instances, which is signoff's
routed_instances figure for the same build. The runner sums the routed signal wires of the final database and fails
when that sum and the router's wire length differ by more than 5 %; here they are 2,510.0 um against
2,479 um. The router now reaches 52 pins in Metal1 without a via, where at f044294 it reached none,
because the rows between the diffusions leave Metal1 room beside the pins. signoff's routed check
does not judge the block's timing, antennas or density, and nothing else here checks them.

Pin access
~~~~~~~~~~

The first run stopped in global routing with DRT-0073, no access point for the EN pin of
rh_tinv_rsr_1. EN had its two Via1 points at x = 1.20 and 1.68 um on the 4.20 um track, and the cell's
own Metal2 ran on both tracks, ending 0.12 um below the first point and passing over the second. The
generator made sure that every pin had two access points in Metal1 but let the cell's Metal2 of other
nets take them. This was the generator's fault and was fixed there. An access point now keeps the
cell's Metal2 of every other net as far away as another net's wire end (two rows), because the
block's Via1 lands a Metal2 pad of the same size on it. tests/test_rules.py covers the rule just past
its limit in both orders. The fix redrew rh_tinv_rsr_1 and rh_inv_rsr_1 and made rh_buf_1 one site
wider (doc/generator.rst).

A later run stopped the same way on the A pin of rh_buf_1, after the constructive hint that keeps
the poly band (doc/generator.rst) gave the buffer another placement. A's own route ran down the
0.72 um track in Metal2, and both of its access points lay on that track, which the generator allows
because the Metal2 is of the same net. The LEF wrote every Metal2 shape as an obstruction, so the
block router saw A's own Metal2 as a blockage beside each access point. The LEF now lists a pin's own
Metal2, joined to its pin shapes by Via1, under the pin (tests/test_lef.py). That moved one Metal2
piece of rh_buf_1 and two of rh_tinv_rsr_1 from OBS into a pin, and the block routed again with
signoff's routed check passing.

The first run with horizontal Metal2 (doc/generator.rst, Routing room) stopped once more with
DRT-0073, on the A pin of rh_buf_1 in both orientations. Both access points of A kept X's Metal2 two
rows away, but X had Metal2 on each of their tracks both above and below them (at 1.26 and 2.94 um
on the 1.20 um track, at 0.84 and 2.94 um on the 1.68 um track), so the pad of the block's Via1 could
not leave along its track in either direction. The router's pin access does not take an access point
whose via is closed in like that. Every access point now also keeps its track free of other nets'
Metal2 from the point to one cell edge, above or below, and tests/test_routing_room.py covers it in
both orders. The library was explored again with the rule, and the block routed.
