import sys
from pathlib import Path

import klayout.db as db

import draw
from draw import M1, M2, M3, M4, LI, MCON, LICON, TAP, NWELL, NSDM, PSDM
from netlist import flatten

ROOT = Path(__file__).resolve().parent.parent
WELL_GAP = 1800
ROW_GAP = 900
SEGMENT_GAP = 700
RING_MARGIN = 450
RING = 410
FINGER = 5.0
LINE = 45.0
LOGIC = 20.0
# the reset phases run on trunks left of the rings, where their tracks cross no trunk of the amplifier and stay
# inside the logic rings. the trunks keep a column apart, and about 3 um from the col tracks that end at the
# rings' left edge
PHASES = ["reset_clamp", "reset_out", "reset_n", "reset_col"]
ORDER = ["bias", "mirror", "reset", "pair", "source", "dac", "logicp", "logicn"]


def spread(counts):
    """A row of unit names, mirror-symmetric about its centre, each name's units spread evenly over each half."""
    halves, centre = [], []
    for name, count in counts:
        if count % 2:
            centre.append(name)
        halves += [((index + 0.5) / (count // 2), name) for index in range(count // 2)]
    left = [name for _, name in sorted(halves, key=lambda item: item[0])]
    return left + centre + left[::-1]


class Chain:
    """Devices on shared diffusion, broken where a strip's net, the finger width or the length changes."""

    def __init__(self, kind, devices, fingers, used):
        self.kind, self.devices, self.fingers, self.used = kind, devices, fingers, used
        self.segments = []

    def width(self, name):
        return self.devices[name].params["w"] / self.fingers[name]

    def add(self, name, count=None, new=False):
        device = self.devices[name]
        self.used.add(name)
        drain, gate, source = device.nets[:3]
        count = count or self.fingers[name]
        width, length = draw.grid(self.width(name) * 1000), draw.grid(device.params["l"] * 1000)
        lvt = device.model.endswith("_lvt")
        sequence = [source if index % 2 == 0 else drain for index in range(count + 1)]
        last = self.segments[-1] if self.segments and not new else None
        if last and (last.width, last.length, last.lvt) == (width, length, lvt):
            if last.strips[-1] != sequence[0] and count % 2 and last.strips[-1] == drain:
                sequence = sequence[::-1]
            if last.strips[-1] != sequence[0] and len(last.gates) == 1 and last.strips[0] in (source, drain):
                last.strips.reverse()
                if last.strips[-1] != sequence[0]:
                    sequence = sequence[::-1]
            if last.strips[-1] == sequence[0]:
                last.strips += sequence[1:]
                last.gates += [gate] * count
                return
        self.segments.append(draw.Segment(self.kind, width, length, sequence, [gate] * count, lvt))

    def pad(self, like, count):
        """Shorted dummy fingers of the size of device like, on the source net of like."""
        source = like.nets[2]
        width, length = draw.grid(like.params["w"] * 1000), draw.grid(like.params["l"] * 1000)
        last = self.segments[-1] if self.segments else None
        if last and (last.width, last.length) == (width, length) and last.strips[-1] == source:
            last.strips += [source] * count
            last.gates += [source] * count
        else:
            self.segments.append(draw.Segment(self.kind, width, length, [source] * (count + 1), [source] * count))

    def dummies(self, count):
        """Dummy fingers at both ends. Gate and strips share the end strip's net, since LVS drops only such shorted devices."""
        for segment in self.segments:
            first, last = segment.strips[0], segment.strips[-1]
            segment.strips = [first] * count + segment.strips + [last] * count
            segment.gates = [first] * count + segment.gates + [last] * count


class Row:
    """Lines of devices inside one tap ring. Each line has its gate tracks above and its strip tracks below."""

    def __init__(self, name, kind, lines):
        self.name, self.kind, self.lines = name, kind, lines

    def draw(self, layout):
        """Draws the row in its own cell, the first line's diffusion top at y = 0. Sets tracks and the ring's outer box."""
        canvas = draw.Canvas(layout, self.name)
        body = "vdda" if self.kind == "p" else "vss"
        self.tracks, right, cursor, bars = {}, 0, None, []
        for line, (segments, resistors) in enumerate(self.lines):
            pins = []
            gate_nets = list(dict.fromkeys(net for segment in segments for net in segment.gates))
            # col nearest the devices and vref and out beyond other tracks, since coupling from col to out
            # adds to cf and coupling to vref adds to the column's capacitance
            gate_nets.sort(key=lambda net: {"col": 0, "vref": 2}.get(net, 1))
            gate_roles = ["gate"] * len(gate_nets)
            shielded = any("col" in segment.strips for segment in segments)
            if shielded:
                gate_nets.insert(0, body)
                gate_roles.insert(0, "shield2")
            if cursor is not None:
                # a tap bar between lines keeps every diffusion within the latch-up distance of a tap
                bars.append(cursor - 800)
                cursor -= 1600
            top = 0 if cursor is None else cursor - 900 - max(0, len(gate_nets) - 1) * draw.TRACK_PITCH
            x, deepest = 0, 0
            for segment in segments:
                if x and segment.lvt:
                    x += 300
                pins += draw.draw_segment(canvas, segment, x, top)
                deepest = max(deepest, segment.width)
                x += segment.span + SEGMENT_GAP + (300 if segment.lvt else 0)
            for width, length, net_a, net_b in resistors:
                y0 = top - max(width // 2 + 200, 635)
                ends, box = draw.draw_resistor(canvas, width, length, x + 200, y0)
                for (px, py), net in zip(ends, (net_a, net_b)):
                    pins.append((net, px, py, py, "sd"))
                deepest = max(deepest, box[3] - box[1])
                x = box[2] + 1000
            right = max(right, x - SEGMENT_GAP)

            strip_nets = list(dict.fromkeys(net for net, *_, role in pins if role == "sd" and net != body))
            strip_nets.sort(key=lambda net: {"col": 0, "out": 2}.get(net, 1))
            strip_nets.append(body)
            roles = ["sd"] * len(strip_nets)

            # body tracks on both sides of col and next to the devices on the gate side, since the line's
            # gates switch by the full supply and the middle node of the reset switch steps by the amplifier's
            # offset at the release
            if shielded:
                strip_nets[1:1] = [body]
                roles[1:1] = ["shield1"]
                strip_nets.insert(0, body)
                roles.insert(0, "shield0")
            for index, (net, role) in enumerate(zip(gate_nets, gate_roles)):
                self.tracks[(line, role, net)] = top + 900 + index * draw.TRACK_PITCH
            for index, (net, role) in enumerate(zip(strip_nets, roles)):
                self.tracks[(line, role, net)] = top - deepest - 600 - index * draw.TRACK_PITCH
            cursor = top - deepest - 600 - (len(strip_nets) - 1) * draw.TRACK_PITCH

            # met1 from each pin to its track
            for net, px, low, high, role in pins:
                y = self.tracks[(line, role, net)]
                if role == "gate":
                    canvas.rect(M1, px - 130, low, px + 130, y + 160)
                else:
                    canvas.rect(M1, px - 130, y - 160, px + 130, high + 60 if high > low else high)
                canvas.via1(px, y)

        # tap ring, tied to each body track on the channel side
        top = max(max(self.tracks.values()) + draw.TRACK // 2, 0) + RING_MARGIN
        bottom = min(self.tracks.values()) - draw.TRACK // 2 - RING_MARGIN
        left, right = -RING_MARGIN, right + RING_MARGIN
        draw_ring(canvas, self.kind, left, bottom, right, top)
        for y in bars:
            draw_ring(canvas, self.kind, left, y - RING // 2, right, y + RING // 2, bar=True)
        for (line, role, net), y in self.tracks.items():
            if role == "sd" and net == body:
                canvas.via1(right + RING // 2, y)
        self.box = (left - RING, bottom - RING, right + RING, top + RING)
        self.canvas = canvas
        return canvas


def draw_ring(canvas, kind, x1, y1, x2, y2, bar=False):
    """A tap ring of width RING round the box, or with bar the box itself as a tap bar joining the ring's sides."""
    implant = NSDM if kind == "p" else PSDM
    sides = [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
             (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)]
    reach = RING if bar else 0
    if bar:
        sides = [(x1, y1, x2, y2)]
    for index, (a, b, c, d) in enumerate(sides):
        canvas.rect(TAP, a, b, c, d)
        canvas.rect(implant, a - 125, b - 125, c + 125, d + 125)
        centre_x, centre_y = (a + c) // 2, (b + d) // 2
        if index < 2:
            canvas.row_of(LICON, 170, 170, a + 300, c - 300, centre_y)
            canvas.rect(LI, a - reach, centre_y - 85, c + reach, centre_y + 85)
            canvas.row_of(MCON, 170, 190, a + 300, c - 300, centre_y)
            canvas.rect(M1, a - reach, centre_y - 145, c + reach, centre_y + 145)
        else:
            canvas.column_of(LICON, 170, 170, centre_x, b + 300, d - 300)
            canvas.rect(LI, centre_x - 85, b - RING, centre_x + 85, d + RING)
            canvas.column_of(MCON, 170, 190, centre_x, b + 300, d - 300)
            canvas.rect(M1, centre_x - 145, b - RING, centre_x + 145, d + RING)


def folded(kind, devices, fingers, used, units, dummies=1, least=1):
    """Lines of two-finger units in the given order, as many as keep each line within LINE."""
    pitch = lambda name: 2 * (devices[name].params["l"] + draw.STRIP / 1000)
    span = sum(pitch(name) for name in units) + 2 * dummies * pitch(units[0]) / 2
    count = max(least, -(-int(span) // int(LINE)))
    lines = []
    for index in range(count):
        chain = Chain(kind, devices, fingers, used)
        for name in units[index * len(units) // count:(index + 1) * len(units) // count]:
            chain.add(name, 2)
        chain.dummies(dummies)
        lines.append(chain.segments)
    return lines


def build_rows(devices):
    by_name = lambda prefix: [name for name in devices if name.startswith(prefix)]
    fingers = {name: 1 for name in devices}
    even = lambda name: 2 * max(1, round(devices[name].params["w"] / (2 * FINGER)))
    lines, used = {}, set()

    # input pair: ABBA and BAAB in units of two fingers round a drain, two dummies each end
    pair_a, pair_b = "xota.xinp", "xota.xinn"
    repeats = max(1, round(devices[pair_a].params["w"] / (8 * 6.0)))
    fingers[pair_a] = fingers[pair_b] = 8 * repeats
    for index, pattern in enumerate(("ABBA", "BAAB")):
        chain = Chain("p", devices, fingers, used)
        for letter in pattern * repeats:
            chain.add(pair_a if letter == "A" else pair_b, 2)
        chain.dummies(2)
        lines[f"pair{index}"] = chain.segments

    # reset t-switch and its dummy
    chain = Chain("n", devices, fingers, used)
    for name in ("xresetcol", "xresetout", "xresetmid", "xdummy"):
        chain.add(name)
    lines["reset"] = chain.segments

    # mirror loads interdigitated in two-finger units, the second stage below them
    loads = ("xota.xloadd", "xota.xloado")
    for name in loads + ("xota.xdrive", "xota.xsource"):
        fingers[name] = even(name)
    lines["loads"] = folded("n", devices, fingers, used, spread([(name, fingers[name] // 2) for name in loads]))
    lines["drive"] = folded("n", devices, fingers, used, ["xota.xdrive"] * (fingers["xota.xdrive"] // 2), 0)

    # output source in mirrored lines of two-finger units
    lines["source"] = folded("p", devices, fingers, used, ["xota.xsource"] * (fingers["xota.xsource"] // 2), least=2)

    # tail and bias mirror in two-finger units, symmetric about the line's centre
    mirrors = ("xota.xtail", "xbias.xmirrorp", "xbias.xmirrorn")
    for name in mirrors:
        fingers[name] = even(name)
    chain = Chain("p", devices, fingers, used)
    for name in spread([(name, fingers[name] // 2) for name in mirrors]):
        chain.add(name, 2)
    chain.dummies(1)
    lines["tail"] = chain.segments

    # dac units: pairs of one bit round a shared drain, placed symmetrically about the array's centre with the
    # smallest bits in the middle; a place left over is a dummy pair, and the single units take opposite corners
    cells = {}
    for name in by_name("xdac.xunit"):
        cells.setdefault(devices[name].nets[0], []).append(name)
    bits = sorted(cells, key=lambda net: len(cells[net]))
    singles = [cells[net][0] for net in bits if len(cells[net]) == 1]
    pairs = {net: [cells[net][k:k + 2] for k in range(0, len(cells[net]), 2)] for net in bits if len(cells[net]) > 1}
    unit = devices[next(iter(by_name("xdac.xunit")))]
    odd = sum(len(pairs[net]) % 2 for net in pairs)
    count = 4
    while True:
        places = -(-(sum(map(len, pairs.values())) + odd) // count)
        if (2 * places + 3) * (unit.params["l"] + draw.STRIP / 1000) < LINE:
            break
        count += 2
    mirror = lambda place: (count - 1 - place[0], places - 1 - place[1])
    distance = lambda place: ((2 * place[0] - count + 1) ** 2 + (2 * place[1] - places + 1) ** 2, place)
    free = sorted(((line, slot) for line in range(count) for slot in range(places)), key=distance)
    taken = {}
    for net in sorted(pairs, key=lambda net: len(pairs[net])):
        for index in range(0, len(pairs[net]), 2):
            place = free.pop(0)
            free.remove(mirror(place))
            taken[place] = net
            taken[mirror(place)] = net if index + 1 < len(pairs[net]) else None
    for line in range(count):
        chain = Chain("p", devices, fingers, used)
        for name in singles[:1] if line == 0 else []:
            chain.add(name)
        for slot in range(places):
            net = taken.get((line, slot))
            if net:
                for name in pairs[net].pop():
                    chain.add(name)
            else:
                chain.pad(unit, 2)
        for name in singles[1:] if line == count - 1 else []:
            chain.add(name)
        chain.dummies(1)
        lines[f"dac{line}"] = chain.segments

    # steering switches share their trima and trimb strips
    chain = Chain("p", devices, fingers, used)
    for bit in range(5):
        for side in ("ab" if bit % 2 == 0 else "ba"):
            chain.add(f"xdac.xsteer{side}{bit}")
    chain.add("xdac.xsteerfixed")
    lines["steer"] = chain.segments

    # beta multiplier: the wide devices in lines on their shared degeneration strips, then the diode
    wide = by_name("xbias.xwide")
    for name in wide + ["xbias.xdiode"]:
        fingers[name] = even(name)
    lines["wide"] = folded("n", devices, fingers, used, [name for name in wide for _ in range(fingers[name] // 2)], 0)
    chain = Chain("n", devices, fingers, used)
    chain.add("xbias.xdiode")
    chain.add("xbias.xkickdown", new=True)
    lines["diode"] = chain.segments

    # every other transistor is logic: inverters, clamps and the start-up, in short lines
    for kind in "pn":
        lines[f"logic{kind}"] = []
        chain = Chain(kind, devices, fingers, used)
        for name in [name for name in devices if f"{kind}fet" in devices[name].model and name not in used]:
            chain.add(name)
            if len(chain.segments) > 1 and sum(part.span + SEGMENT_GAP for part in chain.segments) > LOGIC * 1000:
                last = chain.segments.pop()
                lines[f"logic{kind}"].append(chain.segments)
                chain = Chain(kind, devices, fingers, used)
                chain.segments = [last]
        lines[f"logic{kind}"].append(chain.segments)

    # poly resistors
    resistors = []
    for name in [name for name in devices if "res_high_po" in devices[name].model]:
        device = devices[name]
        width = int(device.model.rsplit("_", 1)[1].replace("p", "")) * 10
        resistors.append((width, draw.grid(device.params["l"] * 1000), device.nets[0], device.nets[1]))

    # rings, top to bottom: the tail and bias mirror sit among the dac units, whose lines mirror about them
    line = lambda name: (lines[name], [])
    each = lambda name: [(segments, []) for segments in lines[name]]
    dac = [line(f"dac{index}") for index in range(count)]
    rows = {"bias": Row("bias", "n", each("wide") + [line("diode"), ([], resistors)]),
            "logicn": Row("logicn", "n", each("logicn")), "reset": Row("reset", "n", [line("reset")]),
            "mirror": Row("mirror", "n", each("loads") + each("drive")),
            "pair": Row("pair", "p", [line("pair0"), line("pair1")]), "source": Row("source", "p", each("source")),
            "dac": Row("dac", "p", dac[:count // 2] + [line("tail")] + dac[count // 2:]),
            "logicp": Row("logicp", "p", [line("steer")] + each("logicp"))}
    return [rows[name] for name in ORDER]


def main(output):
    ports, devices = flatten(ROOT / "cells")
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw.Canvas(layout, "hawcol_core")

    # rows, stacked downwards
    rows = build_rows(devices)
    y = 0
    tracks, reaches, placed, shields = [], [], {}, []
    for index, row in enumerate(rows):
        if index:
            y -= WELL_GAP if row.kind != rows[index - 1].kind else ROW_GAP
        row.draw(layout)
        left, bottom, right, ring_top = row.box
        top.place(row.canvas, -left, y - ring_top)
        for (line, role, net), track_y in row.tracks.items():
            tracks.append((net, y - ring_top + track_y))
            reaches.append(right - left)
            if role.startswith("shield"):
                shields.append((net, y - ring_top + track_y))
        placed[row.name] = (y - ring_top + bottom, y)
        y += -ring_top + bottom
    width = max(row.box[2] - row.box[0] for row in rows)

    # one well under each run of pfet rows
    for index, row in enumerate(rows):
        if row.kind == "p" and (index == 0 or rows[index - 1].kind != "p"):
            run = [other.name for other in rows[index:]]
            run = run[:next((k for k, other in enumerate(rows[index:]) if other.kind != "p"), len(run))]
            top.rect(NWELL, -180, placed[run[-1]][0] - 180, width + 180, placed[run[0]][1] + 180)

    # capacitors: the miller at the right of the dac ring, away from the pair, and cf beside the pair at the
    # right edge, so that its col and out wires stay short; bottom plates on out. cf level with the pair keeps
    # the col trunk below the reset ring's gate tracks, which would otherwise cross it, and cf sits in the
    # widest gap between the pair ring's tracks, since a col track under its bottom plate adds to cf
    levels = sorted(track_y for _, track_y in tracks if placed["pair"][0] < track_y < placed["pair"][1])
    gap = max(zip(levels, levels[1:]), key=lambda pair: pair[1] - pair[0])
    miller, feedback = devices["xota.xmiller"], devices["xfeedback"]
    size = lambda device, key: draw.grid(device.params[key] * 1000)
    right = {row.name: row.box[2] - row.box[0] for row in rows}
    plates = [(miller, right["dac"] - size(miller, "w") - 1500, placed["dac"][0] + 1000),
              (feedback, width - size(feedback, "w") - 1500,
               draw.snap(sum(gap) // 2 - size(feedback, "l") // 2))]
    wires, ends_on_trunks = [], []
    walls = [(right[row.name] + 2500, *placed[row.name]) for row in rows]
    for device, x, y0 in plates:
        w, l = size(device, "w"), size(device, "l")
        top_plate = draw.draw_mim(top, w, l, x, y0, "stripes" if device is miller else "centre")
        strap_y = (top_plate[1] + top_plate[3]) // 2
        plate, bottom_net = device.nets
        wires.append((x + w, y0, top_plate, strap_y, plate, bottom_net))
        ends_on_trunks += [(plate, strap_y), (bottom_net, y0 + 500)]
        walls.append((x + w + 1340 + draw.TRUNK, y0 - 140, y0 + l + 140))
    spans = {}
    for net, track_y in tracks + ends_on_trunks:
        low, high = spans.get(net, (track_y, track_y))
        spans[net] = (min(low, track_y - 400), max(high, track_y + 400))

    # met3 trunks, each as far left as the rings and capacitors beside its span allow; out first, since the
    # bottom plates reach it on met3, then vss between out and col, then the longest spans
    trunk_x, placed_trunks = {}, []
    meets = lambda a, b: a[0] < b[1] + 1000 and b[0] < a[1] + 1000
    others = sorted((net for net in spans if net not in ("out", "vss", "col", "vdda")),
                    key=lambda net: spans[net][0] - spans[net][1])
    for index, net in enumerate(PHASES):
        column = -5 - 2 * index
        placed_trunks.append((column, spans[net]))
        trunk_x[net] = column * draw.TRUNK_PITCH + draw.TRUNK // 2
    others = [net for net in others if net not in PHASES]
    for net in ["out", "vss", "col", "vdda"] + others:
        span = spans[net]
        least = max([wall for wall, *wall_span in walls if meets(span, wall_span)] + [0])
        column = -(-(least - draw.TRUNK // 2) // draw.TRUNK_PITCH)
        while any(x == column and meets(span, other) for x, other in placed_trunks):
            column += 1
        placed_trunks.append((column, span))
        trunk_x[net] = column * draw.TRUNK_PITCH + draw.TRUNK // 2
        if net == "out":
            walls += [(trunk_x["out"] + draw.TRUNK_PITCH, y0 - 140, y0 + 1000) for _, y0, *_ in wires]
        if net == "vss":
            walls.append((trunk_x["vss"] + draw.TRUNK_PITCH, *spans["col"]))

    for (net, track_y), reach in zip(tracks, reaches):
        if net in PHASES:
            top.rect(M2, trunk_x[net] - 200, track_y - draw.TRACK // 2, reach, track_y + draw.TRACK // 2)
        else:
            top.rect(M2, 0, track_y - draw.TRACK // 2, trunk_x[net] + 200, track_y + draw.TRACK // 2)
        top.via2(trunk_x[net], track_y)

    # shields run on past the col trunk, beside the whole of col's track
    for net, track_y in shields:
        top.rect(M2, 0, track_y - draw.TRACK // 2, trunk_x["col"] + 200, track_y + draw.TRACK // 2)

    # bottom plates' met3 reaches the out trunk directly, top plates go over on met4
    for plate_right, y0, top_plate, strap_y, plate, bottom_net in wires:
        top.rect(M3, plate_right, y0 - 140, trunk_x[bottom_net] + draw.TRUNK // 2, y0 + 1000)
        top.rect(M4, top_plate[2] - 300, strap_y - 200, trunk_x[plate] + 200, strap_y + 200)
        top.via3(trunk_x[plate], strap_y)

    for net, (low, high) in spans.items():
        top.rect(M3, trunk_x[net] - draw.TRUNK // 2, low, trunk_x[net] + draw.TRUNK // 2, high)
        if net in ports:
            top.label(M3, net, trunk_x[net], (low + high) // 2)

    top.cell.flatten(True)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/hawcol_core.gds")
