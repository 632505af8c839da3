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
        self.via = {}
        for column in self.track_columns:
            routed = [net for net in self.nets_at(column) if net not in SUPPLIES]
            for row in range(len(ROWS)):
                self.m2_id[(column, row)] = self.new_node()
                literals = {}
                for net in routed:
                    literal = m.NewBoolVar(f"m2_{column}_{row}_{net}")
                    literals[net] = literal
                    self.node_use[net].append((self.m2_id[(column, row)], literal))
                self.m2[(column, row)] = literals
                if literals:
                    m.AddAtMostOne(literals.values())
            for row in range(len(ROWS)):
                for net in routed:
                    if row + 1 < len(ROWS):
                        edge = m.NewBoolVar(f"m2e_{column}_{row}_{net}")
                        self.implies_all(edge, [self.m2[(column, row)][net], self.m2[(column, row + 1)][net]])
                        self.m2_edge[(column, row, net)] = edge
                        self.edges[net].append((self.m2_id[(column, row)], self.m2_id[(column, row + 1)], edge))
                    landing = self.landing(column, row, net, grid.VIA_HALF)
                    if landing is None:
                        continue
                    via = m.NewBoolVar(f"via_{column}_{row}_{net}")
                    self.implies_all(via, landing + [self.m2[(column, row)][net]])
                    self.clear_of_verticals(via, column, row, net, grid.PAD_NOTCH)
                    self.via[(column, row, net)] = via
                    self.edges[net].append((self.m2_id[(column, row)], self.node_id[(column, row)], via))
            # pieces span two nodes at least (M2.d); other nets keep M2.b between capped ends
            for row in range(len(ROWS)):
                for net in routed:
                    below = self.m2_edge.get((column, row - 1, net))
                    above = self.m2_edge.get((column, row, net))
                    m.AddBoolOr([self.m2[(column, row)][net].Not()] + [edge for edge in (below, above) if edge is not None])
                    for apart in range(1, grid.METAL2_APART):
                        if row + apart >= len(ROWS):
                            continue
                        upper = self.m2[(column, row + apart)]
                        m.AddAtMostOne([self.m2[(column, row)][net]] + [upper[name] for name in upper if name != net])
                        if apart == 1:
                            m.AddBoolOr([self.m2[(column, row)][net].Not(), upper[net].Not(),
                                         self.m2_edge[(column, row, net)]])

