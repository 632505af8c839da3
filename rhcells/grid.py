"""Grid steps and rule distances shared by the placement model, the routing model and the drawing.

Columns are 80 nm steps in x. A device's gate sits at x = 40 + 80 g, its diffusion contacts at
columns g - 3 and g + 4, and the poly band is indexed in 40 nm steps (h), so a gate is at h = 2g + 1
and a contact column c at h = 2c. Metal1 nodes lie on the template's track rows, Metal2 nodes on its
tracks.
"""

from dataclasses import replace

from . import template as tp
from .rules import value

ROWS = tp.TRACK_ROWS
GAP_LOW = ROWS.index(2100)
GAP_HIGH = ROWS.index(2520)


def steps(length, step):
    return -(-length // step)


# rule distances in grid steps; columns are 80 nm, band steps 40 nm
M1_REACH = steps(value("M1.a") + value("M1.b"), tp.X_STEP) - 1                      # other nets' nodes this close break M1.b
M1_CLEAR = steps((value("M1.a") + value("M1.b")) // 2, tp.X_STEP)                    # first Metal1 column from a cell side
CONTACT_CLEAR = steps(value("Cnt.a") // 2 + value("Cnt.c") + value("Act.b") // 2, tp.X_STEP)
BAND_SPACE = steps(value("Gat.a") + value("Gat.b"), tp.X_STEP // 2)                  # other nets' poly in the band
BAND_CONTACT = steps(value("Cnt.a") // 2 + value("Cnt.d") - value("Gat.a") // 2, tp.X_STEP // 2)
CONTACT_SPACE = steps(value("Cnt.a") + value("Cnt.b"), tp.X_STEP)                    # gate contacts, Cnt.b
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

# Metal2 is drawn 0.20 wide with its ends 155 nm past the last node, which covers M2.c and M2.c1
# around a Via1 and makes a two-node piece 0.73 um long, just over M2.d.
METAL2_HALF = value("M2.a") // 2
METAL2_CAP = 155
assert METAL2_HALF >= value("V1.a") // 2 + value("M2.c")
assert METAL2_CAP >= value("V1.a") // 2 + value("M2.c1")
assert (tp.TRACK_PITCH + 2 * METAL2_CAP) * value("M2.a") >= value("M2.d")
# other nets on one track, in rows, with both ends' caps drawn (M2.b)
METAL2_APART = next(rows for rows in range(1, 10) if rows * tp.TRACK_PITCH - 2 * METAL2_CAP >= value("M2.b"))
# Every Metal2 node is drawn with its caps along the track, so a Via1 keeps M2.c1 along the track on
# the first and last tracks too, and Metal2 stays half of M2.b from the cell side (abutment). Horizontal
# Metal2 of two nets on neighbouring tracks of one row keeps M2.b without caps.
assert tp.METAL2_OFFSET - METAL2_HALF >= steps(value("M2.b"), 2)
assert tp.METAL2_PITCH - 2 * METAL2_HALF >= value("M2.b")
# Horizontal Metal2 between neighbouring tracks in the flat cells. Other nets' horizontal Metal2 keeps
# METAL2_APART rows apart where it meets a track, so this many nets can cross a column on it.
HORIZONTAL_METAL2 = True
METAL2_LANES = steps(len(ROWS), METAL2_APART)
# columns from one Metal2 track to the next
TRACK_STEP = tp.METAL2_PITCH // tp.X_STEP
# other nets' Metal1 nodes this many columns from a Via1 on its row break M1.b against its pad
PAD_REACH = max(k for k in range(1, 10) if k * tp.X_STEP - value("M1.a") // 2 - VIA_PAD[0] < value("M1.b"))

# A contact strip with a single Cont meets M1.d only with more Metal1: a run this many columns
# along its track, or a wire to the next track.
STRIP_CAP = value("Cnt.a") // 2 + value("M1.c1")
SINGLE_RUN = next(run for run in range(1, 20)
                  if (run * tp.X_STEP + value("M1.a")) * value("M1.a") + 2 * value("M1.a") * (STRIP_CAP - value("M1.a") // 2)
                  >= value("M1.d"))


class GeneratorError(ValueError):
    pass


def horizontal_metal2(recipe, setting=None):
    """Whether a cell's models take horizontal Metal2: the caller's setting, else the recipe's, else the default."""
    if setting is not None:
        return setting
    return HORIZONTAL_METAL2 if recipe.horizontal_metal2 is None else recipe.horizontal_metal2


def contacted_pitch():
    return tp.GATE_PITCH_CONTACTED // tp.X_STEP


def plain_pitch():
    return tp.GATE_PITCH_PLAIN // tp.X_STEP


def pair_pitch(distance):
    """Gate pitch in columns for a gate-to-gate distance D in nm."""
    pitch = distance + value("Gat.a")
    if pitch % tp.X_STEP:
        raise GeneratorError(f"D = {distance / 1000:.3f} um puts the gates off the {tp.X_STEP} nm grid")
    if distance < value("Gat.b"):
        raise GeneratorError(f"D = {distance / 1000:.3f} um is below Gat.b")
    return pitch // tp.X_STEP


def device_rows(device):
    """Track rows of a device's diffusion contacts; one or more."""
    try:
        rows = tp.contact_rows(device.kind, device.width)
    except ValueError as error:
        raise GeneratorError(f"{device.name}: {error}") from None
    return tuple(ROWS.index(row) for row in rows)


def check_devices(cell):
    """Stops on any device that the template cannot draw, naming it."""
    for device in cell.devices:
        if device.length != value("Gat.a"):
            raise GeneratorError(f"{cell.name}: {device.name} has L = {device.length / 1000:.3f} um; "
                                 f"gates are drawn at {value('Gat.a') / 1000:.2f} um only")
        device_rows(device)


def gate_range(columns):
    """Gate columns that keep a device's contacts clear of both cell sides."""
    return 3 + CONTACT_CLEAR, columns - 4 - CONTACT_CLEAR


def band_range(width):
    return 4, (width - 155) // 40


def metal1_columns(columns):
    return range(M1_CLEAR, columns - M1_CLEAR + 1)


def side_net(device, side, flipped):
    left = device.drain if flipped else device.source
    right = device.source if flipped else device.drain
    return left if side == "left" else right


def internal_pair(cell, net):
    """A net seen by exactly two diffusion terminals and nothing else."""
    if net in cell.ports:
        return False
    count = sum((device.drain == net) + (device.source == net) for device in cell.devices)
    return count == 2 and all(device.gate != net for device in cell.devices)


def signature(device):
    """A device's type, nets and width, with drain and source in either order."""
    return device.kind, device.gate, tuple(sorted((device.drain, device.source))), device.width


def canonical(cell):
    """The cell with its devices in an order of their nets, so that the schematic's line order does
    not change the models. Devices that differ only in name are interchangeable, so their names
    decide among them."""
    return replace(cell, devices=sorted(cell.devices, key=lambda device: signature(device) + (device.name,)))


def chains(cell):
    """Pairs of devices joined by an internal series node of two diffusion terminals of equal width."""
    pairs = []
    for net in cell.nets:
        if not internal_pair(cell, net):
            continue
        left, right = [device for device in cell.devices if net in (device.drain, device.source)]
        if left.kind == right.kind and left.width == right.width and left is not right:
            pairs.append((left, right))
    return pairs


def equal_devices(cell, recipe):
    """Pairs of devices of one type, width and nets, with the same role in every recipe pair and chain."""
    partners = {}
    for first, second, distance in recipe.pairs:
        partners.setdefault(first, []).append((second, distance))
        partners.setdefault(second, []).append((first, distance))
    for left, right in chains(cell):
        partners.setdefault(left.name, []).append((right.name, "chain"))
        partners.setdefault(right.name, []).append((left.name, "chain"))

    pairs = []
    ordered = sorted(cell.devices, key=lambda device: device.name)
    for index, first in enumerate(ordered):
        for second in ordered[index + 1:]:
            if signature(first) + (first.length,) != signature(second) + (second.length,):
                continue
            if partners.get(first.name) or partners.get(second.name):
                continue
            pairs.append((first, second))
    return pairs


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
    return max(1, steps(longest * tp.X_STEP, tp.SITE_WIDTH))
