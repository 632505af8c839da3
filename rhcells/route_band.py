"""The poly band and the gate contacts of the routing model."""

from . import grid

GAP_LOW, GAP_HIGH = grid.GAP_LOW, grid.GAP_HIGH


class BandLayer:
    def _band(self):
        m = self.m
        band_low, band_high = grid.band_range(self.width)
        self.occ = {}
        for h in range(band_low, band_high + 1):
            here = [net for net in self.gate_nets if self.window[net][0] <= h // 2 and (h + 1) // 2 <= self.window[net][1]]
            self.occ[h] = {net: m.NewBoolVar(f"poly_{h}_{net}") for net in here}
            if len(here) > 1:
                m.AddAtMostOne(self.occ[h].values())
        for h, literals in self.occ.items():
            for step in range(1, grid.BAND_SPACE):
                other = self.occ.get(h + step)
                if not other:
                    continue
                for net, literal in literals.items():
                    strangers = [other[name] for name in other if name != net]
                    if strangers:
                        m.AddAtMostOne([literal] + strangers)
                    if step >= 2 and net in other:
                        m.AddBoolOr([literal.Not(), other[net].Not(), self.occ[h + 1][net]])
        # gates enter the band at their own column
        for device in self.cell.devices:
            for column, literal in self.at[device.name].items():
                poly = self.occ.get(2 * column + 1, {}).get(device.gate)
                if poly is None:
                    m.Add(literal == 0)
                else:
                    m.AddImplication(literal, poly)
        self.band_id = {h: self.new_node() for h in self.occ}
        for h, literals in self.occ.items():
            for net, literal in literals.items():
                self.node_use[net].append((self.band_id[h], literal))
            if h + 1 in self.occ:
                for net, literal in literals.items():
                    upper = self.occ[h + 1].get(net)
                    if upper is not None:
                        edge = self.and_of([literal, upper], f"pe_{h}_{net}")
                        self.edges[net].append((self.band_id[h], self.band_id[h + 1], edge))

        # gate contacts on the band, under a Metal1 bar across the gap rows
        self.gate_contact = {}
        for column in self.m1_columns:
            span = [2 * column + offset for offset in range(-grid.BAND_CONTACT, grid.BAND_CONTACT + 1)]
            for net in self.gate_nets:
                if any(net not in self.occ.get(h, {}) for h in span):
                    continue
                bar = [self.v_edge.get((column, row, net)) for row in range(GAP_LOW, GAP_HIGH)]
                if any(edge is None for edge in bar):
                    continue
                contact = m.NewBoolVar(f"gc_{column}_{net}")
                self.implies_all(contact, [self.occ[h][net] for h in span])
                self.implies_all(contact, bar)
                self.gate_contact[(column, net)] = contact
                self.edges[net].append((self.band_id[2 * column], self.node_id[(column, GAP_LOW)], contact))
        # Cnt.b between gate contacts
        for column in self.m1_columns:
            window = [literal for (other, net), literal in self.gate_contact.items()
                      if column <= other < column + grid.CONTACT_SPACE]
            if len(window) > 1:
                m.AddAtMostOne(window)

