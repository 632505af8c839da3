"""Via1 and Metal2 of the routing model."""

from . import grid
from .schematic import SUPPLIES

ROWS = grid.ROWS


class Metal2Layer:
    def _metal2(self):
        m = self.m
        self.m2 = {}
        self.m2_id = {}
        self.m2_edge = {}
        self.m2_across = {}
        self.via = {}
        routed = {column: [net for net in self.nets_at(column) if net not in SUPPLIES] for column in self.track_columns}

        # nodes and vertical wires on the tracks
        for column in self.track_columns:
            for row in range(len(ROWS)):
                self.m2_id[(column, row)] = self.new_node()
                literals = {}
                for net in routed[column]:
                    literal = m.NewBoolVar(f"m2_{column}_{row}_{net}")
                    literals[net] = literal
                    self.node_use[net].append((self.m2_id[(column, row)], literal))
                self.m2[(column, row)] = literals
                if literals:
                    m.AddAtMostOne(literals.values())
            for row in range(len(ROWS) - 1):
                for net in routed[column]:
                    edge = m.NewBoolVar(f"m2e_{column}_{row}_{net}")
                    self.implies_all(edge, [self.m2[(column, row)][net], self.m2[(column, row + 1)][net]])
                    self.m2_edge[(column, row, net)] = edge
                    self.edges[net].append((self.m2_id[(column, row)], self.m2_id[(column, row + 1)], edge))

        # horizontal wires between neighbouring tracks on the Metal1 rows
        if self.horizontal_metal2:
            for column, right in zip(self.track_columns, self.track_columns[1:]):
                for row in range(len(ROWS)):
                    for net in routed[column]:
                        if net not in routed[right]:
                            continue
                        edge = m.NewBoolVar(f"m2h_{column}_{row}_{net}")
                        self.implies_all(edge, [self.m2[(column, row)][net], self.m2[(right, row)][net]])
                        self.m2_across[(column, row, net)] = edge
                        self.edges[net].append((self.m2_id[(column, row)], self.m2_id[(right, row)], edge))

        for column in self.track_columns:
            for row in range(len(ROWS)):
                for net in routed[column]:
                    self._via(column, row, net)

        # pieces span two nodes at least (M2.d); other nets on a track keep M2.b between capped ends
        for column in self.track_columns:
            for row in range(len(ROWS)):
                for net in routed[column]:
                    incident = [self.m2_edge.get((column, row - 1, net)), self.m2_edge.get((column, row, net)),
                                self.m2_across.get((column - grid.TRACK_STEP, row, net)), self.m2_across.get((column, row, net))]
                    m.AddBoolOr([self.m2[(column, row)][net].Not()] + [edge for edge in incident if edge is not None])
                    for apart in range(1, grid.METAL2_APART):
                        if row + apart >= len(ROWS):
                            continue
                        upper = self.m2[(column, row + apart)]
                        m.AddAtMostOne([self.m2[(column, row)][net]] + [upper[name] for name in upper if name != net])
                        if apart == 1:
                            m.AddBoolOr([self.m2[(column, row)][net].Not(), upper[net].Not(),
                                         self.m2_edge[(column, row, net)]])

    def _via(self, column, row, net):
        """A Via1 whose pad meets M1.d as part of its Metal1 polygon: a run along its row, or a vertical
        wire of its net at its node, which a contact strip of two Conts also is."""
        m = self.m
        node = self.use.get((column, row), {}).get(net)
        if node is None:
            return
        options = []
        run = self.landing(column, row, net, grid.VIA_HALF)
        if run is not None:
            options.append(self.and_of(run, f"run_{column}_{row}_{net}"))
        options += [edge for edge in (self.v_edge.get((column, row, net)), self.v_edge.get((column, row - 1, net)))
                    if edge is not None]
        if not options:
            return
        via = m.NewBoolVar(f"via_{column}_{row}_{net}")
        self.implies_all(via, [node, self.m2[(column, row)][net]])
        m.AddBoolOr(options + [via.Not()])
        self.clear_of_verticals(via, column, row, net, grid.PAD_NOTCH)

        # the pad is wider than a wire, so other nets keep M1.b from the pad as drawn
        for offset in range(1, grid.PAD_REACH + 1):
            for spot in (column - offset, column + offset):
                if (spot, row) not in self.use:
                    continue
                own = self.use[(spot, row)].get(net)
                m.Add(via + self.taken[(spot, row)] - (own if own is not None else 0) <= 1)
        self.via[(column, row, net)] = via
        self.edges[net].append((self.m2_id[(column, row)], self.node_id[(column, row)], via))

    def _pad_slots(self):
        """A Via1 pad or an access pad beside a same-net strip with one Cont, 3 to 5 columns along its
        row, leaves a slot under M1.b between the pad and the strip's end caps, so they are kept apart."""
        singles = {}
        for (kind, column, net, rows), literals in self.contact_at.items():
            if len(rows) == 1:
                singles.setdefault((column, rows[0], net), []).extend(literals)
        for pads in (self.via, self.access):
            for (column, row, net), pad in pads.items():
                for offset in grid.PAD_NOTCH:
                    for spot in (column - offset, column + offset):
                        for strip in singles.get((spot, row, net), []):
                            self.m.AddBoolOr([pad.Not(), strip.Not()])

