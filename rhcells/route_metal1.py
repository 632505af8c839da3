"""Metal1, diffusion contacts and the rails of the routing model."""

from . import grid
from .schematic import SUPPLIES

ROWS = grid.ROWS


class Metal1Layer:
    """Metal1 nodes and wires on the track rows, the contact strips that the placement fixes, and the
    rails as one node each."""

    def _metal1(self):
        m = self.m
        self.use = {}
        self.taken = {}
        self.node_id = {}
        for column in self.m1_columns:
            here = self.nets_at(column)
            for row in range(len(ROWS)):
                self.node_id[(column, row)] = self.new_node()
                literals = {}
                for net in here:
                    literal = m.NewBoolVar(f"u_{column}_{row}_{net}")
                    literals[net] = literal
                    self.node_use[net].append((self.node_id[(column, row)], literal))
                self.use[(column, row)] = literals
                self.taken[(column, row)] = self.or_of(list(literals.values()))
                if literals:
                    m.AddAtMostOne(literals.values())

        self.h_edge = {}
        self.v_edge = {}
        for (column, row), literals in self.use.items():
            right = self.use.get((column + 1, row))
            if right is not None:
                for net in literals:
                    if net in right:
                        edge = m.NewBoolVar(f"eh_{column}_{row}_{net}")
                        self.implies_all(edge, [literals[net], right[net]])
                        self.h_edge[(column, row, net)] = edge
                        self.edges[net].append((self.node_id[(column, row)], self.node_id[(column + 1, row)], edge))
            upper = self.use.get((column, row + 1))
            if upper is not None:
                for net in literals:
                    edge = m.NewBoolVar(f"ev_{column}_{row}_{net}")
                    self.implies_all(edge, [literals[net], upper[net]])
                    self.v_edge[(column, row, net)] = edge
                    self.edges[net].append((self.node_id[(column, row)], self.node_id[(column, row + 1)], edge))

        # rails are one node each
        self.rail_node = {"VSS": self.new_node(), "VDD": self.new_node()}
        self.rail_edge = {}
        top = len(ROWS) - 1
        for column in self.m1_columns:
            for net, row in (("VSS", 0), ("VDD", top)):
                if net in self.use[(column, row)]:
                    edge = m.NewBoolVar(f"rail_{column}_{net}")
                    m.AddImplication(edge, self.use[(column, row)][net])
                    self.rail_edge[(column, net)] = edge
                    self.edges[net].append((self.rail_node[net], self.node_id[(column, row)], edge))

        # spacing between nets, and notches inside a net
        for (column, row), literals in self.use.items():
            for step in range(1, grid.M1_REACH + 1):
                other = self.use.get((column + step, row))
                if other is None:
                    continue
                # a net here and any other net there (the other order is the pair seen from there)
                for net, literal in literals.items():
                    own = other.get(net)
                    m.Add(literal + self.taken[(column + step, row)] - (own if own is not None else 0) <= 1)
                    if step >= 3 and own is not None:
                        m.AddBoolOr([literal.Not(), own.Not(), self.h_edge[(column, row, net)]])
        self.v_any = {}
        for row in range(len(ROWS) - 1):
            for column in self.m1_columns:
                edges = [self.v_edge[(column, row, net)] for net in self.use[(column, row)]
                         if (column, row, net) in self.v_edge]
                self.v_any[(column, row)] = self.or_of(edges)
        for row in range(len(ROWS) - 1):
            for column in self.m1_columns:
                for step in range(1, grid.M1_REACH + 1):
                    if column + step not in self.m1_columns:
                        continue
                    theirs_any = self.v_any[(column + step, row)]
                    for net in self.use[(column, row)]:
                        mine = self.v_edge.get((column, row, net))
                        if mine is None:
                            continue
                        theirs = self.v_edge.get((column + step, row, net))
                        m.Add(mine + theirs_any - (theirs if theirs is not None else 0) <= 1)
                        if step >= 3 and theirs is not None:
                            m.AddBoolOr([mine.Not(), theirs.Not(), self.v_edge[(column + 1, row, net)]])
        for net in SUPPLIES:
            for column in self.m1_columns:
                for step in (3, 4):
                    if (column, net) in self.rail_edge and (column + step, net) in self.rail_edge:
                        middle = self.rail_edge.get((column + 1, net))
                        m.AddBoolOr([self.rail_edge[(column, net)].Not(), self.rail_edge[(column + step, net)].Not()]
                                    + ([middle] if middle is not None else []))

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
        needed = []
        for offset in range(-half, half + 1):
            literal = self.use.get((column + offset, row), {}).get(net)
            if literal is None:
                return None
            needed.append(literal)
            if offset < half:
                edge = self.h_edge.get((column + offset, row, net))
                if edge is None:
                    return None
                needed.append(edge)
        return needed


    def _contacts(self):
        """Diffusion contacts follow the placement; each is a terminal of its net."""
        m = self.m
        self.terminal_node = {}
        self.contact_at = {}
        plain_left = {name: [] for name in self.devices}
        plain_right = {name: [] for name in self.devices}
        for (left, right), literal in self.plain.items():
            plain_right[left].append(literal)
            plain_left[right].append(literal)

        for device in self.cell.devices:
            rows = grid.device_rows(device)
            for side, offset, plains in (("left", -3, plain_left[device.name]), ("right", 4, plain_right[device.name])):
                node = self.new_node()
                self.terminal_node[(device.name, side)] = node
                contacted = self.or_of(plains, f"plainside_{device.name}_{side}").Not()
                for flipped in self.flip_values[device.name]:
                    net = grid.side_net(device, side, flipped)
                    flip = self.flip[device.name] if flipped else self.flip[device.name].Not()
                    for column, at in self.at[device.name].items():
                        spot = column + offset
                        here = self.and_of([at, flip, contacted], f"dc_{device.name}_{side}_{flipped}_{column}")
                        needed = [self.use.get((spot, row), {}).get(net) for row in rows]
                        needed += [self.v_edge.get((spot, row, net)) for row in rows[:-1]]
                        if any(literal is None for literal in needed):
                            m.Add(here == 0)
                            continue
                        self.contact_at.setdefault((device.kind, spot, net, rows), []).append(here)
                        self.implies_all(here, needed)
                        self.clear_of_verticals(here, spot, rows[0], net, grid.CAP_NOTCH, above=False)
                        self.clear_of_verticals(here, spot, rows[-1], net, grid.CAP_NOTCH, below=False)
                        if len(rows) == 1:
                            self._single_contact_area(here, spot, rows[0], net)
                        self.edges[net].append((node, self.node_id[(spot, rows[0])], here))
            gate_node = self.new_node()
            self.terminal_node[(device.name, "gate")] = gate_node
            for column, at in self.at[device.name].items():
                h = 2 * column + 1
                if device.gate in self.occ.get(h, {}):
                    self.edges[device.gate].append((gate_node, self.band_id[h], at))

        # shared diffusion joins the two terminals
        for (left, right), share in self.share.items():
            for flipped in (0, 1):
                net = grid.side_net(self.devices[left], "right", flipped)
                flip = self.flip[left] if flipped else self.flip[left].Not()
                joined = self.and_of([share, flip], f"join_{left}_{right}_{flipped}")
                self.edges[net].append((self.terminal_node[(left, "right")], self.terminal_node[(right, "left")], joined))

    def _single_contact_area(self, here, column, row, net):
        """A strip with one Cont needs a wire to the next track, a run along its own or, on the row
        next to its rail, the rail itself (M1.d)."""
        options = [self.v_edge.get((column, row, net)), self.v_edge.get((column, row - 1, net))]
        if (net, row) in (("VSS", 0), ("VDD", len(ROWS) - 1)):
            options.append(self.rail_edge.get((column, net)))
        for start in range(column - grid.SINGLE_RUN, column + 1):
            run = [self.h_edge.get((start + step, row, net)) for step in range(grid.SINGLE_RUN)]
            if all(edge is not None for edge in run):
                options.append(self.and_of(run))
        options = [option for option in options if option is not None]
        self.m.AddBoolOr(options + [here.Not()])

