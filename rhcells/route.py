"""Routing model of one cell on a placement: diffusion contacts, gate contacts, Metal1, Via1 and Metal2.

With a placement the model holds each net only inside its window, the span of its terminals and a
margin. Without one it covers the whole cell and takes the placement as assumptions, so that one
build serves every placement of a width.
"""

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import grid
from . import template as tp
from .place import BooleanModel, hint_from, model_size, run_solver
from .route_band import BandLayer
from .route_metal1 import Metal1Layer
from .route_metal2 import Metal2Layer
from .schematic import SUPPLIES

ROWS = grid.ROWS
GAP_LOW = grid.GAP_LOW

# objective weights: Metal2 first, then gate contacts and vias, then wire
WEIGHT_METAL2 = 100000
WEIGHT_VIA = 100

# a net's window reaches one site past its outermost terminals
WINDOW_MARGIN = tp.SITE_WIDTH // tp.X_STEP


@dataclass
class Solution:
    sites: int
    status: str
    objective: float = 0.0
    bound: float = 0.0
    devices: dict = field(default_factory=dict)       # name -> (gate column g, flipped)
    contacts: list = field(default_factory=list)      # (kind, column, net, rows)
    shares: list = field(default_factory=list)        # (left, right, contacted)
    band: dict = field(default_factory=dict)          # h -> net
    gate_contacts: list = field(default_factory=list) # (column, net)
    nodes: dict = field(default_factory=dict)         # (column, row index) -> net
    horizontal: list = field(default_factory=list)    # (column, row index, net) to column + 1
    vertical: list = field(default_factory=list)      # (column, row index, net) to row + 1
    rail_edges: list = field(default_factory=list)    # (column, net)
    metal2: dict = field(default_factory=dict)        # (column, row index) -> net
    metal2_edges: list = field(default_factory=list)  # (column, row index, net) to row + 1
    metal2_across: list = field(default_factory=list) # (column, row index, net) to the next track
    vias: list = field(default_factory=list)          # (column, row index, net)
    access: list = field(default_factory=list)        # (column, row index, net)
    counts: dict = field(default_factory=dict)


class RouteModel(Metal1Layer, Metal2Layer, BandLayer, BooleanModel):
    def __init__(self, cell, recipe, sites, placement=None, margin=WINDOW_MARGIN, horizontal_metal2=None):
        self.cell = cell
        self.recipe = recipe
        self.sites = sites
        self.placement = placement
        self.horizontal_metal2 = grid.horizontal_metal2(recipe, horizontal_metal2)
        self.width = sites * tp.SITE_WIDTH
        self.columns = self.width // tp.X_STEP
        self.m = cp_model.CpModel()
        self.nets = cell.nets
        self.devices = {device.name: device for device in cell.devices}
        self.gate_nets = sorted({device.gate for device in cell.devices}, key=self.nets.index)
        self.node_count = 0
        self.edges = {net: [] for net in self.nets}     # (a, b, literal) for the flow
        self.node_use = {net: [] for net in self.nets}  # (node id, literal)
        self.m1_columns = grid.metal1_columns(self.columns)
        self.track_columns = [x // tp.X_STEP for x in tp.track_columns(self.width)]
        self._placement()
        self._windows(margin)
        self._metal1()
        self._metal2()
        self._band()
        self._contacts()
        self._pins()
        self._pad_slots()
        self._anchors()
        self._flow()
        self._redundant()
        self._objective()
        self.size = model_size(self.m)

    # helpers
    def new_node(self):
        self.node_count += 1
        return self.node_count

    def implies_all(self, literal, others):
        for other in others:
            self.m.AddImplication(literal, other)

    def constant(self, value):
        return self.m.NewConstant(int(bool(value)))

    # the placement: constants on a fixed placement, free literals for assumptions otherwise
    def _placement(self):
        m = self.m
        placement = self.placement
        low, high = grid.gate_range(self.columns)
        self.at = {}
        self.flip = {}
        self.flip_values = {}
        for device in self.cell.devices:
            if placement is not None:
                gate, flipped = placement.devices[device.name]
                self.at[device.name] = {gate: self.constant(1)}
                self.flip[device.name] = self.constant(flipped)
                self.flip_values[device.name] = (int(flipped),)
            else:
                self.flip_values[device.name] = (0, 1)
                self.at[device.name] = {column: m.NewBoolVar(f"at_{device.name}_{column}")
                                        for column in range(low, high + 1)}
                m.AddExactlyOne(self.at[device.name].values())
                self.flip[device.name] = m.NewBoolVar(f"f_{device.name}")

        self.share = {}
        self.plain = {}
        if placement is not None:
            for left, right, contacted in placement.shares:
                self.share[(left, right)] = self.constant(1)
                self.plain[(left, right)] = self.constant(not contacted)
        else:
            for left in self.cell.devices:
                for right in self.cell.devices:
                    if left is not right and left.kind == right.kind:
                        key = (left.name, right.name)
                        self.share[key] = m.NewBoolVar(f"share_{left.name}_{right.name}")
                        self.plain[key] = m.NewBoolVar(f"plain_{left.name}_{right.name}")

    def assumptions(self, placement, columns=True):
        """Literals that fix a placement on the whole-cell model; without columns, only its flips and shares.

        The band is the router's, so it is never assumed.
        """
        literals = []
        for name, (gate, flipped) in placement.devices.items():
            if columns:
                literals.append(self.at[name][gate])
            literals.append(self.flip[name] if flipped else self.flip[name].Not())
        shared = {(left, right): contacted for left, right, contacted in placement.shares}
        for key, share in self.share.items():
            literals.append(share if key in shared else share.Not())
            plain = self.plain[key]
            literals.append(plain if key in shared and not shared[key] else plain.Not())
        return literals

    def _windows(self, margin):
        """Columns that each net may use: all of them, or its terminals' span and a margin."""
        everything = (self.m1_columns.start, self.m1_columns.stop - 1)
        self.window = {net: everything for net in self.nets}
        if self.placement is None:
            return
        spans = {}
        for device in self.cell.devices:
            gate, flipped = self.placement.devices[device.name]
            spans.setdefault(device.gate, []).extend([gate, gate + 1])
            spans.setdefault(grid.side_net(device, "left", flipped), []).append(gate - 3)
            spans.setdefault(grid.side_net(device, "right", flipped), []).append(gate + 4)
        for net in self.nets:
            if net not in spans:
                self.window[net] = (1, 0)
                continue
            low = max(everything[0], min(spans[net]) - margin)
            high = min(everything[1], max(spans[net]) + margin)
            # a pin's window widens until it holds two access points
            while net in self.cell.ports and net not in SUPPLIES and (low, high) != everything:
                if sum(low <= track - grid.ACCESS_HALF and track + grid.ACCESS_HALF <= high
                       for track in self.track_columns) >= 2:
                    break
                low, high = max(everything[0], low - 1), min(everything[1], high + 1)
            self.window[net] = (low, high)

    def nets_at(self, column):
        return [net for net in self.nets if self.window[net][0] <= column <= self.window[net][1]]

    # pins
    def track_clear(self, literal, column, rows, net):
        """The literal keeps other nets' Metal2 off these rows of a track."""
        for near in rows:
            for other, metal2 in self.m2.get((column, near), {}).items():
                if other != net:
                    self.m.AddImplication(literal, metal2.Not())

    def _pins(self):
        self.access = {}
        self.short_pins = []
        for net in self.nets:
            if net in SUPPLIES or net not in self.cell.ports:
                continue
            candidates = []
            for column in self.track_columns:
                for row in range(len(ROWS)):
                    landing = self.landing(column, row, net, grid.ACCESS_HALF)
                    if landing is None:
                        continue
                    literal = self.m.NewBoolVar(f"acc_{column}_{row}_{net}")
                    self.implies_all(literal, landing)
                    self.clear_of_verticals(literal, column, row, net, grid.PAD_NOTCH)
                    # The block's Via1 lands a Metal2 pad here, so the cell's own Metal2 of other nets
                    # keeps the same distance from it as from another net's wire end.
                    self.track_clear(literal, column, range(row - grid.METAL2_APART + 1, row + grid.METAL2_APART), net)
                    # The block router also needs the pad's Metal2 to leave along the track, so the
                    # track stays free of other nets' Metal2 from the access point to one cell edge.
                    ways = []
                    for rows in (range(row + 1, len(ROWS)), range(row - 1, -1, -1)):
                        clear = self.m.NewBoolVar(f"escape_{column}_{row}_{net}")
                        self.track_clear(clear, column, rows, net)
                        ways.append(clear)
                    self.m.AddBoolOr(ways + [literal.Not()])
                    self.access[(column, row, net)] = literal
                    candidates.append(literal)
            if len(candidates) < 2:
                self.short_pins.append(net)
                self.m.AddBoolOr([])
            else:
                self.m.Add(sum(candidates) >= 2)

    # connectivity
    def _anchors(self):
        """Fixes one node of each net that every other piece of the net must reach."""
        self.anchor = {}
        self.member = {net: [] for net in self.nets}  # (terminal node, literal or None)
        for device in self.cell.devices:
            self.member[device.gate].append((self.terminal_node[(device.name, "gate")], None))
            flip = self.flip[device.name]
            for side in ("left", "right"):
                node = self.terminal_node[(device.name, side)]
                source_here = flip.Not() if side == "left" else flip
                self.member[device.source].append((node, source_here))
                self.member[device.drain].append((node, source_here.Not()))
        for net in self.nets:
            if net in SUPPLIES:
                self.anchor[net] = self.rail_node[net]
                continue
            fixed = [node for node, literal in self.member[net] if literal is None]
            if fixed:
                self.anchor[net] = fixed[0]
                continue
            if not self.member[net]:
                continue
            # a net of diffusion terminals only: anchor it to its first terminal, whichever side that lands on
            anchor = self.new_node()
            self.anchor[net] = anchor
            device = next(d for d in self.cell.devices if net in (d.drain, d.source))
            for side in ("left", "right"):
                node = self.terminal_node[(device.name, side)]
                literal = next(literal for other, literal in self.member[net] if other == node)
                self.edges[net].append((anchor, node, literal))
        for net in self.nets:
            if net not in self.anchor:
                for _, literal in self.node_use[net]:
                    self.m.Add(literal == 0)

    def _flow(self):
        """Flow from each net's anchor to every terminal; pieces without a terminal are cut later."""
        m = self.m
        for net, anchor in self.anchor.items():
            demand = {}
            for node, literal in self.member[net]:
                demand.setdefault(node, []).append(1 if literal is None else literal)
            for (column, row, other), literal in self.access.items():
                if other == net:
                    demand.setdefault(self.node_id[(column, row)], []).append(literal)
            demand.pop(anchor, None)
            capacity = sum(len(values) for values in demand.values())
            if capacity == 0:
                continue
            inflow, outflow = {}, {}
            for a, b, literal in self.edges[net]:
                for source, target in ((a, b), (b, a)):
                    flow = m.NewIntVar(0, capacity, "")
                    m.Add(flow <= capacity * literal)
                    outflow.setdefault(source, []).append(flow)
                    inflow.setdefault(target, []).append(flow)
            total = sum(sum(values) for values in demand.values())
            for node in set(inflow) | set(outflow) | set(demand):
                balance = sum(inflow.get(node, [])) - sum(outflow.get(node, []))
                if node == anchor:
                    m.Add(balance == -total)
                else:
                    m.Add(balance == sum(demand.get(node, [])))
            if anchor not in inflow and anchor not in outflow:
                m.Add(total == 0)

    def _redundant(self):
        """Implied constraints that tighten the search without cutting a solution."""
        m = self.m
        for net in self.gate_nets:
            if net in self.cell.ports or any(net in (d.drain, d.source) for d in self.cell.devices):
                contacts = [literal for (column, other), literal in self.gate_contact.items() if other == net]
                m.AddBoolOr(contacts)
        # a used Metal1 node that is no contact spot has a wire of its net
        via_at = {}
        for (column, row, net), literal in self.via.items():
            via_at.setdefault((column, row, net), []).append(literal)
        for (column, row), literals in self.use.items():
            for net, literal in literals.items():
                incident = [self.h_edge.get((column, row, net)), self.h_edge.get((column - 1, row, net)),
                            self.v_edge.get((column, row, net)), self.v_edge.get((column, row - 1, net)),
                            self.rail_edge.get((column, net))]
                incident += via_at.get((column, row, net), [])
                incident = [edge for edge in incident if edge is not None]
                m.AddBoolOr(incident + [literal.Not()])

    def _objective(self):
        metal2 = sum(self.m2_edge.values()) + sum(self.m2_across.values())
        vias = sum(self.via.values()) if self.via else 0
        contacts = sum(self.gate_contact.values()) if self.gate_contact else 0
        wire = sum(self.h_edge.values()) + sum(self.v_edge.values()) + sum(self.rail_edge.values())
        poly = sum(literal for literals in self.occ.values() for literal in literals.values())
        self.objective_expression = WEIGHT_METAL2 * metal2 + WEIGHT_VIA * (vias + contacts) + wire + poly
        self.m.Minimize(self.objective_expression)

    # solve
    def solve(self, limits, workers, seed, assumptions=(), metal2=True, plain_first=True):
        """Returns the status name, the drawn solution when routed, and the solver's counts.

        A first routing is looked for by one worker, at first without Metal2, which most cells do not
        need, and then with it unless metal2 is false. Only the second search can prove a placement
        unroutable, so a solve that is meant as a proof may skip the first (plain_first false). The routing
        found is then improved from a hint by the given workers.
        """
        find, improve = limits
        counts = {"deterministic_time": 0.0, "solves": 0}

        def run(model, limit, workers):
            solver, status = run_solver(model, limit, workers, seed, assumptions)
            counts["deterministic_time"] = round(counts["deterministic_time"] + solver.deterministic_time, 3)
            counts["solves"] += 1
            return solver, status

        status = None
        if plain_first or not metal2:
            plain = self.m.clone()
            plain.clear_objective()
            for literals in self.m2.values():
                for literal in literals.values():
                    plain.Add(literal == 0)
            solver, status = run(plain, find, 1)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE) and metal2:
            plain = self.m.clone()
            plain.clear_objective()
            solver, status = run(plain, find, 1)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return solver.StatusName(status), None, counts

        first = solver
        hint_from(self.m, first)
        solver, status = run(self.m, improve, workers)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            solution = Solution(self.sites, solver.StatusName(status), solver.ObjectiveValue(), solver.BestObjectiveBound())
        else:
            # the improvement found nothing within its count; keep the first routing
            solver = first
            solution = Solution(self.sites, "FEASIBLE", float(first.Value(self.objective_expression)), 0.0)
        self._read(solver, solution)
        return solution.status, solution, counts

    def _reached(self, solver):
        """Graph nodes of each net that connect to its anchor in a solution."""
        value_of = solver.BooleanValue
        reached = {}
        for net, anchor in self.anchor.items():
            used = {node for node, literal in self.node_use[net] if value_of(literal)}
            used |= {node for node, literal in self.member[net] if literal is None or value_of(literal)}
            used.add(anchor)
            neighbours = {}
            for a, b, literal in self.edges[net]:
                if a in used and b in used and value_of(literal):
                    neighbours.setdefault(a, []).append(b)
                    neighbours.setdefault(b, []).append(a)
            piece = {anchor}
            stack = [anchor]
            while stack:
                for other in neighbours.get(stack.pop(), []):
                    if other not in piece:
                        piece.add(other)
                        stack.append(other)
            reached[net] = piece
        return reached

    def _read(self, solver, solution):
        """Reads the solution, leaving out metal and poly that reach no terminal."""
        value_of = solver.BooleanValue
        reached = self._reached(solver)

        def kept(net, *nodes):
            return net in reached and all(node in reached[net] for node in nodes)

        removed = 0
        for name in self.at:
            gate = next(column for column, literal in self.at[name].items() if value_of(literal))
            solution.devices[name] = (gate, value_of(self.flip[name]))
        for (left, right), share in self.share.items():
            if value_of(share):
                solution.shares.append((left, right, not value_of(self.plain[(left, right)])))
        for (kind, column, net, rows), literals in self.contact_at.items():
            if any(value_of(literal) for literal in literals):
                solution.contacts.append((kind, column, net, rows))
        for h, literals in self.occ.items():
            for net, literal in literals.items():
                if value_of(literal):
                    if kept(net, self.band_id[h]):
                        solution.band[h] = net
                    else:
                        removed += 1
        for (column, net), literal in self.gate_contact.items():
            if value_of(literal) and kept(net, self.band_id[2 * column], self.node_id[(column, GAP_LOW)]):
                solution.gate_contacts.append((column, net))
        for key, literals in self.use.items():
            for net, literal in literals.items():
                if value_of(literal):
                    if kept(net, self.node_id[key]):
                        solution.nodes[key] = net
                    else:
                        removed += 1
        for (column, row, net), literal in self.h_edge.items():
            if value_of(literal) and kept(net, self.node_id[(column, row)], self.node_id[(column + 1, row)]):
                solution.horizontal.append((column, row, net))
        for (column, row, net), literal in self.v_edge.items():
            if value_of(literal) and kept(net, self.node_id[(column, row)], self.node_id[(column, row + 1)]):
                solution.vertical.append((column, row, net))
        top = len(ROWS) - 1
        for (column, net), literal in self.rail_edge.items():
            row = 0 if net == "VSS" else top
            if value_of(literal) and kept(net, self.node_id[(column, row)]):
                solution.rail_edges.append((column, net))
        for key, literals in self.m2.items():
            for net, literal in literals.items():
                if value_of(literal):
                    if kept(net, self.m2_id[key]):
                        solution.metal2[key] = net
                    else:
                        removed += 1
        for (column, row, net), literal in self.m2_edge.items():
            if value_of(literal) and kept(net, self.m2_id[(column, row)], self.m2_id[(column, row + 1)]):
                solution.metal2_edges.append((column, row, net))
        for (column, row, net), literal in self.m2_across.items():
            if value_of(literal) and kept(net, self.m2_id[(column, row)], self.m2_id[(column + grid.TRACK_STEP, row)]):
                solution.metal2_across.append((column, row, net))
        for (column, row, net), literal in self.via.items():
            if value_of(literal) and kept(net, self.m2_id[(column, row)], self.node_id[(column, row)]):
                solution.vias.append((column, row, net))
        for (column, row, net), literal in self.access.items():
            if value_of(literal) and kept(net, self.node_id[(column, row)]):
                solution.access.append((column, row, net))
        solution.counts["floating_removed"] = removed
