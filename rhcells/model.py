"""One CP-SAT model per cell: placement, gate access and Metal1/Metal2 routing.

Columns are 80 nm steps in x. A device's gate sits at x = 40 + 80 g, its diffusion
contacts at columns g - 3 and g + 4, and the poly band is indexed in 40 nm steps (h).
Metal1 nodes lie on the template's track rows, Metal2 nodes on its tracks.
"""

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import template as tp
from .rules import value
from .schematic import SUPPLIES

# solver counts, the same on every machine
SEED = 1
WORKERS = 2
FIRST_LIMIT = 60.0
IMPROVE_LIMIT = 10.0

# objective weights: Metal2 first, then contacts and vias, then wire
WEIGHT_METAL2 = 100000
WEIGHT_VIA = 100

ROWS = tp.TRACK_ROWS
GAP_LOW = ROWS.index(2100)
GAP_HIGH = ROWS.index(2520)

def _steps(length, step):
    return -(-length // step)


# rule distances in grid steps; columns are 80 nm, band steps 40 nm
M1_REACH = _steps(value("M1.a") + value("M1.b"), tp.X_STEP) - 1                      # other nets' nodes this close break M1.b
M1_CLEAR = _steps((value("M1.a") + value("M1.b")) // 2, tp.X_STEP)                    # first Metal1 column from a cell side
CONTACT_CLEAR = _steps(value("Cnt.a") // 2 + value("Cnt.c") + value("Act.b") // 2, tp.X_STEP)
BAND_SPACE = _steps(value("Gat.a") + value("Gat.b"), tp.X_STEP // 2)                  # other nets' poly in the band
BAND_CONTACT = _steps(value("Cnt.a") // 2 + value("Cnt.d") - value("Gat.a") // 2, tp.X_STEP // 2)
VIA_PAD = (value("V1.a") // 2 + value("V1.c1"), value("V1.a") // 2 + value("V1.c"))  # Metal1 under a Via1, half sizes

# A pin's Via1 lands on five Metal1 nodes of its net, which leaves the router room around the pad.
ACCESS_HALF = 2
# A Via1 inside a route lands on enough Metal1 to meet M1.d on its own.
VIA_HALF = next(half for half in range(1, 10)
                if (2 * half * tp.X_STEP + value("M1.a")) * value("M1.a") >= value("M1.d"))
# The Via1 pad overhangs a 0.16 um wire by 25 nm, and a contact strip's end cap by 50 nm. A same-net
# vertical wire this many columns beside either leaves a notch under M1.b.
PAD_NOTCH = tuple(k for k in range(1, 10) if 0 < k * tp.X_STEP - VIA_PAD[0] - value("M1.a") // 2 < value("M1.b"))
CAP_NOTCH = tuple(k for k in range(1, 10) if 0 < k * tp.X_STEP - value("M1.a") < value("M1.b"))


class ModelError(ValueError):
    pass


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
    vias: list = field(default_factory=list)          # (column, row index, net)
    access: list = field(default_factory=list)        # (column, row index, net)
    counts: dict = field(default_factory=dict)


def contacted_pitch():
    return tp.GATE_PITCH_CONTACTED // tp.X_STEP


def plain_pitch():
    return tp.GATE_PITCH_PLAIN // tp.X_STEP


def pair_pitch(distance):
    """Gate pitch in columns for a gate-to-gate distance D in nm."""
    pitch = distance + value("Gat.a")
    if pitch % tp.X_STEP:
        raise ModelError(f"D = {distance / 1000:.3f} um puts the gates off the {tp.X_STEP} nm grid")
    if distance < value("Gat.b"):
        raise ModelError(f"D = {distance / 1000:.3f} um is below Gat.b")
    return pitch // tp.X_STEP


def device_rows(device):
    rows = tp.contact_rows(device.kind, device.width)
    if len(rows) < 2:
        raise ModelError(f"{device.name}: one diffusion contact leaves its Metal1 under M1.d")
    return [ROWS.index(row) for row in rows]


class CellModel:
    """Builds the model of one cell at a fixed width in sites."""

    def __init__(self, cell, recipe, sites):
        self.cell = cell
        self.recipe = recipe
        self.sites = sites
        self.width = sites * tp.SITE_WIDTH
        self.columns = self.width // tp.X_STEP
        self.m = cp_model.CpModel()
        self.nets = cell.nets
        self.signal_nets = [net for net in self.nets if net not in SUPPLIES]
        self.gate_nets = sorted({device.gate for device in cell.devices}, key=self.nets.index)
        self.terminals = self._count_terminals()
        self.node_count = 0
        self.edges = {net: [] for net in self.nets}     # (a, b, literal) for the flow
        self.node_use = {net: [] for net in self.nets}  # (node id, literal)
        self._build()

    # net facts
    def _count_terminals(self):
        count = {net: 0 for net in self.nets}
        for device in self.cell.devices:
            for net in (device.drain, device.gate, device.source):
                count[net] += 1
        return count

    def internal_pair(self, net):
        """A net seen by exactly two diffusion terminals and nothing else."""
        if net in self.cell.ports or self.terminals[net] != 2:
            return False
        return all(device.gate != net for device in self.cell.devices)

    # helpers
    def new_node(self):
        self.node_count += 1
        return self.node_count

    def implies_all(self, literal, others):
        for other in others:
            self.m.AddImplication(literal, other)

    def and_of(self, literals, name):
        result = self.m.NewBoolVar(name)
        for literal in literals:
            self.m.AddImplication(result, literal)
        self.m.AddBoolOr([literal.Not() for literal in literals] + [result])
        return result

    def or_of(self, literals, name):
        result = self.m.NewBoolVar(name)
        if not literals:
            self.m.Add(result == 0)
            return result
        self.m.AddBoolOr(literals).OnlyEnforceIf(result)
        for literal in literals:
            self.m.AddImplication(literal, result)
        return result

    # build
    def _build(self):
        self._placement()
        self._metal1()
        self._metal2()
        self._band()
        self._contacts()
        self._pins()
        self._anchors()
        self._flow()
        self._redundant()
        self._objective()

    def _placement(self):
        m = self.m
        devices = self.cell.devices
        low, high = 3 + CONTACT_CLEAR, self.columns - 4 - CONTACT_CLEAR
        if high < low and devices:
            raise ModelError(f"{self.cell.name}: {self.sites} sites leave no room for a device")
        self.gate = {}
        self.flip = {}
        self.at = {}
        for device in devices:
            self.gate[device.name] = m.NewIntVar(low, high, f"g_{device.name}")
            self.flip[device.name] = m.NewBoolVar(f"f_{device.name}")
            self.at[device.name] = {}
            for column in range(low, high + 1):
                self.at[device.name][column] = m.NewBoolVar(f"at_{device.name}_{column}")
            m.AddExactlyOne(self.at[device.name].values())
            m.Add(self.gate[device.name] == sum(column * literal for column, literal in self.at[device.name].items()))

        self.share = {}
        self.plain = {}
        recipe_pairs = {}
        for first, second, distance in self.recipe.pairs:
            recipe_pairs[(first, second)] = pair_pitch(distance)
            recipe_pairs[(second, first)] = recipe_pairs[(first, second)]

        for kind in ("n", "p"):
            row = [device for device in devices if device.kind == kind]
            if not row:
                continue
            arcs = []
            for index, device in enumerate(row, start=1):
                arcs.append((0, index, m.NewBoolVar(f"first_{device.name}")))
                arcs.append((index, 0, m.NewBoolVar(f"last_{device.name}")))
            for i, left in enumerate(row, start=1):
                for j, right in enumerate(row, start=1):
                    if i == j:
                        continue
                    follows = m.NewBoolVar(f"next_{left.name}_{right.name}")
                    arcs.append((i, j, follows))
                    self._neighbours(left, right, follows, recipe_pairs.get((left.name, right.name)))
            if len(row) == 1:
                arcs = [arc for arc in arcs if arc[0] == 0 or arc[1] == 0]
            m.AddCircuit(arcs)

        for first, second, _ in self.recipe.pairs:
            m.AddBoolOr([self.share[(first, second)], self.share[(second, first)]])

    def side_net(self, device, side, flipped):
        left = device.drain if flipped else device.source
        right = device.source if flipped else device.drain
        return left if side == "left" else right

    def _neighbours(self, left, right, follows, fixed_pitch):
        m = self.m
        share = m.NewBoolVar(f"share_{left.name}_{right.name}")
        plain = m.NewBoolVar(f"plain_{left.name}_{right.name}")
        m.AddImplication(share, follows)
        m.AddImplication(plain, share)
        self.share[(left.name, right.name)] = share
        self.plain[(left.name, right.name)] = plain
        if left.width != right.width:
            m.Add(share == 0)
        for left_flip in (0, 1):
            for right_flip in (0, 1):
                net = self.side_net(left, "right", left_flip)
                other = self.side_net(right, "left", right_flip)
                condition = [self.flip[left.name] if left_flip else self.flip[left.name].Not(),
                             self.flip[right.name] if right_flip else self.flip[right.name].Not()]
                if net != other:
                    m.AddBoolOr([share.Not()] + [literal.Not() for literal in condition])
                elif self.internal_pair(net):
                    m.AddBoolOr([share.Not(), plain] + [literal.Not() for literal in condition])
                else:
                    m.AddBoolOr([plain.Not()] + [literal.Not() for literal in condition])
        distance = self.gate[right.name] - self.gate[left.name]
        if fixed_pitch is not None:
            m.Add(distance == fixed_pitch).OnlyEnforceIf(share)
            m.Add(distance >= contacted_pitch()).OnlyEnforceIf([share, plain.Not()])
        else:
            m.Add(distance == plain_pitch()).OnlyEnforceIf(plain)
            m.Add(distance == contacted_pitch()).OnlyEnforceIf([share, plain.Not()])
        m.Add(distance >= 2 * contacted_pitch()).OnlyEnforceIf([follows, share.Not()])
        m.Add(distance >= plain_pitch()).OnlyEnforceIf(follows)

    def _metal1(self):
        m = self.m
        self.m1_columns = range(M1_CLEAR, self.columns - M1_CLEAR + 1)
        self.use = {}
        self.node_id = {}
        for column in self.m1_columns:
            for row in range(len(ROWS)):
                self.node_id[(column, row)] = self.new_node()
                literals = {}
                for net in self.nets:
                    literal = m.NewBoolVar(f"u_{column}_{row}_{net}")
                    literals[net] = literal
                    self.node_use[net].append((self.node_id[(column, row)], literal))
                self.use[(column, row)] = literals
                m.AddAtMostOne(literals.values())

        self.h_edge = {}
        self.v_edge = {}
        for (column, row), literals in self.use.items():
            if (column + 1, row) in self.use:
                for net in self.nets:
                    edge = m.NewBoolVar(f"eh_{column}_{row}_{net}")
                    self.implies_all(edge, [literals[net], self.use[(column + 1, row)][net]])
                    self.h_edge[(column, row, net)] = edge
                    self.edges[net].append((self.node_id[(column, row)], self.node_id[(column + 1, row)], edge))
            if (column, row + 1) in self.use:
                for net in self.nets:
                    edge = m.NewBoolVar(f"ev_{column}_{row}_{net}")
                    self.implies_all(edge, [literals[net], self.use[(column, row + 1)][net]])
                    self.v_edge[(column, row, net)] = edge
                    self.edges[net].append((self.node_id[(column, row)], self.node_id[(column, row + 1)], edge))

        # rails are one node each
        self.rail_node = {"VSS": self.new_node(), "VDD": self.new_node()}
        self.rail_edge = {}
        top = len(ROWS) - 1
        for column in self.m1_columns:
            for net, row in (("VSS", 0), ("VDD", top)):
                if net not in self.nets:
                    continue
                edge = m.NewBoolVar(f"rail_{column}_{net}")
                m.AddImplication(edge, self.use[(column, row)][net])
                self.rail_edge[(column, net)] = edge
                self.edges[net].append((self.rail_node[net], self.node_id[(column, row)], edge))

        # spacing between nets, and notches inside a net
        for (column, row), literals in self.use.items():
            for step in range(1, M1_REACH + 1):
                other = self.use.get((column + step, row))
                if other is None:
                    continue
                for net in self.nets:
                    m.AddAtMostOne([literals[net]] + [other[name] for name in other if name != net])
                    if step >= 3:
                        m.AddBoolOr([literals[net].Not(), other[net].Not(), self.h_edge[(column, row, net)]])
        for row in range(len(ROWS) - 1):
            for column in self.m1_columns:
                for step in range(1, M1_REACH + 1):
                    if column + step not in self.m1_columns:
                        continue
                    mine = [self.v_edge[(column, row, net)] for net in self.nets]
                    theirs = [self.v_edge[(column + step, row, net)] for net in self.nets]
                    for index, net in enumerate(self.nets):
                        m.AddAtMostOne([mine[index]] + [edge for position, edge in enumerate(theirs) if position != index])
                        if step >= 3:
                            m.AddBoolOr([mine[index].Not(), theirs[index].Not(),
                                         self.v_edge[(column + 1, row, net)]])
        for net in SUPPLIES:
            for column in self.m1_columns:
                for step in (3, 4):
                    if (column + step, net) in self.rail_edge:
                        m.AddBoolOr([self.rail_edge[(column, net)].Not(), self.rail_edge[(column + step, net)].Not(),
                                     self.rail_edge[(column + 1, net)]])

    def clear_of_verticals(self, literal, column, row, net, steps, below=True, above=True):
        """A shape that overhangs a row's wire forbids same-net verticals close beside it (M1.b notch)."""
        top = len(ROWS) - 1
        for step in steps:
            for spot in (column - step, column + step):
                blocked = []
                if below:
                    blocked.append(self.v_edge.get((spot, row - 1, net)))
                    if row == 0:
                        blocked.append(self.rail_edge.get((spot, net)))
                if above:
                    blocked.append(self.v_edge.get((spot, row, net)))
                    if row == top:
                        blocked.append(self.rail_edge.get((spot, net)))
                for edge in blocked:
                    if edge is not None:
                        self.m.AddImplication(literal, edge.Not())

    def landing(self, column, row, net, half):
        """Literals for a Metal1 run of half columns either side of column, all of net."""
        if any((column + offset, row) not in self.use for offset in (-half, half)):
            return None
        needed = []
        for offset in range(-half, half + 1):
            needed.append(self.use[(column + offset, row)][net])
            if offset < half:
                needed.append(self.h_edge[(column + offset, row, net)])
        return needed

    def _metal2(self):
        m = self.m
        self.track_columns = [x // tp.X_STEP for x in tp.track_columns(self.width)]
        self.m2 = {}
        self.m2_id = {}
        self.m2_edge = {}
        self.via = {}
        routed = self.signal_nets
        for column in self.track_columns:
            for row in range(len(ROWS)):
                self.m2_id[(column, row)] = self.new_node()
                literals = {}
                for net in routed:
                    literal = m.NewBoolVar(f"m2_{column}_{row}_{net}")
                    literals[net] = literal
                    self.node_use[net].append((self.m2_id[(column, row)], literal))
                self.m2[(column, row)] = literals
                m.AddAtMostOne(literals.values())
            for row in range(len(ROWS)):
                for net in routed:
                    if row + 1 < len(ROWS):
                        edge = m.NewBoolVar(f"m2e_{column}_{row}_{net}")
                        self.implies_all(edge, [self.m2[(column, row)][net], self.m2[(column, row + 1)][net]])
                        self.m2_edge[(column, row, net)] = edge
                        self.edges[net].append((self.m2_id[(column, row)], self.m2_id[(column, row + 1)], edge))
                    landing = self.landing(column, row, net, VIA_HALF)
                    if landing is None:
                        continue
                    via = m.NewBoolVar(f"via_{column}_{row}_{net}")
                    self.implies_all(via, landing + [self.m2[(column, row)][net]])
                    self.clear_of_verticals(via, column, row, net, PAD_NOTCH)
                    self.via[(column, row, net)] = via
                    self.edges[net].append((self.m2_id[(column, row)], self.node_id[(column, row)], via))
            # M2.b between rows, M2.d by two nodes at least
            for row in range(len(ROWS)):
                for net in routed:
                    below = self.m2_edge.get((column, row - 1, net))
                    above = self.m2_edge.get((column, row, net))
                    m.AddBoolOr([self.m2[(column, row)][net].Not()] + [edge for edge in (below, above) if edge is not None])
                    if row + 1 < len(ROWS):
                        upper = self.m2[(column, row + 1)]
                        m.AddAtMostOne([self.m2[(column, row)][net]] + [upper[name] for name in upper if name != net])
                        m.AddBoolOr([self.m2[(column, row)][net].Not(), upper[net].Not(), self.m2_edge[(column, row, net)]])

    def _band(self):
        m = self.m
        low = 4
        high = (self.width - 155) // 40
        self.band_positions = range(low, high + 1)
        self.occ = {}
        self.band_id = {}
        for h in self.band_positions:
            self.band_id[h] = self.new_node()
            literals = {}
            for net in self.gate_nets:
                literal = m.NewBoolVar(f"poly_{h}_{net}")
                literals[net] = literal
                self.node_use[net].append((self.band_id[h], literal))
            self.occ[h] = literals
            if literals:
                m.AddAtMostOne(literals.values())
        for h in self.band_positions:
            for step in range(1, BAND_SPACE):
                other = self.occ.get(h + step)
                if other is None:
                    continue
                for net in self.gate_nets:
                    m.AddAtMostOne([self.occ[h][net]] + [other[name] for name in other if name != net])
                    if step >= 2:
                        m.AddBoolOr([self.occ[h][net].Not(), other[net].Not(), self.occ[h + 1][net]])
            if h + 1 in self.occ:
                for net in self.gate_nets:
                    edge = self.and_of([self.occ[h][net], self.occ[h + 1][net]], f"pe_{h}_{net}")
                    self.edges[net].append((self.band_id[h], self.band_id[h + 1], edge))

        # gates enter the band at their own column
        for device in self.cell.devices:
            for column, literal in self.at[device.name].items():
                h = 2 * column + 1
                if h not in self.occ:
                    m.Add(literal == 0)
                    continue
                m.AddImplication(literal, self.occ[h][device.gate])

        # gate contacts on the band, under a Metal1 bar across the gap rows
        self.gate_contact = {}
        for column in self.m1_columns:
            for net in self.gate_nets:
                span = [2 * column + offset for offset in range(-BAND_CONTACT, BAND_CONTACT + 1)]
                if any(h not in self.occ for h in span):
                    continue
                contact = m.NewBoolVar(f"gc_{column}_{net}")
                self.implies_all(contact, [self.occ[h][net] for h in span])
                self.implies_all(contact, [self.v_edge[(column, row, net)] for row in range(GAP_LOW, GAP_HIGH)])
                self.gate_contact[(column, net)] = contact
                self.edges[net].append((self.band_id[2 * column], self.node_id[(column, GAP_LOW)], contact))
        # Cnt.b between gate contacts
        reach = _steps(value("Cnt.a") + value("Cnt.b"), tp.X_STEP)
        for column in self.m1_columns:
            window = [literal for (other, net), literal in self.gate_contact.items() if column <= other < column + reach]
            if len(window) > 1:
                m.AddAtMostOne(window)

    def _contacts(self):
        """Diffusion contacts follow the placement; each is a terminal of its net."""
        m = self.m
        self.terminal_node = {}
        self.contact_at = {}
        devices = {device.name: device for device in self.cell.devices}
        plain_left = {name: [] for name in devices}
        plain_right = {name: [] for name in devices}
        for (left, right), literal in self.plain.items():
            plain_right[left].append(literal)
            plain_left[right].append(literal)

        for device in self.cell.devices:
            rows = device_rows(device)
            for side, offset, plains in (("left", -3, plain_left[device.name]), ("right", 4, plain_right[device.name])):
                node = self.new_node()
                self.terminal_node[(device.name, side)] = node
                contacted = self.or_of(plains, f"plainside_{device.name}_{side}").Not()
                for flipped in (0, 1):
                    net = self.side_net(device, side, flipped)
                    flip = self.flip[device.name] if flipped else self.flip[device.name].Not()
                    for column, at in self.at[device.name].items():
                        spot = column + offset
                        here = self.and_of([at, flip, contacted], f"dc_{device.name}_{side}_{flipped}_{column}")
                        if (spot, rows[0]) not in self.use:
                            m.Add(here == 0)
                            continue
                        self.contact_at.setdefault((device.kind, spot, net, tuple(rows)), []).append(here)
                        self.implies_all(here, [self.v_edge[(spot, row, net)] for row in rows[:-1]])
                        self.implies_all(here, [self.use[(spot, row)][net] for row in rows])
                        self.clear_of_verticals(here, spot, rows[0], net, CAP_NOTCH, above=False)
                        self.clear_of_verticals(here, spot, rows[-1], net, CAP_NOTCH, below=False)
                        self.edges[net].append((node, self.node_id[(spot, rows[0])], here))
            gate_node = self.new_node()
            self.terminal_node[(device.name, "gate")] = gate_node
            for column, at in self.at[device.name].items():
                h = 2 * column + 1
                if h in self.band_id:
                    self.edges[device.gate].append((gate_node, self.band_id[h], at))

        # shared diffusion joins the two terminals
        for (left, right), share in self.share.items():
            for flipped in (0, 1):
                net = self.side_net(devices[left], "right", flipped)
                flip = self.flip[left] if flipped else self.flip[left].Not()
                joined = self.and_of([share, flip], f"join_{left}_{right}_{flipped}")
                self.edges[net].append((self.terminal_node[(left, "right")], self.terminal_node[(right, "left")], joined))

    def _pins(self):
        self.access = {}
        for net in self.signal_nets:
            if net not in self.cell.ports:
                continue
            candidates = []
            for column in self.track_columns:
                for row in range(len(ROWS)):
                    landing = self.landing(column, row, net, ACCESS_HALF)
                    if landing is None:
                        continue
                    literal = self.m.NewBoolVar(f"acc_{column}_{row}_{net}")
                    self.implies_all(literal, landing)
                    self.clear_of_verticals(literal, column, row, net, PAD_NOTCH)
                    self.access[(column, row, net)] = literal
                    candidates.append(literal)
            if len(candidates) < 2:
                raise ModelError(f"{self.cell.name}: pin {net} has {len(candidates)} Via1 access candidates at {self.sites} sites")
            self.m.Add(sum(candidates) >= 2)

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
        for (column, row), literals in self.use.items():
            for net, literal in literals.items():
                incident = [self.h_edge.get((column, row, net)), self.h_edge.get((column - 1, row, net)),
                            self.v_edge.get((column, row, net)), self.v_edge.get((column, row - 1, net)),
                            self.rail_edge.get((column, net))]
                incident += [literal2 for (c2, r2, n2), literal2 in self.via.items() if (c2, r2, n2) == (column, row, net)]
                incident = [edge for edge in incident if edge is not None]
                m.AddBoolOr(incident + [literal.Not()])

    def _objective(self):
        m = self.m
        metal2 = sum(self.m2_edge.values()) if self.m2_edge else 0
        vias = sum(self.via.values()) if self.via else 0
        contacts = sum(self.gate_contact.values()) if self.gate_contact else 0
        wire = sum(self.h_edge.values()) + sum(self.v_edge.values()) + sum(self.rail_edge.values())
        poly = sum(literal for literals in self.occ.values() for literal in literals.values())
        self.objective_terms = (metal2, vias + contacts, wire + poly)
        self.objective_expression = WEIGHT_METAL2 * metal2 + WEIGHT_VIA * (vias + contacts) + wire + poly
        m.Minimize(self.objective_expression)

    # solve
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

    def _run(self, workers, limit, objective=True, metal2=True):
        solver = cp_model.CpSolver()
        parameters = solver.parameters
        parameters.random_seed = SEED
        parameters.num_workers = workers
        parameters.interleave_search = workers > 1
        parameters.max_deterministic_time = max(limit, 0.01)
        # presolve probing and symmetry detection took half the wall time on the inverters
        parameters.cp_model_probing_level = 0
        parameters.symmetry_level = 0
        if objective and metal2:
            return solver, solver.Solve(self.m)
        restricted = self.m.clone()
        if not objective:
            restricted.clear_objective()
        if not metal2:
            for literals in self.m2.values():
                for literal in literals.values():
                    restricted.Add(literal == 0)
        return solver, solver.Solve(restricted)

    def solve(self, first_limit=FIRST_LIMIT, improve_limit=IMPROVE_LIMIT):
        """A first solution on one worker, then improvement from it as a hint."""
        solution = Solution(self.sites, "UNKNOWN")
        totals = {"conflicts": 0, "branches": 0, "deterministic_time": 0.0}

        def account(solver):
            totals["conflicts"] += solver.NumConflicts()
            totals["branches"] += solver.NumBranches()
            totals["deterministic_time"] = round(totals["deterministic_time"] + solver.deterministic_time, 3)

        # first solution: without Metal2, which most cells do not need, then with it
        solver, status = self._run(1, first_limit, objective=False, metal2=False)
        account(solver)
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            solver, status = self._run(1, first_limit, objective=False)
            account(solver)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            self._hint(solver)
            first = solver
            solver, status = self._run(WORKERS, improve_limit)
            account(solver)
            if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                # the improvement found nothing better within its count; keep the first solution
                solver, status = first, cp_model.FEASIBLE
                solution.status = "FEASIBLE"
                solution.objective = float(solver.Value(self.objective_expression))
                solution.bound = 0.0
            else:
                solution.status = solver.StatusName(status)
                solution.objective = solver.ObjectiveValue()
                solution.bound = solver.BestObjectiveBound()
            self._read(solver, solution)
        else:
            solution.status = solver.StatusName(status)
        solution.counts = {**totals, **solution.counts}
        return solution

    def _hint(self, solver):
        self.m.ClearHints()
        for index in range(len(self.m.Proto().variables)):
            variable = self.m.GetIntVarFromProtoIndex(index)
            self.m.AddHint(variable, solver.Value(variable))

    def _read(self, solver, solution):
        """Reads the solution, leaving out metal and poly that reach no terminal."""
        value_of = solver.BooleanValue
        reached = self._reached(solver)

        def kept(net, *nodes):
            return net in reached and all(node in reached[net] for node in nodes)

        removed = 0
        for device in self.cell.devices:
            solution.devices[device.name] = (solver.Value(self.gate[device.name]), value_of(self.flip[device.name]))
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
        for (column, row, net), literal in self.via.items():
            if value_of(literal) and kept(net, self.m2_id[(column, row)], self.node_id[(column, row)]):
                solution.vias.append((column, row, net))
        for (column, row, net), literal in self.access.items():
            if value_of(literal) and kept(net, self.node_id[(column, row)]):
                solution.access.append((column, row, net))
        solution.counts["floating_removed"] = removed


def minimum_sites(cell, recipe):
    """A lower bound on the width from the longer diffusion row."""
    if not cell.devices:
        return recipe.sites
    longest = 0
    for kind in ("n", "p"):
        count = sum(1 for device in cell.devices if device.kind == kind)
        if count:
            span = 3 + CONTACT_CLEAR + (count - 1) * plain_pitch() + 4 + CONTACT_CLEAR
            longest = max(longest, span)
    return max(1, _steps(longest * tp.X_STEP, tp.SITE_WIDTH))
