"""Placement model of one cell at one width: device columns, flips, diffusion sharing and the poly band."""

from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import grid, hint
from . import template as tp
from .schematic import SUPPLIES

# objective weights: the summed span of the nets first, then band length
WEIGHT_SPAN = 1000


@dataclass
class Placement:
    sites: int
    devices: dict = field(default_factory=dict)       # name -> (gate column, flipped)
    shares: list = field(default_factory=list)        # (left, right, contacted)
    band: dict = field(default_factory=dict)          # h -> net
    objective: float = 0.0
    bound: float = 0.0


def run_solver(model, limit, workers, seed, assumptions=()):
    """One deterministic CP-SAT run; returns the solver and its status."""
    solver = cp_model.CpSolver()
    parameters = solver.parameters
    parameters.random_seed = seed
    parameters.num_workers = workers
    parameters.interleave_search = workers > 1
    parameters.max_deterministic_time = max(limit, 0.01)
    # presolve probing and symmetry detection took half the wall time on the inverters
    parameters.cp_model_probing_level = 0
    parameters.symmetry_level = 0
    model.ClearAssumptions()
    if assumptions:
        model.AddAssumptions(list(assumptions))
    return solver, solver.Solve(model)


def hint_from(model, solver):
    """Sets every variable's hint to its value in a solver's solution."""
    model.ClearHints()
    for index in range(len(model.Proto().variables)):
        variable = model.GetIntVarFromProtoIndex(index)
        model.AddHint(variable, solver.Value(variable))


def model_size(model):
    proto = model.Proto()
    return len(proto.variables), len(proto.constraints)


class BooleanModel:
    """A CP-SAT model with reified AND and OR of literals."""

    m: cp_model.CpModel

    def and_of(self, literals, name=""):
        result = self.m.NewBoolVar(name)
        for literal in literals:
            self.m.AddImplication(result, literal)
        self.m.AddBoolOr([literal.Not() for literal in literals] + [result])
        return result

    def or_of(self, literals, name=""):
        result = self.m.NewBoolVar(name)
        if not literals:
            self.m.Add(result == 0)
            return result
        self.m.AddBoolOr(literals).OnlyEnforceIf(result)
        for literal in literals:
            self.m.AddImplication(literal, result)
        return result


class PlaceModel(BooleanModel):
    def __init__(self, cell, recipe, sites, horizontal_metal2=None):
        self.cell = cell
        self.recipe = recipe
        self.sites = sites
        self.horizontal_metal2 = grid.horizontal_metal2(recipe, horizontal_metal2)
        self.width = sites * tp.SITE_WIDTH
        self.columns = self.width // tp.X_STEP
        self.m = cp_model.CpModel()
        self.devices = {device.name: device for device in cell.devices}
        self.gate_nets = sorted({device.gate for device in cell.devices}, key=cell.nets.index)
        self.m1_columns = grid.metal1_columns(self.columns)
        self.restrictions = []
        self._devices()
        self._rows()
        self._chains()
        if not self.horizontal_metal2:
            self.restrictions.append("vertical Metal2")
        self._equal_devices()
        self._band()
        self._strips()
        self._capacity()
        self._objective()
        self._hint()

    # devices and rows
    def _devices(self):
        m = self.m
        low, high = grid.gate_range(self.columns)
        if high < low and self.cell.devices:
            raise grid.GeneratorError(f"{self.cell.name}: {self.sites} sites leave no room for a device")
        self.gate = {}
        self.flip = {}
        self.at = {}
        for device in self.cell.devices:
            self.gate[device.name] = m.NewIntVar(low, high, f"g_{device.name}")
            self.flip[device.name] = m.NewBoolVar(f"f_{device.name}")
            self.at[device.name] = {column: m.NewBoolVar(f"at_{device.name}_{column}")
                                    for column in range(low, high + 1)}
            m.AddExactlyOne(self.at[device.name].values())
            m.Add(self.gate[device.name] == sum(column * literal for column, literal in self.at[device.name].items()))

    def _rows(self):
        m = self.m
        self.share = {}
        self.plain = {}
        self.follows = {}
        pitches = {}
        for first, second, distance in self.recipe.pairs:
            pitches[(first, second)] = pitches[(second, first)] = grid.pair_pitch(distance)
        for kind in ("n", "p"):
            row = [device for device in self.cell.devices if device.kind == kind]
            if not row:
                continue
            arcs = []
            for index, device in enumerate(row, start=1):
                arcs.append((0, index, m.NewBoolVar(f"first_{device.name}")))
                arcs.append((index, 0, m.NewBoolVar(f"last_{device.name}")))
            for i, left in enumerate(row, start=1):
                for j, right in enumerate(row, start=1):
                    if i != j:
                        follows = m.NewBoolVar(f"next_{left.name}_{right.name}")
                        self.follows[(left.name, right.name)] = follows
                        arcs.append((i, j, follows))
                        self._neighbours(left, right, follows, pitches.get((left.name, right.name)))
            if len(row) == 1:
                arcs = [arc for arc in arcs if arc[0] == 0 or arc[1] == 0]
            m.AddCircuit(arcs)
        for first, second, _ in self.recipe.pairs:
            m.AddBoolOr([self.share[(first, second)], self.share[(second, first)]])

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
                net = grid.side_net(left, "right", left_flip)
                other = grid.side_net(right, "left", right_flip)
                condition = [self.flip[left.name] if left_flip else self.flip[left.name].Not(),
                             self.flip[right.name] if right_flip else self.flip[right.name].Not()]
                if net != other:
                    m.AddBoolOr([share.Not()] + [literal.Not() for literal in condition])
                elif not grid.internal_pair(self.cell, net):
                    m.AddBoolOr([plain.Not()] + [literal.Not() for literal in condition])
                elif fixed_pitch is not None:
                    m.AddBoolOr([share.Not(), plain] + [literal.Not() for literal in condition])
                # Any other internal series node may be shared with or without a contact, because three
                # gates at the uncontacted pitch leave the middle strap no room for its gate contact.
        distance = self.gate[right.name] - self.gate[left.name]
        if fixed_pitch is not None:
            m.Add(distance == fixed_pitch).OnlyEnforceIf(share)
            m.Add(distance >= grid.contacted_pitch()).OnlyEnforceIf([share, plain.Not()])
        else:
            m.Add(distance == grid.plain_pitch()).OnlyEnforceIf(plain)
            m.Add(distance == grid.contacted_pitch()).OnlyEnforceIf([share, plain.Not()])
        m.Add(distance >= 2 * grid.contacted_pitch()).OnlyEnforceIf([follows, share.Not()])
        m.Add(distance >= grid.plain_pitch()).OnlyEnforceIf(follows)

    def _chains(self):
        """Devices joined by an internal series node share that diffusion, as a recipe pair does."""
        paired = {frozenset((first, second)) for first, second, _ in self.recipe.pairs}
        chained = False
        for left, right in grid.chains(self.cell):
            if frozenset((left.name, right.name)) in paired:
                continue
            self.m.AddBoolOr([self.share[(left.name, right.name)], self.share[(right.name, left.name)]])
            chained = True
        if chained:
            self.restrictions.append("chains")

    def _equal_devices(self):
        """Of two devices that differ only in name, the first by name lies to the left."""
        for first, second in grid.equal_devices(self.cell, self.recipe):
            self.m.Add(self.gate[first.name] < self.gate[second.name])

    # poly band
    def _band(self):
        m = self.m
        low, high = grid.band_range(self.width)
        self.band_positions = range(low, high + 1)
        self.occ = {h: {net: m.NewBoolVar(f"poly_{h}_{net}") for net in self.gate_nets} for h in self.band_positions}
        for h in self.band_positions:
            if self.gate_nets:
                m.AddAtMostOne(self.occ[h].values())
            for step in range(1, grid.BAND_SPACE):
                other = self.occ.get(h + step)
                if other is None:
                    continue
                for net in self.gate_nets:
                    m.AddAtMostOne([self.occ[h][net]] + [other[name] for name in other if name != net])
                    if step >= 2:
                        m.AddBoolOr([self.occ[h][net].Not(), other[net].Not(), self.occ[h + 1][net]])

        # gates enter the band at their own column
        self.gate_at = {}
        for device in self.cell.devices:
            for column, literal in self.at[device.name].items():
                h = 2 * column + 1
                if h not in self.occ:
                    m.Add(literal == 0)
                    continue
                m.AddImplication(literal, self.occ[h][device.gate])
                self.gate_at.setdefault((h, device.gate), []).append(literal)

        # every strap holds a spot for a gate contact (Cnt.d), reached along the strap from each gate
        self.spot = {}
        for column in self.m1_columns:
            span = [2 * column + offset for offset in range(-grid.BAND_CONTACT, grid.BAND_CONTACT + 1)]
            if any(h not in self.occ for h in span):
                continue
            for net in self.gate_nets:
                self.spot[(2 * column, net)] = self.and_of([self.occ[h][net] for h in span], f"spot_{column}_{net}")
        for net in self.gate_nets:
            rightward, leftward = {}, {}
            for h in self.band_positions:
                rightward[h] = m.NewBoolVar(f"right_{h}_{net}")
                leftward[h] = m.NewBoolVar(f"left_{h}_{net}")
            for h in self.band_positions:
                for reach, step in ((rightward, 1), (leftward, -1)):
                    m.AddImplication(reach[h], self.occ[h][net])
                    onward = [literal for literal in (self.spot.get((h, net)), reach.get(h + step)) if literal is not None]
                    m.AddBoolOr(onward + [reach[h].Not()])
            for (h, gate_net), literals in self.gate_at.items():
                if gate_net == net:
                    for literal in literals:
                        m.AddBoolOr([literal.Not(), rightward[h], leftward[h]])

    # diffusion contacts, as seen by the capacity constraint and the span
    def contacted_side(self, name, side):
        plains = [literal for (left, right), literal in self.plain.items()
                  if (side == "left" and right == name) or (side == "right" and left == name)]
        return self.or_of(plains, f"plainside_{name}_{side}").Not()

    def _strips(self):
        """Literals for a contact strip of a net at a column, and terminal positions in band steps."""
        self.strip = {}        # (column, net, kind) -> [literals]
        self.strip_rows = {}   # (column, net, kind) -> fewest rows of a strip there
        self.position = {}     # net -> linear expressions of its terminals, in band steps
        for device in self.cell.devices:
            name = device.name
            rows = len(grid.device_rows(device))
            flip = self.flip[name]
            for side, offset in (("left", -3), ("right", 4)):
                contacted = self.contacted_side(name, side)
                for flipped in (0, 1):
                    net = grid.side_net(device, side, flipped)
                    condition = flip if flipped else flip.Not()
                    for column, at in self.at[name].items():
                        here = self.and_of([at, condition, contacted])
                        key = (column + offset, net, device.kind)
                        self.strip.setdefault(key, []).append(here)
                        self.strip_rows[key] = min(rows, self.strip_rows.get(key, rows))
            gate = self.gate[name]
            self.position.setdefault(device.gate, []).append(2 * gate + 1)
            self.position.setdefault(device.source, []).append(2 * gate - 6 + 14 * flip)
            self.position.setdefault(device.drain, []).append(2 * gate + 8 - 14 * flip)

    def _capacity(self):
        """At every column, the nets that must cross it fit in its free Metal1 tracks, the Metal2 lanes
        over it and the band."""
        m = self.m
        rows = len(grid.ROWS)
        signal = [net for net in self.cell.nets if net not in SUPPLIES]
        present = {}
        for (column, net, kind), literals in self.strip.items():
            present[(column, net, kind)] = self.or_of(literals)
        terminal = {}
        for (column, net, kind), literal in present.items():
            terminal.setdefault((2 * column, net), []).append(literal)
        for (h, net), literals in self.gate_at.items():
            terminal.setdefault((h, net), []).extend(literals)

        # a net is to the left of column c if it has a terminal at a smaller band step
        need = {}
        low, high = 0, 2 * self.columns + 2
        for net in signal:
            left_of = {}
            before = None
            for h in range(low, high + 1):
                literal = m.NewBoolVar("")
                if before is not None:
                    m.AddImplication(before, literal)
                for here in terminal.get((h - 1, net), []):
                    m.AddImplication(here, literal)
                left_of[h] = before = literal
            right_of = {}
            after = None
            for h in range(high, low - 1, -1):
                literal = m.NewBoolVar("")
                if after is not None:
                    m.AddImplication(after, literal)
                for here in terminal.get((h + 1, net), []):
                    m.AddImplication(here, literal)
                right_of[h] = after = literal
            for column in self.m1_columns:
                h = 2 * column
                literal = m.NewBoolVar(f"need_{column}_{net}")
                carried = [self.occ[h][net]] if h in self.occ and net in self.occ[h] else []
                m.AddBoolOr([left_of[h].Not(), right_of[h].Not(), literal] + carried)
                for here in terminal.get((h, net), []):
                    m.AddImplication(here, literal)
                need[(column, net)] = literal
            for column in range(self.columns + 1):
                if column not in self.m1_columns:
                    h = 2 * column
                    carried = [self.occ[h][net]] if h in self.occ and net in self.occ[h] else []
                    m.AddBoolOr([left_of[h].Not(), right_of[h].Not()] + carried)

        # horizontal Metal2 carries nets over the columns between the first and the last track
        tracks = [x // tp.X_STEP for x in tp.track_columns(self.width)]
        for column in self.m1_columns:
            lanes = grid.METAL2_LANES if self.horizontal_metal2 and tracks and tracks[0] <= column <= tracks[-1] else 0
            nets_here = sum(need[(column, net)] for net in signal)
            strips_here = [(self.strip_rows[key] - 1) * literal for key, literal in present.items()
                           if key[0] == column and key[1] in signal]
            m.Add(nets_here + sum(strips_here) <= rows + lanes)
            blocked = []
            for kind in ("n", "p"):
                near = [literal for (other, net, strip_kind), literal in present.items()
                        if strip_kind == kind and abs(other - column) <= grid.M1_REACH]
                if near:
                    fewest = min(self.strip_rows[key] for key in present
                                 if key[2] == kind and abs(key[0] - column) <= grid.M1_REACH)
                    blocked.append((fewest - 1) * self.or_of(near))
            if blocked:
                m.Add(nets_here + sum(blocked) <= rows + lanes)

    def _objective(self):
        m = self.m
        spans = []
        for net, positions in self.position.items():
            if net in SUPPLIES or len(positions) < 2:
                continue
            low = m.NewIntVar(0, 2 * self.columns + 2, f"lo_{net}")
            high = m.NewIntVar(0, 2 * self.columns + 2, f"hi_{net}")
            m.AddMinEquality(low, positions)
            m.AddMaxEquality(high, positions)
            spans.append(high - low)
        poly = sum(literal for literals in self.occ.values() for literal in literals.values())
        self.objective_expression = WEIGHT_SPAN * sum(spans) + poly
        m.Minimize(self.objective_expression)

    def _hint(self):
        """The constructive placement as the solver's hint; CP-SAT repairs whatever it breaks."""
        devices, shares, straps = hint.layout(self.cell, self.recipe, self.sites)
        self.set_hint(devices, shares, straps)

    def set_hint(self, devices, shares, straps=None):
        m = self.m
        m.ClearHints()
        low, high = grid.gate_range(self.columns)
        for name, (column, _) in devices.items():
            m.AddHint(self.gate[name], min(max(column, low), high))
            for other, literal in self.at[name].items():
                m.AddHint(literal, other == column)
        for literal, value in self.topology(Placement(self.sites, devices, shares)):
            m.AddHint(literal, value)
        if straps is not None:
            band = {h: net for net, first, last in straps for h in range(first, last + 1)}
            for h, literals in self.occ.items():
                for net, literal in literals.items():
                    m.AddHint(literal, band.get(h) == net)

    # cuts
    def cut(self, placement, columns=True):
        """Excludes exactly this placement: its columns, flips, shares and breaks.

        The band found here only shows that one exists. The router draws its own, so a placement is
        the same placement whatever its band.

        Without columns the cut takes every placement with the same flips and shares, which is only
        right when the routing was proved impossible for every column and band assignment.
        """
        solution = self.assignment(placement, columns)
        self.m.AddBoolOr([literal.Not() if value else literal for literal, value in solution])

    def topology_cut(self, placement, enforced):
        """The next placements differ from this one in order, flips or shares while enforced holds."""
        pairs = self.topology(placement)
        self.m.AddBoolOr([literal.Not() if value else literal for literal, value in pairs]).OnlyEnforceIf(enforced)

    def topology(self, placement):
        order = sorted(placement.devices, key=lambda name: placement.devices[name][0])
        after = {}
        for row in ("n", "p"):
            names = [name for name in order if self.devices[name].kind == row]
            after.update(zip(names, names[1:]))
        pairs = [(literal, after.get(left) == right) for (left, right), literal in self.follows.items()]
        return pairs + self.assignment(placement, columns=False)

    def assignment(self, placement, columns=True):
        # one column literal a device is enough, because each device takes exactly one column
        pairs = []
        for name, (gate, flipped) in placement.devices.items():
            if columns:
                pairs.append((self.at[name][gate], True))
            pairs.append((self.flip[name], bool(flipped)))
        shared = {(left, right): contacted for left, right, contacted in placement.shares}
        for key, literal in self.share.items():
            pairs.append((literal, key in shared))
            pairs.append((self.plain[key], key in shared and not shared[key]))
        return pairs

    def read(self, solver, objective=True):
        value = solver.BooleanValue
        placement = Placement(self.sites)
        for name in self.at:
            placement.devices[name] = (solver.Value(self.gate[name]), value(self.flip[name]))
        for (left, right), share in self.share.items():
            if value(share):
                placement.shares.append((left, right, not value(self.plain[(left, right)])))
        for h, literals in self.occ.items():
            for net, literal in literals.items():
                if value(literal):
                    placement.band[h] = net
        if objective:
            placement.objective = solver.ObjectiveValue()
            placement.bound = solver.BestObjectiveBound()
        else:
            placement.objective = float(solver.Value(self.objective_expression))
        return placement
