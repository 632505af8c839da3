# RH cells for IHP SG13G2

An upset-tolerant standard-cell library for the read-out timing of a space instrument, on the
1.2 V devices of IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos). The cells use the reduced-sensitive-range
(RSR) structure, in which the middle diffusions of each stacked pair are tied by metal, ported from
FD-SOI to bulk on our own 5.04 um row. Every cell is placed and routed inside by two exact CP-SAT
models (OR-Tools), one for placement and one for routing, linked by cuts, and drawn with klayout.db.

This release holds the row template, the generator, the RSR and plain stacked inverters
(rh_inv_rsr_1, rh_inv_stack_1), the RSR buffer (rh_buf_1), the RSR tristate inverter
(rh_tinv_rsr_1) and the fill cells (rh_fill_1, _2, _4, _8), with their LEF, Liberty at
typ_1p20V_25C and slow_1p08V_125C, and Verilog. The central block places and routes every one of
them with OpenROAD-flow-scripts on our own platform. The low-delay RSR flip-flop (rh_dff_rsrld_1) is
sized on its schematic but not drawn yet, because the generator routes it at no width
(doc/generator.rst). What is not met yet is listed in signoff/pending.

## Commands

Both commands do all of their own set-up on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | creates a virtual environment under build/venv with the pinned packages of requirements.txt, builds every cell from cells/ at its recipe width into build/gds and build/lef, extracts them with `signoff extract` and characterises the cells of signoff/central.toml into build/lib and build/verilog |
| `make check` | runs the unit tests, draws the routing rules' limit cases and puts them through signoff's drc, abutment, lvs and lef checks (tests/cases/rule_cases.toml), builds and characterises every cell from source, checks that each cell built at its recipe width repeats the exploration in cells/widths.toml, writes the flow platform to build/platform, places and routes the central block under build/blocks/central and runs `signoff run` on every configuration in signoff/, failing if any run fails |

`make views` copies the built LEF, Liberty and Verilog into views/, where they are committed. `make
blocks` writes the platform and places and routes the central block (doc/blocks.rst). `make
redraw` draws the cells again from their saved solutions without solving. `make explore` searches
every cell from its least width under build/explore and writes cells/widths.toml, from which the
recipes take their widths (doc/generator.rst). It is run again after any change to the generator. A
cell whose exploration routed no width is not searched again by the build, and gets a status but no
views. `make dff-compare` simulates the flip-flop's schematic beside the kit's sg13g2_dfrbpq_1 and
writes the D-to-Q figures to build/dff-compare (doc/cells.rst).
The build runs as many cells at once as there are cores.

## Tools the project needs

- `signoff`, the sign-off command installed on the machine (`signoff help`). It judges the library
  and builds nothing. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed
  off. `SIGNOFF OPEN` means that everything that failed is on the pending list.
- Python 3.11 with the venv module, and the IHP SG13G2 PDK under $PDK_ROOT.
- ngspice with OSDI support (version 45 is on our machines), run with PDK=ihp-sg13g2 by the
  characteriser.
- OpenSTA (`sta`) and Yosys, with which the tests read the three-state Liberty and Verilog.
- OpenROAD-flow-scripts under $FLOW_HOME with `openroad` and KLayout on the path, for the central
  block. The block takes the kit's technology LEF, RC values and layer map from
  $FLOW_HOME/platforms/ihp-sg13g2 in place.

## Layout of the repository

| folder | content |
|---|---|
| rhcells/ | the Python package: rules, template, schematic reader, placement and routing models (place.py, and route.py with its layers in route_metal1.py, route_metal2.py and route_band.py), the Liberty reader (libertyfile.py), the width search (search.py) and the exploration (explore.py), drawing, LEF writer, build, rhcells/characterise (ngspice decks, Liberty and Verilog writers), the platform writer (platform.py) and the block runner (block.py) |
| cells/ | hand-written schematics (CELL.spice) and recipes (CELL.toml), and widths.toml, written by `make explore` |
| views/ | committed LEF abstracts (views/lef), Liberty (views/lib) and Verilog (views/verilog), all generated |
| platform/ | the flow platform's sources (config.mk, tracks, power grid, RC), copied to build/platform with our views |
| blocks/central | the central block: netlist and its generator, SDC and flow configuration |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | template, generator, characterisation, cells, blocks and the design review |
| tests/ | unit tests, our own inputs in tests/cases, the planted faults in tests/faults |

CI runs `.ci/run`, which installs what is missing and then calls `make check`.
