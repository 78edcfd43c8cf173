import sys
from pathlib import Path

import klayout.db as db

import draw
from draw import M1, M2, M3, M4, LI, MCON, LICON, TAP, NWELL, NSDM, PSDM, VIA1, VIA2, VIA3

ROOT = Path(__file__).resolve().parent.parent
FILLBLOCK = {M1: (62, 24), M2: (105, 52), M3: (107, 24), M4: (112, 4)}
RING = 410
MARGIN = 450
ROW_GAP = 400
SPINE = 700


def bank(c, x0, top, kind, width, length, strips, gates, lvt=False, below=(), above=(), bar=None, base=None,
         head=None):
    """One diffusion with its strips wired down to met2 buses below it and its gates up to buses above it or to
    a met1 bar across their heads. Returns the buses by net and the bank's extent."""
    segment = draw.Segment(kind, width, length, strips, gates, lvt)
    pins = draw.draw_segment(c, segment, x0, top)
    bottom = top - segment.width
    base = bottom - 600 if base is None else base
    head = top + 900 if head is None else head
    buses = {net: base - index * draw.TRACK_PITCH for index, net in enumerate(below)}
    gate_buses = {net: head + index * draw.TRACK_PITCH for index, net in enumerate(above)}
    strip_pins = [pin for pin in pins if pin[4] == "sd"]
    gate_pins = [pin for pin in pins if pin[4] == "gate"]
    dummies = [k for k, net in enumerate(gates) if strips[k] == net == strips[k + 1]]

    # dummy gates tied to their own strips above the diffusion
    for k in dummies:
        low = min(strip_pins[k][2], strip_pins[k + 1][2])
        c.rect(M1, strip_pins[k][1] - 130, low, strip_pins[k + 1][1] + 130, top + 550)
    for net, x, low, high, _ in strip_pins:
        c.rect(M1, x - 130, low - 60, x + 130, high + 60)
        if net in below:
            y = buses[net]
            c.rect(M1, x - 160, y - 160, x + 160, y + 160)
            c.rect(M1, x - 130, y - 160, x + 130, high + 60)
            c.via1(x, y)
    heads = []
    for k, (net, x, low, high, _) in enumerate(gate_pins):
        if k in dummies:
            continue
        if net == bar:
            heads.append(x)
        elif net in above:
            y = gate_buses[net]
            c.rect(M1, x - 130, low, x + 130, y + 160)
            c.rect(M1, x - 160, y - 160, x + 160, y + 160)
            c.via1(x, y)
    if heads:
        c.rect(M1, min(heads) - 115, top + 260, max(heads) + 115, top + 550)
    right = x0 + segment.span
    for y in list(buses.values()) + list(gate_buses.values()):
        c.rect(M2, x0, y - 140, right, y + 140)
    low = min([bottom - 140] + [y - 140 for y in buses.values()])
    high = max([top + 570] + [y + 140 for y in gate_buses.values()])
    return {"buses": buses, "gates": gate_buses, "left": x0, "right": right, "low": low, "high": high, "top": top,
            "bar": top + 405, "heads": (min(heads), max(heads)) if heads else None}


def rows(c, x0, top, kind, width, length, lines, lvt=False, below=(), above=(), bar=None):
    """Banks stacked downwards from top, each line a (strips, gates) pair, the first diffusion's top at top."""
    banks, cursor = [], top
    for index, (strips, gates) in enumerate(lines):
        if index:
            cursor = banks[-1]["low"] - ROW_GAP - (900 + (len(above) - 1) * draw.TRACK_PITCH + 140 if above else 570)
        banks.append(bank(c, x0, cursor, kind, width, length, strips, gates, lvt, below, above, bar))
    return banks


def line(c, x0, bottom, kind, parts, below=(), above=(), gap=700, bar=None):
    """Banks side by side on one diffusion bottom, each part (width, length, strips, gates, lvt), sharing buses."""
    head = bottom + max(part[0] for part in parts) + 900
    banks, x = [], x0
    for width, length, strips, gates, lvt in parts:
        one = bank(c, x, bottom + draw.grid(width), kind, width, length, strips, gates, lvt, below, above, bar,
                   bottom - 600, head)
        banks.append(one)
        x = one["right"] + gap
    buses = {net: bottom - 600 - index * draw.TRACK_PITCH for index, net in enumerate(below)}
    gate_buses = {net: head + index * draw.TRACK_PITCH for index, net in enumerate(above)}
    for y in list(buses.values()) + list(gate_buses.values()):
        c.rect(M2, x0, y - 140, banks[-1]["right"], y + 140)
    if bar:
        top = bottom + draw.grid(parts[0][0])
        heads = [one["heads"] for one in banks if one["heads"]]
        c.rect(M1, heads[0][0] - 115, top + 260, heads[-1][1] + 115, top + 550)
    low = min([bottom - 140] + [y - 140 for y in buses.values()])
    high = max([head - 900 + 570] + [y + 140 for y in gate_buses.values()])
    return {"buses": buses, "gates": gate_buses, "left": x0, "right": banks[-1]["right"], "low": low, "high": high,
            "banks": banks}


def via2(c, x, y, big=False):
    c.rect(M2, x - 185, y - (185 if big else 140), x + 185, y + (185 if big else 140))
    c.via2(x, y)
    c.rect(M3, x - 200, y - 200, x + 200, y + 200)


def via3(c, x, y):
    c.rect(M3, x - 200, y - 300, x + 200, y + 300)
    c.via3(x, y)
    c.rect(M4, x - 200, y - 200, x + 200, y + 200)


def via1(c, x, y):
    c.rect(M1, x - 130, y - 160, x + 130, y + 160)
    c.via1(x, y)
    c.rect(M2, x - 160, y - 140, x + 160, y + 140)


def spine(c, x, ys, low=None, high=None, width=400, big=False):
    """A met3 wire at x, dropped onto the met2 buses at ys."""
    ys = list(ys)
    c.rect(M3, x - width // 2, min(ys + [low if low is not None else min(ys)]) - 200,
           x + width // 2, max(ys + [high if high is not None else max(ys)]) + 200)
    for y in ys:
        via2(c, x, y, big)


def hwire(c, layer, x1, x2, y, width=400):
    c.rect(layer, min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2, y + width // 2)


def ring(c, kind, x1, y1, x2, y2):
    """A tap ring of width RING round the box, met1 all round on the body net."""
    implant = NSDM if kind == "p" else PSDM
    sides = [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
             (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)]
    for index, (a, b, cc, d) in enumerate(sides):
        c.rect(TAP, a, b, cc, d)
        c.rect(implant, a - 125, b - 125, cc + 125, d + 125)
        centre_x, centre_y = (a + cc) // 2, (b + d) // 2
        if index < 2:
            c.row_of(LICON, 170, 170, a + 300, cc - 300, centre_y)
            c.rect(LI, a, centre_y - 85, cc, centre_y + 85)
            c.row_of(MCON, 170, 190, a + 300, cc - 300, centre_y)
            c.rect(M1, a, centre_y - 145, cc, centre_y + 145)
        else:
            c.column_of(LICON, 170, 170, centre_x, b + 300, d - 300)
            c.rect(LI, centre_x - 85, b - RING, centre_x + 85, d + RING)
            c.column_of(MCON, 170, 190, centre_x, b + 300, d - 300)
            c.rect(M1, centre_x - 145, b - RING, centre_x + 145, d + RING)
    return (x1 - RING, y1 - RING, x2 + RING, y2 + RING)


def tap_bar(c, kind, x1, x2, y):
    """A tap bar across a ring, from the inner edge of one side to the other, centred on y."""
    implant = NSDM if kind == "p" else PSDM
    c.rect(TAP, x1, y - RING // 2, x2, y + RING // 2)
    c.rect(implant, x1 - 125, y - RING // 2 - 125, x2 + 125, y + RING // 2 + 125)
    c.row_of(LICON, 170, 170, x1 + 300, x2 - 300, y)
    c.rect(LI, x1 - RING, y - 85, x2 + RING, y + 85)
    c.row_of(MCON, 170, 190, x1 + 300, x2 - 300, y)
    c.rect(M1, x1 - RING, y - 145, x2 + RING, y + 145)


def enclose(c, kind, banks, extra=()):
    """The tap ring round a group of banks, MARGIN clear of them. Returns the ring's outer box."""
    boxes = [(one["left"], one["low"], one["right"], one["high"]) for one in banks] + list(extra)
    x1 = min(box[0] for box in boxes) - MARGIN
    y1 = min(box[1] for box in boxes) - MARGIN
    x2 = max(box[2] for box in boxes) + MARGIN
    y2 = max(box[3] for box in boxes) + MARGIN
    return ring(c, kind, x1, y1, x2, y2)


def tie(c, banks, net, box, side="right"):
    """Body buses onto the ring's side."""
    x = box[2] - RING // 2 if side == "right" else box[0] + RING // 2
    for one in banks:
        y = one["buses"][net]
        c.rect(M2, min(x, one["right"]), y - 140, max(x, one["left"]), y + 140)
        c.via1(x, y)
        c.rect(M1, x - 160, y - 160, x + 160, y + 160)
        c.rect(M2, x - 160, y - 140, x + 160, y + 140)


def block(c, box):
    """Fill blocking on every metal over the box."""
    for layer in FILLBLOCK.values():
        c.rect(layer, *box)


def drop(c, x, y):
    """From a met1 bar or bus up to met3."""
    c.rect(M1, x - 160, y - 160, x + 160, y + 160)
    c.via1(x, y)
    c.rect(M2, x - 185, y - 185, x + 185, y + 185)
    c.via2(x, y)
    c.rect(M3, x - 200, y - 300, x + 200, y + 300)


def stack(c, x, y):
    """From met1 up to met4."""
    drop(c, x, y)
    via3(c, x, y)


def below_top(banks, above):
    """Top of the next bank's diffusion below the lowest of banks."""
    low = min(one["low"] for one in banks)
    return low - ROW_GAP - (900 + (len(above) - 1) * draw.TRACK_PITCH + 140 if above else 570)


def dac_group(c, x0, top):
    """The DAC units above and below the tail and bias-mirror lines, the steering at the right of those lines."""
    V, vb = "vdda", "vbp"
    width, length = 2800, 4500
    units = [
        (["c0", "c0", V, "c4", V, "c3", V, "c2", V, "c4", V, V, V], ["c0"] + [vb] * 9 + [V, V], ["c4", "c3", "c2", "c0", V]),
        (["cq", "cq", "qm", V, "c4", V, "c3", V, "c1", V, "c4", V, V], ["cq"] + [vb] * 10 + [V], ["c4", "c3", "c1", "cq", V]),
        ([V, V, "c4", V, V, V, "c3", V, "c4", V, V, V, V], [V, vb, vb, V, V, vb, vb, vb, vb, V, V, V], ["c4", "c3", V]),
        ([V, V, V, "c4", V, "c2", V, "c3", V, "c4", V, "cf", "cf"], [V, V] + [vb] * 9 + ["cf"], ["c4", "c3", "c2", "cf", V]),
    ]
    # tail, bias mirror diode and vbn mirror in two-finger units, mirrored about each line's centre
    tail_units = ["TPNTNPPNTNPT", "NTPTPNNPTPTN"]
    names = {"T": "tail", "P": vb, "N": "vbn"}
    tails = []
    for pattern in tail_units:
        strips = [V]
        for unit in pattern:
            strips += [V, names[unit]]
        strips += [V, V]
        tails.append((strips, [V] + [vb] * 24 + [V]))
    span = 12 * (length + draw.STRIP) + draw.STRIP
    tail_span = 26 * (1000 + draw.STRIP) + draw.STRIP
    inset = draw.snap((span - tail_span) // 2)

    banks, cursor = [], top
    for strips, gates, below in units[:2]:
        banks.append(bank(c, x0, cursor, "p", width, length, strips, gates, False, below, [vb]))
        cursor = below_top(banks[-1:], [vb])
    bars = [banks[-1]["low"] - 300 - RING // 2]
    middle_top = bars[0] - RING // 2 - 600
    cursor = middle_top - 570
    lines = []
    for strips, gates in tails:
        lines.append(bank(c, x0 + inset, cursor, "p", 5000, 1000, strips, gates, False, ["tail", vb, "vbn", V], (), vb))
        cursor = below_top(lines[-1:], [])

    # steering at the right of those lines, the trima side above the trimb side, in 0.5 um fingers
    a, b = "trima", "trimb"
    steer_a = [
        ([a, "c0", a, "c1", a, "c2", a, "c3", a, "c3", a, "c3", a], ["i0", "i0", "i1", "i1", "i2", "i2"] + ["i3"] * 6,
         ["c0", "c1", "c2", "c3", a], ["i0", "i1", "i2", "i3"], None),
        ([a if n % 2 == 0 else "c4" for n in range(13)], ["i4"] * 12, ["c4", a], [], "i4"),
    ]
    steer_b = [
        ([b, "c0", b, "c1", b, "c2", b, "c3", b, "c3", b, "c3", b], ["trim0", "trim0", "trim1", "trim1", "trim2", "trim2"] + ["trim3"] * 6,
         ["c0", "c1", "c2", "c3", b], ["trim0", "trim1", "trim2", "trim3"], None),
        ([b if n % 2 == 0 else "c4" for n in range(13)], ["trim4"] * 12, ["c4", b], [], "trim4"),
        (["vss", "cq", b, "cf", b, "cq", "vss"], ["search", "si", "vss", "vss", "si", "search"],
         ["vss", "cq", b, "cf"], ["search", "si", "vss"], None),
    ]
    sides = {"a": [], "b": []}
    x = x0 + span - (12 * 860 + 360)
    cursor_s = middle_top - 300
    for name, steer in (("a", steer_a), ("b", steer_b)):
        for strips, gates, below, above, bar in steer:
            cursor_s -= (900 + (len(above) - 1) * draw.TRACK_PITCH + 140) if above else 570
            sides[name].append(bank(c, x, cursor_s, "p", 500, 500, strips, gates, False, below, above, bar))
            cursor_s = sides[name][-1]["low"] - ROW_GAP
    bars.append(min(one["low"] for one in lines + sides["a"] + sides["b"]) - 300 - RING // 2)
    cursor = bars[1] - RING // 2 - 300 - 1040
    for strips, gates, below in units[2:]:
        banks.append(bank(c, x0, cursor, "p", width, length, strips, gates, False, below, [vb]))
        cursor = below_top(banks[-1:], [vb])
    return banks, lines, sides, bars


def bias_group(c, x0, top):
    """The beta multiplier's wide devices on shared degeneration strips, the diode at the end of the last line."""
    g, vb, vn = "degen", "vbp", "vbn"
    wide = lambda count: [g if k % 2 == 0 else vb for k in range(count + 1)]
    banks, bars, cursor = [], [], top
    for count in (24, 24):
        banks.append(bank(c, x0, cursor, "n", 10000, 2000, wide(count), [vn] * count, False, [g, vb], (), vn))
        bars.append(banks[-1]["low"] - 300 - RING // 2)
        cursor = bars[-1] - RING // 2 - 300 - 570
    diode = ["vss" if k % 2 == 0 else vn for k in range(9)]
    last = line(c, x0, cursor - 10000, "n", [(10000, 2000, wide(16), [vn] * 16, False),
                                            (10000, 2000, diode, [vn] * 8, False)], [g, vb, vn, "vss"], bar=vn)
    pins = []
    x, y0 = x0, last["low"] - 300 - 905
    for _ in range(2):
        ends, box = draw.draw_resistor(c, 1410, 6400, x + 200, y0)
        pins.append(ends)
        x = box[2] + 1000
    resistors = {"left": x0, "right": x, "low": y0 - 905, "high": y0 + 905}
    return banks + [last], bars, pins, resistors


def pair_group(c, x0, top):
    """Input pair, ABBA over BAAB in two-finger units round a drain, two dummies each end on the tail."""
    t, a, b = "tail", "trima", "trimb"
    banks, cursor = [], top
    above = ["col", "vdda", "vref"]
    for pattern in ("ABBA", "BAAB"):
        strips, gates = [t, t], [t, t]
        for unit in pattern:
            strips += [t, a if unit == "A" else b]
            gates += ["vref", "vref"] if unit == "A" else ["col", "col"]
        strips += [t, t, t]
        gates += [t, t]
        banks.append(bank(c, x0, cursor, "p", 6000, 800, strips, gates, True, [a, t, b], above))
        cursor = below_top(banks[-1:], above)
    return banks


def reset_group(c, x0, bottom):
    """T-switch, clamp and dummy; the middle node on the strip bus nearest the devices."""
    parts = [(485, 150, ["col", "col"], ["reset_clamp"], False),
             (840, 150, ["col", "middle", "out"], ["reset_col", "reset_out"], False),
             (420, 150, ["middle", "vref"], ["reset_clamp"], False)]
    return line(c, x0, bottom, "n", parts, ["vref", "middle", "col", "vss", "out"],
                ["reset_col", "reset_out", "reset_clamp"])


def load_group(c, x0, bottom):
    """Mirror loads interdigitated, D O O D D O O D in two-finger units, one dummy each end."""
    a, b, dd, do = "trima", "trimb", "degend", "degeno"
    parts = [(9500, 2000, [dd, dd, b, dd], [dd, b, b], True),
             (9500, 2000, [do, a, do, a, do], [b] * 4, True),
             (9500, 2000, [dd, b, dd, b, dd], [b] * 4, True),
             (9500, 2000, [do, a, do, a, do], [b] * 4, True),
             (9500, 2000, [dd, b, dd, dd], [b, b, dd], True)]
    loads = line(c, x0, bottom, "n", parts, [a, dd, do, b], bar=b, gap=900)
    pins, x, y0 = [], x0, loads["low"] - 300 - 905
    for _ in range(2):
        ends, box = draw.draw_resistor(c, 1410, 5000, x + 200, y0)
        pins.append(ends)
        x = box[2] + 1000
    return loads, pins, {"left": x0, "right": x, "low": y0 - 905, "high": y0 + 905}


def drive_group(c, x0, top):
    """Second-stage drive in four lines of sixteen fingers."""
    strips = ["vss" if k % 2 == 0 else "out" for k in range(17)]
    upper = rows(c, x0, top, "n", 5065, 2500, [(strips, ["trima"] * 16)] * 2, False, ["out", "vss"], (), "trima")
    bar = upper[-1]["low"] - 300 - RING // 2
    lower = rows(c, x0, bar - RING // 2 - 300 - 570, "n", 5065, 2500, [(strips, ["trima"] * 16)] * 2, False,
                 ["out", "vss"], (), "trima")
    return upper + lower, bar


def source_group(c, x0, top):
    strips = ["vdda" if k % 2 == 0 else "out" for k in range(17)]
    return [bank(c, x0, top, "p", 10000, 2000, strips, ["vbp"] * 16, False, ["out", "vdda"], (), "vbp")]

V, G = "vdda", "vss"
# bit and search complements with the dac's power-down inverter and clamp
DAC_LOGIC_P = [(840, 500, ["i0", V, "i1"], ["trim0", "trim1"], False),
               (840, 500, ["i2", V, "i3"], ["trim2", "trim3"], False),
               (840, 500, ["i4", V, "si"], ["trim4", "search"], False),
               (840, 500, ["pdb2", V, "vbp"], ["pd", "pdb2"], False)]
DAC_LOGIC_N = [(420, 500, ["i0", G, "i1"], ["trim0", "trim1"], False),
               (420, 500, ["i2", G, "i3"], ["trim2", "trim3"], False),
               (420, 500, ["i4", G, "si"], ["trim4", "search"], False),
               (420, 500, ["pdb2", G], ["pd"], False)]
DAC_LOGIC_P_ABOVE = ["trim0", "trim1", "trim2", "trim3", "trim4", "search", "pd", "pdb2"]
DAC_LOGIC_P_BELOW = ["i0", "i1", "i2", "i3", "i4", "si", "pdb2", "vbp", V]
DAC_LOGIC_N_ABOVE = ["trim0", "trim1", "trim2", "trim3", "trim4", "search", "pd"]
DAC_LOGIC_N_BELOW = ["i0", "i1", "i2", "i3", "i4", "si", "pdb2", G]
# spines over the dac logic, left to right
DAC_LOGIC_NETS = ["vss", "i0", "i1", "i2", "i3", "i4", "si", "search", "trim0", "trim1", "trim2", "trim3", "trim4",
                  "pd", "pdb2", "vbp"]
# bias power-down and start-up, reset phases
BIAS_LOGIC_P = [(840, 500, ["pdb1", V, "vbp"], ["pd", "pdb1"], False),
                (840, 350, ["reset_n", V, "reset_col"], ["amp_rst", "reset_n"], False),
                (840, 350, ["reset_clamp", V, "reset_out"], ["reset_col", "reset_clamp"], False)]
BIAS_LOGIC_N = [(420, 500, ["pdb1", G, "kick"], ["pd", "pd"], False),
                (840, 500, ["vbn", G], ["pd"], False),
                (420, 350, ["reset_n", G, "reset_col"], ["amp_rst", "reset_n"], False),
                (420, 350, ["reset_clamp", G, "reset_out"], ["reset_col", "reset_clamp"], False),
                (420, 1000, ["vbp", G], ["kick"], False),
                (4000, 1000, ["kick", G], ["vbn"], True)]
BIAS_LOGIC_P_ABOVE = ["pd", "pdb1", "amp_rst", "reset_n", "reset_col", "reset_clamp"]
BIAS_LOGIC_P_BELOW = ["pdb1", "vbp", "reset_n", "reset_col", "reset_clamp", "reset_out", V]
BIAS_LOGIC_N_ABOVE = ["pd", "amp_rst", "reset_n", "reset_col", "reset_clamp", "kick", "vbn"]
BIAS_LOGIC_N_BELOW = ["pdb1", "kick", "vbn", "vbp", "reset_n", "reset_col", "reset_clamp", "reset_out", G]
BIAS_LOGIC_NETS = ["vbn", "kick", "pdb1", "amp_rst", "reset_n"]
# met3 wires down the right of the channel, left to right
CHANNEL_NETS = ["trimb", "reset_out", "reset_clamp", "reset_col", "tail", "trima"]


def height_above(above, width=0):
    return width + (900 + (len(above) - 1) * draw.TRACK_PITCH + 140 if above else 570)


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    c = draw.Canvas(layout, "hawcol_core")
    boxes = {}
    inner = RING + MARGIN

    # dac and tail array, top left, with the start-up pull-up below it
    dac_units, dac_lines, dac_sides, dac_bars = dac_group(c, 0, 0)
    kickup = bank(c, 0, below_top(dac_units[-1:], ["pd"]), "p", 420, 20000, ["kick", V], ["pd"], False,
                  ["kick", V], ["pd"])
    boxes["dac"] = box = enclose(c, "p", dac_units + dac_lines + dac_sides["a"] + dac_sides["b"] + [kickup])
    for y in dac_bars:
        tap_bar(c, "p", box[0] + RING, box[2] - RING, y)

    # bias below it
    bias_top = boxes["dac"][1] - 1800 - inner - 570
    bias, bias_bars, bias_pins, bias_res = bias_group(c, 0, bias_top)
    boxes["bias"] = box = enclose(c, "n", bias, [(bias_res["left"], bias_res["low"], bias_res["right"], bias_res["high"])])
    for y in bias_bars:
        tap_bar(c, "n", box[0] + RING, box[2] - RING, y)

    # logic in the channel between the columns, below the steering: the dac's, then the bias's and the phases
    logic_x = boxes["dac"][2] + 1800 + inner
    steer_low = min(one["low"] for one in dac_sides["b"])
    top = steer_low - 1500 - inner - height_above(DAC_LOGIC_P_ABOVE, 840)
    dac_p = line(c, logic_x, top, "p", DAC_LOGIC_P, DAC_LOGIC_P_BELOW, DAC_LOGIC_P_ABOVE, gap=900)
    boxes["dac_p"] = enclose(c, "p", [dac_p])
    top = boxes["dac_p"][1] - 1800 - inner - height_above(DAC_LOGIC_N_ABOVE, 420)
    dac_n = line(c, logic_x, top, "n", DAC_LOGIC_N, DAC_LOGIC_N_BELOW, DAC_LOGIC_N_ABOVE, gap=900)
    boxes["dac_n"] = enclose(c, "n", [dac_n])
    top = boxes["dac_n"][1] - 1800 - inner - height_above(BIAS_LOGIC_P_ABOVE, 840)
    bias_p = line(c, logic_x, top, "p", BIAS_LOGIC_P, BIAS_LOGIC_P_BELOW, BIAS_LOGIC_P_ABOVE)
    boxes["bias_p"] = enclose(c, "p", [bias_p])
    top = boxes["bias_p"][1] - 1800 - inner - height_above(BIAS_LOGIC_N_ABOVE, 4000)
    bias_n = line(c, logic_x, top, "n", BIAS_LOGIC_N, BIAS_LOGIC_N_BELOW, BIAS_LOGIC_N_ABOVE)
    boxes["bias_n"] = enclose(c, "n", [bias_n])
    logic_right = max(boxes[name][2] for name in ("dac_p", "dac_n", "bias_p", "bias_n"))

    # right column: source, pair with cf, reset with the nulling resistor, loads and drive under the miller capacitor
    channel = {net: logic_right + 600 + k * SPINE for k, net in enumerate(CHANNEL_NETS)}
    x = channel[CHANNEL_NETS[-1]] + 600 + 1200 + inner
    source = source_group(c, x, boxes["dac"][3] - inner - 570)
    boxes["source"] = enclose(c, "p", source)
    pair_top = boxes["source"][1] - 900 - inner - height_above(["col", "vdda", "vref"])
    pair = pair_group(c, x, pair_top)
    boxes["pair"] = enclose(c, "p", pair)
    reset_bottom = boxes["pair"][1] - 1800 - inner - height_above(["reset_col", "reset_out", "reset_clamp"], 840)
    reset = reset_group(c, x, reset_bottom)
    boxes["reset"] = enclose(c, "n", [reset])
    loads_bottom = boxes["reset"][1] - 900 - inner - 570 - 9500
    loads, load_pins, load_res = load_group(c, x, loads_bottom)
    boxes["loads"] = enclose(c, "n", [loads], [(load_res["left"], load_res["low"], load_res["right"], load_res["high"])])
    drive, drive_bar = drive_group(c, x, boxes["loads"][1] - 900 - inner - 570)
    boxes["drive"] = box = enclose(c, "n", drive)
    tap_bar(c, "n", box[0] + RING, box[2] - RING, drive_bar)

    taps = {net: [] for net in CHANNEL_NETS}

    def reach(net, y, x):
        c.rect(M2, min(x, channel[net]), y - 140, max(x, channel[net]), y + 140)
        via2(c, channel[net], y)
        taps[net].append(y)

    def reach_bar(net, one, x):
        via1(c, x, one["bar"])
        reach(net, one["bar"], x)

    # spines over the dac logic, up to the steering
    dac_spine = {net: boxes["dac_p"][0] + RING + 700 + k * SPINE for k, net in enumerate(DAC_LOGIC_NETS)}
    rises = {net: [] for net in DAC_LOGIC_NETS}
    for one in dac_sides["a"] + dac_sides["b"]:
        for net, y in list(one["buses"].items()) + list(one["gates"].items()):
            if net in dac_spine:
                c.rect(M2, one["right"], y - 140, dac_spine[net], y + 140)
                rises[net].append(y)
            elif net in channel:
                reach(net, y, one["right"])
    for net, side in (("i4", dac_sides["a"][1]), ("trim4", dac_sides["b"][1])):
        via1(c, side["heads"][1], side["bar"])
        c.rect(M2, side["heads"][1], side["bar"] - 140, dac_spine[net], side["bar"] + 140)
        rises[net].append(side["bar"])
    for part in (dac_p, dac_n):
        for net, y in list(part["buses"].items()) + list(part["gates"].items()):
            if net in dac_spine:
                rises[net].append(y)
    rises["vss"].append(boxes["dac_n"][3] - RING // 2)
    drop(c, dac_spine["vss"], boxes["dac_n"][3] - RING // 2)
    for part in (bias_p, bias_n):
        for net in ("pd", "vbp"):
            for key in ("buses", "gates"):
                if net in part[key]:
                    y = part[key][net]
                    rises[net].append(y)
                    c.rect(M2, part["right"], y - 140, max(part["right"], dac_spine[net] + 185), y + 140)
    for net, ys in rises.items():
        spine(c, dac_spine[net], [y for y in ys if net != "vss" or y != ys[-1]], low=min(ys), high=max(ys))
    c.label(M3, "pd", dac_spine["pd"], rises["pd"][-1])
    for net in ("trim0", "trim1", "trim2", "trim3", "trim4", "search"):
        c.label(M3, net, dac_spine[net], min(rises[net]))

    # spines over the bias logic
    for k, net in enumerate(BIAS_LOGIC_NETS):
        ys = [part[key][net] for part in (bias_p, bias_n) for key in ("buses", "gates") if net in part[key]]
        x = boxes["bias_n"][0] + RING + 700 + k * SPINE
        spine(c, x, ys)
        if net == "amp_rst":
            c.label(M3, net, x, ys[0])
    for part in (bias_p, bias_n):
        for net in ("reset_col", "reset_clamp", "reset_out"):
            for key in ("buses", "gates"):
                if net in part[key]:
                    reach(net, part[key][net], part["right"])

    # tail over the steering lines on met4
    for one in dac_lines:
        x, y = one["right"] - 300, one["buses"]["tail"]
        via2(c, x, y)
        via3(c, x, y)
        hwire(c, M4, x, channel["tail"], y)
        via3(c, channel["tail"], y)
        taps["tail"].append(y)
    for one in pair:
        for net in ("trima", "tail", "trimb"):
            reach(net, one["buses"][net], one["left"])
    for net in ("reset_col", "reset_out", "reset_clamp"):
        reach(net, reset["gates"][net], reset["left"])
    for net in ("trima", "trimb"):
        reach(net, loads["buses"][net], loads["left"])
    reach_bar("trimb", loads["banks"][0], loads["banks"][0]["heads"][0])
    for one in drive:
        reach_bar("trima", one, one["heads"][0])

    # dac cell nodes at the steering side, over the steering lines
    for k, net in enumerate(["c0", "c1", "c2", "c3", "c4", "cf", "cq"]):
        ys = [one["buses"][net] for one in dac_units + dac_sides["a"] + dac_sides["b"] if net in one["buses"]]
        spine(c, dac_sides["a"][0]["left"] + 400 + k * SPINE, ys)

    # vbp and vbn down the left column, across to the logic on met4
    vbp_x, vbn_x = 20000, 21000
    for one in dac_lines:
        drop(c, vbp_x, one["bar"])
    vbp = [one["gates"]["vbp"] for one in dac_units] + [one["buses"]["vbp"] for one in dac_lines + bias]
    source_bar = source[0]["bar"]
    link_vbp = bias_p["buses"]["vbp"]
    spine(c, vbp_x, vbp, low=link_vbp, high=source_bar)
    for x in (vbp_x, dac_spine["vbp"]):
        via3(c, x, link_vbp)
    hwire(c, M4, vbp_x, dac_spine["vbp"], link_vbp)
    via3(c, vbp_x, source_bar)
    hwire(c, M4, vbp_x, source[0]["heads"][0], source_bar)
    stack(c, source[0]["heads"][0], source_bar)
    vbn = [one["buses"]["vbn"] for one in dac_lines] + [bias[-1]["buses"]["vbn"]]
    bias_bars = [bias[0]["bar"], bias[1]["bar"], bias[2]["banks"][0]["bar"]]
    for y in bias_bars:
        drop(c, vbn_x, y)
    link_vbn = bias_n["gates"]["vbn"]
    spine(c, vbn_x, vbn, low=min(vbn + bias_bars + [link_vbn]), high=max(vbn + bias_bars))
    vbn_logic = boxes["bias_n"][0] + RING + 700
    for x in (vbn_x, vbn_logic):
        via3(c, x, link_vbn)
    hwire(c, M4, vbn_x, vbn_logic, link_vbn)

    # start-up pull-up to the logic
    kick_x, pd_x = 30000, 31000
    for y in (kickup["buses"]["kick"], kickup["gates"]["pd"]):
        c.rect(M2, kickup["right"], y - 140, pd_x + 200, y + 140)
    link_kick = bias_n["buses"]["kick"]
    spine(c, kick_x, [kickup["buses"]["kick"]], low=link_kick)
    kick_logic = boxes["bias_n"][0] + RING + 700 + SPINE
    for x in (kick_x, kick_logic):
        via3(c, x, link_kick)
    hwire(c, M4, kick_x, kick_logic, link_kick)
    link_pd = bias_n["gates"]["pd"]
    spine(c, pd_x, [kickup["gates"]["pd"]], low=link_pd)
    for x in (pd_x, dac_spine["pd"]):
        via3(c, x, link_pd)
    hwire(c, M4, pd_x, dac_spine["pd"], link_pd)

    # degeneration of the multiplier
    for ends in bias_pins:
        (x, y), (x2, y2) = ends
        drop(c, x, y)
        spine(c, x, [one["buses"]["degen"] for one in bias], low=y)
        c.rect(M1, x2 - 300, boxes["bias"][1] + RING - 100, x2 + 300, y2)

    # loads' degeneration on met1 under the miller capacitor
    for ends, net in zip(load_pins, ("degend", "degeno")):
        (x, y), (x2, y2) = ends
        yb = loads["buses"][net]
        c.rect(M1, x - 160, y, x + 160, yb + 160)
        c.via1(x, yb)
        c.rect(M1, x2 - 300, boxes["loads"][1] + RING - 100, x2 + 300, y2)

    # miller capacitor over the loads and the drive
    size = 44500
    mx, my = boxes["loads"][0] + 2200, boxes["loads"][3] - 300 - size
    draw.draw_mim(c, size, size, mx, my, "stripes")
    out_x = max(boxes["source"][2], boxes["loads"][2], boxes["drive"][2], mx + size + 140) + 600
    c.rect(M3, mx + size, my + 1000, out_x, my + 3000)

    # out on the right edge
    out = [source[0]["buses"]["out"], reset["buses"]["out"]] + [one["buses"]["out"] for one in drive]
    for one in source + drive:
        c.rect(M2, one["right"], one["buses"]["out"] - 140, out_x, one["buses"]["out"] + 140)
    c.rect(M2, reset["right"], reset["buses"]["out"] - 140, out_x, reset["buses"]["out"] + 140)
    spine(c, out_x, out, low=my + 1000)
    c.label(M3, "out", out_x, my + 2000)

    # vref, shield and col beside the pair, cf beside them
    vref_x = boxes["pair"][2] + 500
    shield_x, col_x = vref_x + SPINE, vref_x + 2 * SPINE
    for one in pair:
        c.rect(M2, one["right"], one["gates"]["vref"] - 140, vref_x, one["gates"]["vref"] + 140)
        c.rect(M2, one["right"], one["gates"]["col"] - 140, col_x, one["gates"]["col"] + 140)
    for net, x in (("vref", vref_x), ("col", col_x)):
        c.rect(M2, reset["right"], reset["buses"][net] - 140, x, reset["buses"][net] + 140)
    spine(c, vref_x, [one["gates"]["vref"] for one in pair] + [reset["buses"]["vref"]], big=True)
    spine(c, col_x, [one["gates"]["col"] for one in pair] + [reset["buses"]["col"]], big=True)
    c.label(M3, "vref", vref_x, pair[0]["gates"]["vref"])
    c.label(M3, "col", col_x, pair[0]["gates"]["col"])
    shield_low = boxes["reset"][3] - RING // 2
    drop(c, shield_x, shield_low)
    c.rect(M1, boxes["reset"][2] - RING // 2, shield_low - 145, shield_x + 160, shield_low + 145)
    c.rect(M3, shield_x - 200, shield_low, shield_x + 200, pair[0]["gates"]["vref"] + 200)
    cf = 3000
    fx, fy = col_x + 1700, pair[0]["gates"]["col"] - cf // 2
    pad = draw.draw_mim(c, cf, cf, fx, fy)
    via3(c, col_x, pair[0]["gates"]["col"])
    c.rect(M4, col_x - 200, (pad[1] + pad[3]) // 2 - 200, pad[2], (pad[1] + pad[3]) // 2 + 200)
    c.rect(M3, fx + cf, fy - 140, out_x, fy + 600)
    c.rect(M3, out_x - 200, fy - 140, out_x + 200, source[0]["buses"]["out"])

    # nulling resistor right of the reset switch, its zero end straight down to the miller plate's stripes
    null_y = boxes["loads"][3] + 900 + inner + 905
    null_x = fx
    null_pins, null_box = draw.draw_resistor(c, 1410, 6500, null_x, null_y)
    boxes["null"] = ring(c, "n", null_box[0] - MARGIN, null_box[1] - MARGIN, null_box[2] + MARGIN,
                         null_box[3] + MARGIN)
    (x, y), (x2, y2) = null_pins
    via1(c, x, y)
    trima_y = pair[1]["buses"]["trima"]
    c.rect(M2, x - 140, y, x + 140, trima_y)
    c.rect(M2, pair[1]["right"], trima_y - 140, x + 140, trima_y + 140)
    stack(c, x2, y2)
    stripe = mx + 400 + 4000 * ((x2 - mx - 400) // 4000)
    c.rect(M4, min(stripe, x2 - 200), my + 1000, max(stripe + 800, x2 + 200), y2 + 200)

    # reset shield to its ring
    tie(c, [reset], "vss", boxes["reset"])

    # bodies
    tie(c, dac_units + dac_lines + [kickup], V, boxes["dac"], "left")
    tie(c, source, V, boxes["source"], "left")
    tie(c, [dac_p], V, boxes["dac_p"], "left")
    tie(c, [bias_p], V, boxes["bias_p"], "left")
    tie(c, [dac_n], G, boxes["dac_n"], "left")
    tie(c, [bias_n], G, boxes["bias_n"], "left")
    tie(c, drive, G, boxes["drive"], "left")
    tie(c, [bias[-1]], G, boxes["bias"], "left")
    for one in pair:
        tie(c, [{"buses": {V: one["gates"][V]}, "left": one["left"], "right": one["right"]}], V, boxes["pair"], "left")

    # supplies: the vdda rings joined across the top and down the channel, the vss rings down the columns
    top_y = boxes["dac"][3] - RING // 2
    c.rect(M1, boxes["dac"][2] - RING // 2, top_y - 145, boxes["source"][0] + RING // 2, top_y + 145)
    c.label(M1, V, (boxes["dac"][2] + boxes["source"][0]) // 2, top_y)
    x = boxes["dac_p"][0] + RING // 2
    for y in (boxes["dac_p"][3] - RING // 2, boxes["bias_p"][3] - RING // 2):
        drop(c, x, y)
    c.rect(M3, x - 200, boxes["bias_p"][3] - RING // 2, x + 200, boxes["dac_p"][3] - RING // 2)
    x = boxes["dac"][2] - RING // 2
    c.rect(M1, x, boxes["dac_p"][3] - RING // 2 - 145, boxes["dac_p"][0] + RING // 2, boxes["dac_p"][3] - RING // 2 + 145)
    x = boxes["reset"][0] + RING // 2
    for name in ("reset", "loads", "drive"):
        drop(c, x, (boxes[name][1] + boxes[name][3]) // 2)
    c.rect(M3, x - 200, (boxes["drive"][1] + boxes["drive"][3]) // 2, x + 200,
           (boxes["reset"][1] + boxes["reset"][3]) // 2)
    vss_y = boxes["bias_n"][1] + RING // 2
    c.rect(M1, boxes["bias"][2] - RING // 2, vss_y - 145, boxes["drive"][0] + RING // 2, vss_y + 145)
    c.label(M1, G, (boxes["bias"][2] + boxes["bias_n"][0]) // 2, vss_y)
    y = (max(boxes["dac_n"][1], boxes["bias"][1]) + min(boxes["dac_n"][3], boxes["bias"][3])) // 2
    c.rect(M1, boxes["bias"][2] - RING // 2, y - 145, boxes["dac_n"][0] + RING // 2, y + 145)
    c.rect(M1, boxes["null"][0], boxes["null"][1] + RING // 2, boxes["null"][0] + RING, boxes["loads"][3] - RING // 2)

    for net, ys in taps.items():
        if ys:
            c.rect(M3, channel[net] - 200, min(ys) - 200, channel[net] + 200, max(ys) + 200)

    # fill blocking over the pair, cf, reset switch and the col and vref wiring
    block(c, (boxes["pair"][0], boxes["reset"][1], fx + cf + 1000, boxes["pair"][3]))

    for name in ("dac", "dac_p", "bias_p"):
        box = boxes[name]
        c.rect(NWELL, box[0] - 180, box[1] - 180, box[2] + 180, box[3] + 180)
    c.rect(NWELL, boxes["source"][0] - 180, boxes["source"][1] - 180, boxes["source"][2] + 180, boxes["source"][3] + 180)
    c.rect(NWELL, boxes["pair"][0] - 180, boxes["pair"][1] - 180, boxes["pair"][2] + 180, boxes["source"][1])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/hawcol_core.gds")
