#!/usr/bin/env python3
"""Draw the column slice and the sense amplifier of hakea-retain for IHP SG13G2, and a two-column periphery."""

import sys
from pathlib import Path

import gdstk

# LAYERS (GDS number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICKGATEOX = (44, 0)
TEXT = 25

# SPINES
# Every via of the stack from a Metal2 track up to a spine; sensed nets climb to Metal5, the rest to Metal4.
STACK = [(VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)]
SENSED_LEVEL, OTHER_LEVEL = 3, 2

# PITCH
COLUMN_PITCH = 3.2  # estimated 4T cell width, see the design notes
WIDTH = 2 * COLUMN_PITCH
SLOT_PITCH = COLUMN_PITCH / 7  # spine slots, seven a column
SLOTS = [round((0.5 + k) * SLOT_PITCH / 0.005) * 0.005 for k in range(14)]

# DEVICE RULES
CONTACT = 0.16
END = 0.34  # contact with 0.07 of active outside and 0.11 to the gate
MIDDLE = 0.38
STUB = 0.21  # Metal1 that encloses a 0.19 via by 0.01
PAD_REACH = 0.145  # via half width and the 0.05 end cap
DEVICE_GAP = 0.21
TAP_GAP = 0.4
TRACK_PITCH = 0.41


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def contact(cell, x, y):
    h = CONTACT / 2
    box(cell, CONT, x - h, y - h, x + h, y + h)


def device_length(item):
    if item[0] == "tap":
        return 0.3
    _, _, w, l, nets = item
    fingers = len(nets) // 2
    return 2 * END + fingers * l + (fingers - 1) * MIDDLE


def transistor(cell, x, y, model, w, l, nets):
    """Fingers left to right: nets alternate diffusion, gate, diffusion. Returns the terminals."""
    fingers = len(nets) // 2
    length = 2 * END + fingers * l + (fingers - 1) * MIDDLE
    box(cell, ACTIV, x, y, x + length, y + w)
    count = max(1, int((w - 0.14 + 0.18) / 0.34 + 1e-6))
    span = count * CONTACT + (count - 1) * 0.18
    first = y + (w - span) / 2 + CONTACT / 2
    terminals = []
    for index, net in enumerate(nets):
        if index % 2 == 0:
            finger = index // 2
            cx = x + 0.15 if finger == 0 else x + END + finger * l + (finger - 1) * MIDDLE + 0.19
            for k in range(count):
                contact(cell, cx, first + k * 0.34)
            terminals.append(("down", cx, net, first + (count - 1) * 0.34 + CONTACT / 2 + 0.05))
        else:
            left = x + END + (index // 2) * (l + MIDDLE)
            gx = left + l / 2
            half = max(0.15, l / 2)
            box(cell, GATPOLY, left, y - 0.18, left + l, y + w + 0.25)
            box(cell, GATPOLY, gx - half, y + w + 0.18, gx + half, y + w + 0.48)
            contact(cell, gx, y + w + 0.33)
            terminals.append(("up", gx, net, y + w + 0.20))
    if model == "p":
        box(cell, PSD, x - 0.18, y - 0.3, x + length + 0.18, y + w + 0.3)
    return terminals


def tap(cell, x, y, kind, height, net):
    box(cell, ACTIV, x, y, x + 0.3, y + height)
    count = max(1, int((height - 0.14 + 0.18) / 0.34 + 1e-6))
    span = count * CONTACT + (count - 1) * 0.18
    first = y + (height - span) / 2 + CONTACT / 2
    for k in range(count):
        contact(cell, x + 0.15, first + k * 0.34)
    if kind == "ptap":
        box(cell, PSD, x - 0.1, y - 0.1, x + 0.4, y + height + 0.1)
    return [("down", x + 0.15, net, first + (count - 1) * 0.34 + CONTACT / 2 + 0.05)]


def draw_row(cell, y, items):
    """Pack a row's devices about the middle of the leaf."""
    gaps = [TAP_GAP if "tap" in (a[0], b[0]) else DEVICE_GAP for a, b in zip(items, items[1:])]
    x = (WIDTH - sum(map(device_length, items)) - sum(gaps)) / 2
    x = round(x / 0.005) * 0.005
    terminals, top = [], y
    for item, gap in zip(items, gaps + [0]):
        if item[0] == "tap":
            _, kind, net = item
            terminals += tap(cell, x, y, kind, 0.6, net)
            top = max(top, y + 0.6)
        else:
            _, model, w, l, nets = item
            terminals += transistor(cell, x, y, model, w, l, nets)
            top = max(top, y + w + 0.48)
        x = round((x + device_length(item) + gap) / 0.005) * 0.005
    return terminals, top


def pack(segments, together=(), apart_pairs=()):
    """Share tracks between segments that do not overlap, in left-edge order: {net: track number}.

    The nets of a pair in together go on one track, and those of a pair in apart_pairs at least two
    tracks from each other, so that they never run side by side.
    """
    spans, partner, distant, tracks, chosen = {}, {}, {}, [], {}
    for net, left, right in segments:
        spans[net] = (left, right)
    for first, second in together:
        partner[first], partner[second] = second, first
    for first, second in apart_pairs:
        distant[first], distant[second] = second, first

    def fits(number, net):
        left, right = spans[net]
        if net in distant and distant[net] in chosen and abs(chosen[distant[net]] - number) < 2:
            return False
        return number >= len(tracks) or all(right + 0.25 < other_left or other_right + 0.25 < left
                                            for other_left, other_right in tracks[number])

    for net, left, right in sorted(segments, key=lambda segment: segment[1]):
        if net in chosen:
            continue
        nets = [net] + ([partner[net]] if net in partner else [])
        number = next(k for k in range(len(tracks) + 3) if all(fits(k, n) for n in nets))
        while len(tracks) <= number:
            tracks.append([])
        for n in nets:
            tracks[number].append(spans[n])
            chosen[n] = number
    return chosen, len(tracks)


def apart(lower, upper):
    """Two spines in one slot: the lower ends below the upper with a row of devices between them."""
    return lower[1] < upper[0] and not (lower[1] % 2 == 0 and upper[0] == lower[1] + 1)


def draw_leaf(library, name, rows, ports):
    """Rows of devices from the bottom up, with a channel of Metal2 tracks below and above each row.

    A channel holds the gate nets of the row below it, then the diffusion nets of the row above it. Metal1
    stubs reach from every terminal to its net's track, and spines join a net's tracks and carry a port to
    the leaf's edge.
    """
    cell = library.new_cell(name)
    sides, edges, slots, sensed = ports["sides"], ports["edges"], dict(ports["slots"]), ports["sensed"]
    pairs, pitch = ports.get("pairs", []), ports.get("pitch", TRACK_PITCH)

    # GROUPS OF TERMINALS
    # Group 2i holds the gates of row i-1 and group 2i+1 the diffusions of row i.
    plans = [draw_row(gdstk.Cell("plan"), 0.0, items)[0] for _, items in rows]
    groups = []
    for index in range(len(rows) + 1):
        below = plans[index - 1] if index else []
        above = plans[index] if index < len(rows) else []
        for terminals in ([t for t in below if t[0] == "up"], [t for t in above if t[0] == "down"]):
            group = {}
            for t in terminals:
                group.setdefault(t[2], []).append(t[1])
            groups.append(group)

    # SPINES
    reach = {}
    for number, group in enumerate(groups):
        for net in group:
            low, high = reach.get(net, (number, number))
            reach[net] = (min(low, number), max(high, number))
    for net, side in edges.items():
        low, high = reach[net]
        reach[net] = (-1 if side == "bottom" else low, len(groups) if side == "top" else high)
    spined = [net for net, (low, high) in reach.items() if high > low]
    partner = {a: b for a, b in pairs} | {b: a for a, b in pairs}

    def free(net):
        near = [other for other in spined if other in slots and not (apart(reach[other], reach[net]) or apart(reach[net], reach[other]))]
        return {k for k in range(len(SLOTS)) if all(slots[other] != k for other in near)}, near

    for net in sorted(spined, key=lambda n: reach[n][0] - reach[n][1]):
        if net in slots:
            continue
        xs = [x for group in groups for x in group.get(net, [])]
        choices, near = free(net)
        # A pair takes mirrored slots.
        if partner.get(net) in spined:
            choices &= {len(SLOTS) - 1 - k for k in free(partner[net])[0]}
            choices = {k for k in choices if abs(2 * k - len(SLOTS) + 1) > 1}
        if not choices:
            sys.exit(f"{name}: no spine slot is free for {net}")
        # Keep the landing pads off the slots beside a sensed net where there is a choice.
        slots[net] = min(choices, key=lambda k: (any(abs(slots[other] - k) == 1 for other in near if other in sensed),
                                                 abs(SLOTS[k] - sum(xs) / len(xs))))
        if partner.get(net) in spined:
            slots[partner[net]] = len(SLOTS) - 1 - slots[net]

    # TRACKS
    packed = []
    for number, group in enumerate(groups):
        segments = []
        for net, xs in group.items():
            ends = xs + ([SLOTS[slots[net]]] if net in slots and net in spined else [])
            left, right = min(ends) - PAD_REACH, max(ends) + PAD_REACH
            if net in sides and number == min(n for n, g in enumerate(groups) if net in g):
                left, right = -1.0, WIDTH + 1.0
            segments.append((net, left, max(right, left + 0.8)))

        # A pair drawn as mirror images shares a track. Otherwise both of its tracks span the two, so that
        # their wiring stays equal.
        spans, together, distant = {net: (left, right) for net, left, right in segments}, [], []
        for first, second in pairs:
            if first in spans and second in spans:
                (l1, r1), (l2, r2) = spans[first], spans[second]
                if abs(l1 - (WIDTH - r2)) < 0.05 and (r1 + 0.25 < l2 or r2 + 0.25 < l1):
                    together.append((first, second))
                else:
                    spans[first] = spans[second] = (min(l1, l2), max(r1, r2))
                    distant.append((first, second))
        segments = [(net, *spans[net]) for net, _, _ in segments]
        packed.append((pack(segments, together, distant), {net: (max(l, 0.0), min(r, WIDTH)) for net, l, r in segments}))

    # ROWS AND CHANNELS
    y, track_y, wells, previous = 0.35, {}, [], None
    for number, ((chosen, count), extents) in enumerate(packed):
        if number % 2:
            y += 0.1
        for net, track in chosen.items():
            track_y[number, net] = y + track * pitch
        y += count * pitch
        if number % 2 and number // 2 < len(rows):
            model, items = rows[number // 2]
            base = round((y - pitch + 0.3) / 0.005) * 0.005 if count else round((y + 0.1) / 0.005) * 0.005
            terminals, top = draw_row(cell, base, items)
            plans[number // 2] = terminals
            if model == "nh":
                box(cell, THICKGATEOX, min(t[1] for t in terminals) - 0.42, base - 0.52,
                    max(t[1] for t in terminals) + 0.42, base + max(item[2] for item in items if item[0] != "tap") + 0.82)
            if model == "p":
                high = base + max(item[2] for item in items if item[0] != "tap") + 0.5
                if previous == "p":
                    wells[-1][1] = high
                else:
                    wells.append([base - 0.5, high])
            previous, y = model, top + 0.35
    height = round((y - pitch + 0.35) / 0.005) * 0.005

    # WELLS
    for low, high in wells:
        box(cell, NWELL, -0.15, low, WIDTH + 0.15, high)

    # STUBS, TRACKS AND VIAS
    for index, terminals in enumerate(plans):
        for kind, x, net, start in terminals:
            ty = track_y[2 * index + 2, net] if kind == "up" else track_y[2 * index + 1, net]
            low, high = (start, ty + PAD_REACH) if kind == "up" else (ty - PAD_REACH, start)
            box(cell, METAL1, x - 0.08, low, x + 0.08, max(high, low + 0.6))
            box(cell, METAL1, x - STUB / 2, ty - PAD_REACH, x + STUB / 2, ty + PAD_REACH)
            box(cell, VIA1, x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
    for number, (_, extents) in enumerate(packed):
        for net, (left, right) in extents.items():
            ty = track_y[number, net]
            box(cell, METAL2, left, ty - 0.1, right, ty + 0.1)
            if net in sides and left == 0.0 and right == WIDTH:
                cell.add(gdstk.Label(net, (0.1, ty), layer=METAL2[0], texttype=TEXT))

    # SPINE METAL
    # The sensed nets have Metal5 to themselves, and every other spine runs on Metal4.
    for net in spined:
        x = SLOTS[slots[net]]
        ys = [ty for (number, other), ty in track_y.items() if other == net]
        low = 0.0 if edges.get(net) == "bottom" else min(ys) - PAD_REACH
        high = height if edges.get(net) == "top" else max(ys) + PAD_REACH
        levels = STACK[:SENSED_LEVEL if net in sensed else OTHER_LEVEL]
        metal = levels[-1][1]
        box(cell, metal, x - 0.1, low, x + 0.1, max(high, low + 0.8))
        for ty in ys:
            for via, pad in levels:
                box(cell, via, x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
                if pad != metal:
                    box(cell, pad, x - 0.1, ty - 0.37, x + 0.1, ty + 0.37)
        if net in edges:
            cell.add(gdstk.Label(net, (x, height - 0.1 if edges[net] == "top" else 0.1), layer=metal[0], texttype=TEXT))
    return cell, height


# COLUMN SLICE
# Rows from the sense amplifier up to the array. A device lists its nets as diffusion, gate, diffusion, and
# neighbours that share a diffusion are drawn as one strip (two names joined by a plus).
COLSLICE = [
    ("n", [("xw1n2+xw1n1", "n", 0.6, 0.13, ["vss", "din", "w1s", "we", "w1b"]),
           ("xdin", "n", 0.3, 0.13, ["dinb", "din", "vss"]),
           ("xw0n1+xw0n2", "n", 0.6, 0.13, ["w0b", "we", "w0s", "dinb", "vss"]),
           ("tap", "ptap", "vss")]),
    ("p", [("xw1p1+xw1p2", "p", 0.6, 0.13, ["w1b", "we", "vddp", "din", "w1b"]),
           ("xdip", "p", 0.6, 0.13, ["dinb", "din", "vddp"]),
           ("xw0p1+xw0p2", "p", 0.6, 0.13, ["w0b", "we", "vddp", "dinb", "w0b"]),
           ("tap", "ntap", "vddp")]),
    ("p", [("xw1ip+xw0ip", "p", 0.6, 0.13, ["w1", "w1b", "vddp", "w0b", "w0"]),
           ("xwp+xwpb", "p", 1.0, 0.13, ["sbl", "w1b", "vddp", "w0b", "sblb"]),
           ("xsp1+xsp2", "p", 0.6, 0.13, ["vddp", "csel0", "idlep", "csel1", "idle"])]),
    ("n", [("xw1in+xw0in", "n", 0.3, 0.13, ["w1", "w1b", "vss", "w0b", "w0"]),
           ("xwn+xwnb", "n", 0.5, 0.13, ["sbl", "w0", "vss", "w1", "sblb"]),
           ("xsr+xsrb", "n", 0.3, 0.13, ["sbl", "idle", "vss", "idle", "sblb"]),
           ("tap", "ptap", "vss")]),
    ("n", [("xsn1+xsn2", "n", 0.3, 0.13, ["idle", "csel0", "vss", "csel1", "idle"]),
           ("xci0n+xci1n", "n", 0.3, 0.13, ["cselb0", "csel0", "vss", "csel1", "cselb1"])]),
    ("p", [("xmp0+xmp1", "p", 0.4, 0.13, ["bl0", "cselb0", "sbl", "cselb1", "bl1"]),
           ("xci0p+xci1p", "p", 0.6, 0.13, ["cselb0", "csel0", "vddp", "csel1", "cselb1"]),
           ("xmpb0+xmpb1", "p", 0.4, 0.13, ["blb0", "cselb0", "sblb", "cselb1", "blb1"]),
           ("tap", "ntap", "vddp")]),
    ("n", [("xmn0+xmn1", "n", 0.4, 0.13, ["bl0", "csel0", "sbl", "csel1", "bl1"]),
           ("xmnb0+xmnb1", "n", 0.4, 0.13, ["blb0", "csel0", "sblb", "csel1", "blb1"]),
           ("tap", "ptap", "vss")]),
    ("n", [("xpd0+xpdb0", "n", 0.3, 0.13, ["bl0", "pdis0", "vss", "pdis0", "blb0"]),
           ("tap", "ptap", "vss"),
           ("xpd1+xpdb1", "n", 0.3, 0.13, ["bl1", "pdis1", "vss", "pdis1", "blb1"])]),
    ("nh", [("xcl0+xclb0", "nh", 0.3, 0.45, ["bl0", "clampv", "vss", "clampv", "blb0"]),
            ("tap", "ptap", "vss"),
            ("xcl1+xclb1", "nh", 0.3, 0.45, ["bl1", "clampv", "vss", "clampv", "blb1"])]),
]
COLSLICE_PORTS = {
    "sides": {"pdis0", "pdis1", "csel0", "csel1", "we", "din", "clampv", "vddp", "vss"},
    "edges": {"bl0": "top", "blb0": "top", "bl1": "top", "blb1": "top", "sbl": "bottom", "sblb": "bottom"},
    "slots": {"bl0": 1, "sbl": 3, "blb0": 5, "bl1": 8, "sblb": 10, "blb1": 12},
    "sensed": {"bl0", "blb0", "bl1", "blb1", "sbl", "sblb"},
}

# SENSE AMPLIFIER
# The rows are mirror images about the middle, with a and b exchanged, but for the enable and output
# devices. The input pair is A B B A on a shared tail with a dummy at both ends. Each dummy has all
# three terminals on tail, so it carries no current, and each drain of A faces a drain of B.
SENSE = [
    ("n", [("tap", "ptap", "vss"),
           ("xsen", "n", 0.6, 0.13, ["saeb", "sae", "vss"]),
           ("xon", "n", 0.8, 0.13, ["vss", "holdb", "dout"]),
           ("tap", "ptap", "vss")]),
    ("n", [("xqna", "n", 0.6, 0.13, ["vss", "outa", "hold"]),
           ("xqnb", "n", 0.3, 0.13, ["hold", "holdb", "vss"]),
           ("xbnb", "n", 0.3, 0.13, ["vss", "hold", "holdb"]),
           ("xbna", "n", 0.6, 0.13, ["holdb", "outb", "vss"])]),
    ("n", [("xrma+xrsa", "n", 0.3, 0.13, ["mida", "saeb", "vss", "saeb", "outa"]),
           ("xlna+xlnb", "n", 0.6, 0.13, ["outa", "outb", "vss", "outa", "outb"]),
           ("xrsb+xrmb", "n", 0.3, 0.13, ["outb", "saeb", "vss", "saeb", "midb"])]),
    ("p", [("xqpa+xqpb", "p", 0.8, 0.13, ["vddp", "outa", "holdp", "holdb", "hold"]),
           ("xlpa", "p", 1.0, 0.13, ["mida", "outb", "outa"]),
           ("xtail", "p", 3.0, 0.13, ["vddp", "saeb", "tail"]),
           ("xlpb", "p", 1.0, 0.13, ["outb", "outa", "midb"]),
           ("xbpb+xbpa", "p", 0.8, 0.13, ["holdb", "hold", "holdbp", "outb", "vddp"])]),
    ("p", [("dummy+xina1", "p", 1.0, 0.3, ["tail", "tail", "tail", "sbl", "mida"]),
           ("xinb1+xinb2", "p", 1.0, 0.3, ["midb", "sblb", "tail", "sblb", "midb"]),
           ("xina2+dummy", "p", 1.0, 0.3, ["mida", "sbl", "tail", "tail", "tail"])]),
    ("p", [("xsep", "p", 1.2, 0.13, ["saeb", "sae", "vddp"]),
           ("tap", "ntap", "vddp"),
           ("xop", "p", 1.6, 0.13, ["vddp", "holdb", "dout"])]),
]
SENSE_PORTS = {
    "sides": {"sae", "vddp", "vss"},
    "edges": {"sbl": "top", "sblb": "top", "dout": "bottom"},
    "slots": {"sbl": 3, "sblb": 10},
    "sensed": {"sbl", "sblb", "mida", "midb", "outa", "outb"},
    "pitch": 0.62,
    "pairs": [("mida", "midb"), ("outa", "outb"), ("hold", "holdb"), ("holdp", "holdbp"), ("sbl", "sblb")],
}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, rows, ports in (("hakea_colslice", COLSLICE, COLSLICE_PORTS), ("hakea_sense", SENSE, SENSE_PORTS)):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell, height = draw_leaf(library, name, rows, ports)
        library.write_gds(folder / f"{name}.gds")
        cells[name] = (cell, height)
        print(f"{name}: {WIDTH:.2f} x {height:.2f} um")

    # TWO-COLUMN PERIPHERY
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("hakea_column")
    sense, sense_height = cells["hakea_sense"]
    slice_, _ = cells["hakea_colslice"]
    library.add(sense, slice_)
    top.add(gdstk.Reference(sense, (0, 0)))
    top.add(gdstk.Reference(slice_, (0, sense_height)))
    library.write_gds(folder / "hakea_column.gds")


if __name__ == "__main__":
    main()
