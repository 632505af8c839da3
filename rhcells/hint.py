"""A placement built from the schematic alone, given to the placement model as its hint.

Stages (channel-connected groups of devices) are taken in signal-flow order from the inputs. In each
row a stage's devices follow trails of its diffusion graph, so that neighbours share a net, and the
columns are packed at the least pitches. The hint need not meet every constraint; CP-SAT repairs it.
"""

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
    """Stages by their depth from the cell's inputs; feedback loops are cut at a fixed depth."""
    outputs = [{net for device in group for net in (device.drain, device.source) if net not in SUPPLIES}
               for group in groups]
    depth = [0] * len(groups)
    for _ in range(len(groups)):
        changed = False
        for index, group in enumerate(groups):
            drivers = [depth[other] + 1 for other, nets in enumerate(outputs)
                       if other != index and any(device.gate in nets for device in group)]
            new = max(drivers, default=0)
            if new > depth[index] and new <= len(groups):
                depth[index] = new
                changed = True
        if not changed:
            break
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
    """Gate column and flip of each device, and the neighbours that share, as a hint.

    Both rows are filled from the left at their least pitches, and the next N and P devices on one
    gate net take the same column where that breaks no share.
    """
    pitches = {}
    for first, second, distance in recipe.pairs:
        pitches[(first, second)] = pitches[(second, first)] = grid.pair_pitch(distance)
    columns = sites * grid.tp.SITE_WIDTH // grid.tp.X_STEP
    low, _ = grid.gate_range(columns)
    groups = flow_order(cell, stages(cell))
    rows = {kind: row_sequence(cell, groups, kind) for kind in ("n", "p")}
    devices = {}
    shares = []
    position = {"n": 0, "p": 0}
    previous = {"n": None, "p": None}

    def earliest(kind):
        device, _, shared, left_net = rows[kind][position[kind]]
        before = previous[kind]
        if before is None:
            return low, None
        if shared:
            pitch = pitches.get((before[0].name, device.name))
            if pitch is not None:
                return before[1] + pitch, {before[1] + pitch}
            if grid.internal_pair(cell, left_net):
                return before[1] + grid.plain_pitch(), {before[1] + grid.plain_pitch(), before[1] + grid.contacted_pitch()}
            return before[1] + grid.contacted_pitch(), {before[1] + grid.contacted_pitch()}
        return before[1] + 2 * grid.contacted_pitch(), None

    def put(kind, column, shared):
        device, flipped, _, left_net = rows[kind][position[kind]]
        if shared:
            contacted = column - previous[kind][1] >= grid.contacted_pitch()
            shares.append((previous[kind][0].name, device.name, contacted))
        devices[device.name] = (column, flipped)
        previous[kind] = (device, column)
        position[kind] += 1

    while position["n"] < len(rows["n"]) or position["p"] < len(rows["p"]):
        left = {kind: earliest(kind) for kind in ("n", "p") if position[kind] < len(rows[kind])}
        if len(left) == 2:
            gates = {kind: rows[kind][position[kind]][0].gate for kind in left}
            column = max(left["n"][0], left["p"][0])
            movable = all(left[kind][1] is None or column in left[kind][1] for kind in left)
            if gates["n"] == gates["p"] and movable:
                put("n", column, left["n"][1] is not None)
                put("p", column, left["p"][1] is not None)
                continue
        kind = min(left, key=lambda kind: (left[kind][0], kind))
        put(kind, left[kind][0], left[kind][1] is not None)
    return devices, shares


def other_net(device, net):
    return device.drain if device.source == net else device.source
