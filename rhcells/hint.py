"""A placement built from the schematic alone, given to the placement model as its hint.

Stages (channel-connected groups of devices) are taken in signal-flow order from the inputs. In each
row a stage's devices follow trails of its diffusion graph, so that neighbours share a net, and the
columns are packed at the least pitches that keep the two rows' gates apart in the poly band. The
hint need not meet every constraint; CP-SAT repairs it.
"""

from itertools import product

from . import grid
from .schematic import SUPPLIES


def stages(cell):
    """Channel-connected groups of devices, joined through diffusion nets other than the supplies."""
    parent = {device.name: device.name for device in cell.devices}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    on_net = {}
    for device in cell.devices:
        for net in (device.drain, device.source):
            if net not in SUPPLIES:
                on_net.setdefault(net, []).append(device.name)
    for names in on_net.values():
        for name in names[1:]:
            parent[root(name)] = root(names[0])
    groups = {}
    for device in cell.devices:
        groups.setdefault(root(device.name), []).append(device)
    return list(groups.values())


def flow_order(cell, groups):
    """Stages by their longest path from the cell's inputs, with each feedback loop cut where a
    depth-first walk from the inputs first closes it."""
    outputs = [{net for device in group for net in (device.drain, device.source) if net not in SUPPLIES}
               for group in groups]
    driven = [[other for other, group in enumerate(groups)
               if other != index and any(device.gate in outputs[index] for device in group)]
              for index in range(len(groups))]
    inputs = set(cell.ports) - set(SUPPLIES)
    sources = [index for index, group in enumerate(groups) if any(device.gate in inputs for device in group)]

    # iterative depth-first walk; an edge into a stage still on the walk's path closes a loop
    forward = [[] for _ in groups]
    state = [0] * len(groups)          # 0 unseen, 1 on the path, 2 done
    for root in sources + list(range(len(groups))):
        if state[root]:
            continue
        state[root] = 1
        walk = [(root, iter(driven[root]))]
        while walk:
            node, onward = walk[-1]
            following = next(onward, None)
            if following is None:
                state[node] = 2
                walk.pop()
                continue
            if state[following] == 1:
                continue
            forward[node].append(following)
            if state[following] == 0:
                state[following] = 1
                walk.append((following, iter(driven[following])))

    depth = [0] * len(groups)
    order = []
    seen = [False] * len(groups)

    def visit(node):
        # post-order on the acyclic graph, so every stage follows the ones that drive it
        stack = [(node, iter(forward[node]))]
        seen[node] = True
        while stack:
            current, onward = stack[-1]
            following = next(onward, None)
            if following is None:
                order.append(current)
                stack.pop()
            elif not seen[following]:
                seen[following] = True
                stack.append((following, iter(forward[following])))

    for node in range(len(groups)):
        if not seen[node]:
            visit(node)
    for node in reversed(order):
        for following in forward[node]:
            depth[following] = max(depth[following], depth[node] + 1)
    return [group for _, group in sorted(enumerate(groups), key=lambda item: (depth[item[0]], item[0]))]


def trails(devices):
    """Orders a row's devices so that neighbours share a diffusion net where they can.

    Returns (device, left net) lists, one for each trail; the device's other diffusion net is on its
    right. Nets of odd degree are joined to one extra node, so that an Euler circuit (Hierholzer's
    algorithm) exists, and the circuit is split at the extra edges into the fewest trails.
    """
    extra = object()
    edges = [(device.source, device.drain, device) for device in devices]
    degree = {}
    for left, right, _ in edges:
        degree[left] = degree.get(left, 0) + 1
        degree[right] = degree.get(right, 0) + 1
    edges += [(net, extra, None) for net in degree if degree[net] % 2]
    incident = {}
    for index, (left, right, _) in enumerate(edges):
        incident.setdefault(left, []).append(index)
        incident.setdefault(right, []).append(index)

    used = [False] * len(edges)
    result = []
    for start in [extra] + list(degree):
        if all(used[index] for index in incident.get(start, [])):
            continue
        # Hierholzer: walk unused edges, back up when stuck, and record edges on the way back
        circuit = []
        stack = [(start, None)]
        while stack:
            node, via = stack[-1]
            index = next((index for index in incident.get(node, []) if not used[index]), None)
            if index is None:
                stack.pop()
                if via is not None:
                    circuit.append((via, node))
                continue
            used[index] = True
            left, right, _ = edges[index]
            stack.append((right if node == left else left, index))
        trail = []
        for index, end in reversed(circuit):
            left, right, device = edges[index]
            if device is None:
                if trail:
                    result.append(trail)
                trail = []
                continue
            begin = left if end == right else right
            trail.append((device, begin))
        if trail and start is not extra:
            # A closed circuit is opened at a supply, or else at a net of more than two devices, so
            # that it never splits a chain's series node.
            ranks = [(trail[index][1] not in SUPPLIES, degree[trail[index][1]] <= 2, index) for index in range(len(trail))]
            first = min(ranks)[2]
            trail = trail[first:] + trail[:first]
        if trail:
            result.append(trail)
    return result


def row_sequence(cell, groups, kind):
    """The row's devices in order, each with its flip and how it meets the one before it."""
    sequence = []
    last = None
    right_net = None
    for group in groups:
        row = [device for device in group if device.kind == kind]
        for trail in trails(row):
            # turn a trail round where that lets it share a supply with the one before
            if trail[0][1] != right_net and other_net(*trail[-1]) == right_net:
                trail = [(device, other_net(device, net)) for device, net in reversed(trail)]
            for device, left_net in trail:
                shared = last is not None and right_net == left_net and last.width == device.width
                sequence.append((device, device.source != left_net, shared, left_net))
                last = device
                right_net = other_net(device, left_net)
    return sequence


def placement(cell, recipe, sites):
    """Gate column and flip of each device, and the neighbours that share, as a hint."""
    devices, shares, _ = layout(cell, recipe, sites)
    return devices, shares


def layout(cell, recipe, sites):
    """Gate columns, flips, shares and poly band straps of a placement built from the schematic alone.

    Stages are placed in signal-flow order, the N row of a stage and then its P row. A row is cut into
    units at every neighbour that need not share, so a unit holds the recipe pairs and chains that
    must, and each unit takes the leftmost columns after the row's last device where every gate of it
    finds room in the band: on a strap of its own net, or on a new strap with a contact spot that keeps
    the band spacing from every other net. A unit shares with the device before it where the nets and
    pitches allow. Nothing placed is moved again, so the fill ends.
    """
    columns = sites * grid.tp.SITE_WIDTH // grid.tp.X_STEP
    groups = flow_order(cell, stages(cell))
    stage = {device.name: index for index, group in enumerate(groups) for device in group}
    pitches = {}
    for first, second, distance in recipe.pairs:
        pitches[(first, second)] = pitches[(second, first)] = grid.pair_pitch(distance)
    bound = {frozenset((first, second)) for first, second, _ in recipe.pairs}
    bound |= {frozenset((left.name, right.name)) for left, right in grid.chains(cell)}

    def choices(before, device, left_net):
        """The gate distances at which a device may share with the one before it."""
        pitch = pitches.get((before.name, device.name))
        if pitch is not None:
            return [pitch]
        if grid.internal_pair(cell, left_net):
            return [grid.plain_pitch(), grid.contacted_pitch()]
        return [grid.contacted_pitch()]

    units = []
    for kind in ("n", "p"):
        unit = None
        for device, flipped, shared, left_net in row_sequence(cell, groups, kind):
            entry = (device, flipped, shared, left_net)
            if unit is not None and shared and frozenset((unit[-1][0].name, device.name)) in bound:
                unit.append(entry)
                continue
            unit = [entry]
            units.append((stage[device.name], kind, unit))
    units.sort(key=lambda item: (item[0], item[1]))

    low, _ = grid.gate_range(columns)
    band = Band(columns)
    devices = {}
    shares = []
    last = {"n": None, "p": None}
    for _, kind, unit in units:
        before = last[kind]
        steps = [choices(left[0], right[0], right[3]) for left, right in zip(unit, unit[1:])]
        starts = []
        if before is not None and unit[0][2]:
            starts += [(before[1] + pitch, True) for pitch in choices(before[0], unit[0][0], unit[0][3])]
        first = low if before is None else before[1] + 2 * grid.contacted_pitch()
        starts += [(column, False) for column in range(first, first + 2 * columns)]
        for column, shared in starts:
            placed = _fit(band, unit, column, steps)
            if placed is not None:
                break
        else:
            placed = _fit(band, unit, first, steps, force=True)
            shared = False
        for index, (entry, gate) in enumerate(zip(unit, placed)):
            device, flipped, _, _ = entry
            if index or shared:
                left = before if index == 0 else (unit[index - 1][0], placed[index - 1])
                shares.append((left[0].name, device.name, gate - left[1] >= grid.contacted_pitch()))
            devices[device.name] = (gate, flipped)
        last[kind] = (unit[-1][0], placed[-1])
    return devices, shares, band.straps


def _fit(band, unit, start, steps, force=False):
    """The unit's gate columns from this start with the band updated, or None where a gate finds no room."""
    spacings = sorted(product(*steps), key=lambda option: (sum(option), option))
    for spacing in spacings:
        gates = [start]
        for pitch in spacing:
            gates.append(gates[-1] + pitch)
        trial = band.copy()
        if all(trial.insert(entry[0].gate, 2 * gate + 1) or force for entry, gate in zip(unit, gates)):
            band.straps = trial.straps
            return gates
    return None


class Band:
    """Poly straps along the band, each holding a contact spot and the band spacing from other nets."""

    def __init__(self, columns, straps=None):
        self.columns = columns
        self.low, self.high = grid.band_range(columns * grid.tp.X_STEP)
        self.spots = [2 * column for column in grid.metal1_columns(columns)]
        self.straps = straps if straps is not None else []     # [net, first step, last step]

    def copy(self):
        return Band(self.columns, [list(strap) for strap in self.straps])

    def clear(self, net, first, last):
        """True where a strap of this net from first to last keeps the band spacing from every other net."""
        if first < self.low or last > self.high:
            return False
        for other, low, high in self.straps:
            if other != net and max(low - last, first - high) < grid.BAND_SPACE:
                return False
        return True

    def insert(self, net, step):
        """Puts a gate of this net at a band step; False where no strap can hold it."""
        best = None
        for strap in self.straps:
            if strap[0] != net:
                continue
            first, last = min(strap[1], step), max(strap[2], step)
            grown = (last - first) - (strap[2] - strap[1])
            if self.clear(net, first, last) and (best is None or grown < best[0]):
                best = (grown, strap, first, last)
        if best is not None:
            _, strap, first, last = best
            strap[1], strap[2] = first, last
            return True
        for spot in sorted(self.spots, key=lambda spot: (abs(spot - step), spot)):
            first = min(step, spot - grid.BAND_CONTACT)
            last = max(step, spot + grid.BAND_CONTACT)
            if self.clear(net, first, last):
                self.straps.append([net, first, last])
                return True
        return False


def other_net(device, net):
    return device.drain if device.source == net else device.source
