import sys
from pathlib import Path

import klayout.db as db

import draw
from draw import NWELL, TAP, LICON, LI, MCON, M1, M2, M3, M4, NSDM, PSDM

ROOT = Path(__file__).resolve().parent.parent

# all lengths in nm, the axis of symmetry at x = 0
CAP = 11000
DELAY_CAP = 8000
EDGE = 16640
LIFT = 600

# rows of the pair, the latch and the logic
PAIR_TOP = -19000
CROSS_Y = -21300
LOWER_PAIR = -24600
CLKB_Y = -17370
VDDA_Y = -27300
P_EDGE = VDDA_Y - 2600
N_EDGE = P_EDGE - 2600
TRACKS = [P_EDGE - 700, P_EDGE - 1250, P_EDGE - 1950]
SWAP_Y, SWAPB_Y = -12795, -12250
VSS_Y = N_EDGE - 2700
UNDER = {"resetgate": VSS_Y - 800, "setlow": VSS_Y - 1400, "resetlow": VSS_Y - 2000}
RESET_REACH = 9100
# met2 added to drainnegative's stub: the drains' extracted totals differed by 0.06 fF, about 1 mV of offset
TRIM = 300


class Placed:
    """A segment as drawn: x of each strip and gate, y span of its diffusion and of its gate pads."""

    def __init__(self, segment, x0, edge, flip):
        self.nets = segment.strips
        self.strip = [x0 + segment.strip_x(index) for index in range(len(segment.strips))]
        self.gate = [x0 + segment.gate_x(index) for index in range(len(segment.gates))]
        sign = -1 if flip else 1
        self.diffusion = sorted((edge, edge - sign * segment.width))
        self.pad = sorted((edge + sign * 260, edge + sign * 550))


class Comparator:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = draw.Canvas(self.layout, "hawcol_comp")
        self.count = 0

    def rect(self, layer, x1, y1, x2, y2):
        self.top.rect(layer, x1, y1, x2, y2)

    def hwire(self, layer, x1, x2, y, width):
        self.rect(layer, min(x1, x2) - width // 2, y - width // 2, max(x1, x2) + width // 2, y + width // 2)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width // 2, min(y1, y2) - width // 2, x + width // 2, max(y1, y2) + width // 2)

    def via1(self, x, y):
        self.top.square(M1, x, y, 320)
        self.top.via1(x, y)
        self.top.square(M2, x, y, 370)

    def via2(self, x, y):
        self.top.square(M2, x, y, 370)
        self.top.via2(x, y)
        self.top.square(M3, x, y, 330)

    def via3(self, x, y):
        self.top.square(M3, x, y, 380)
        self.top.via3(x, y)
        self.top.square(M4, x, y, 330)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)

    def segment(self, kind, width, length, strips, gates, x0, edge, flip=False, lvt=False):
        """Draws one diffusion with its fingers; with flip its gate heads face down and its diffusion lies above edge."""
        segment = draw.Segment(kind, width, length, strips, gates, lvt)
        if flip:
            self.count += 1
            child = draw.Canvas(self.layout, f"flipped{self.count}")
            pins = draw.draw_segment(child, segment, x0, 0)
            self.top.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(0, edge))))
            pins = [(net, x, edge - high, edge - low, role) for net, x, low, high, role in pins]
        else:
            pins = draw.draw_segment(self.top, segment, x0, edge)
        for net, x, low, high, role in pins:
            if role == "sd":
                self.rect(M1, x - 130, low - 60, x + 130, high + 60)
        return Placed(segment, x0, edge, flip)

    def tap(self, kind, x1, y1, x2, y2):
        """A tap bar under a met1 bar of the same size; kind n taps the well, p the substrate."""
        self.rect(TAP, x1, y1, x2, y2)
        self.rect(NSDM if kind == "n" else PSDM, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        if x2 - x1 > y2 - y1:
            self.top.row_of(LICON, 170, 170, x1 + 120, x2 - 120, (y1 + y2) // 2)
            self.top.row_of(MCON, 170, 190, x1 + 120, x2 - 120, (y1 + y2) // 2)
        else:
            self.top.column_of(LICON, 170, 170, (x1 + x2) // 2, y1 + 120, y2 - 120)
            self.top.column_of(MCON, 170, 190, (x1 + x2) // 2, y1 + 120, y2 - 120)
        self.rect(LI, x1, y1, x2, y2)
        self.rect(M1, x1, y1, x2, y2)

    def gate_column(self, x, upper, lower):
        """met1 from a gate pad of the p row down to the facing pad of the n row."""
        self.rect(M1, x - 115, lower.pad[0], x + 115, upper.pad[1])

    def write(self, output):
        self.top.cell.flatten(True)
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(output))


def sources(chip):
    """Reference capacitor on inn and the matched series resistor and capacitor on inp, mirrored about the axis."""
    gap = 5500
    left = draw.draw_mim(chip.top, CAP, CAP, -gap - CAP, LIFT - CAP)
    right = draw.draw_mim(chip.top, CAP, CAP, gap, LIFT - CAP)
    ends, _ = draw.draw_resistor(chip.top, 1410, 3240, -3700, -9500)

    # top plates out to the axis side, then down on met3
    middle = LIFT - CAP // 2
    chip.hwire(M4, left[0], -3800, middle, 800)
    chip.hwire(M4, right[2], 3800, middle, 800)
    chip.via3(-3800, middle)
    chip.via3(3800, middle)
    chip.vwire(M3, -3800, middle, -14900, 330)
    chip.vwire(M3, 3800, LIFT + 140, -13500, 330)
    chip.top.label(M3, "inn", 3800, LIFT)

    # series resistor: inpmatched end on the left plate's drop, inp up to the top edge
    (inpmatched_x, y), (inp_x, _) = ends
    chip.via2(-3800, y)
    chip.hwire(M2, -3800, inpmatched_x, y, 370)
    chip.via1(inpmatched_x, y)
    chip.via1(inp_x, y)
    chip.vwire(M2, inp_x, y, LIFT + 140, 370)
    chip.top.label(M2, "inp", inp_x, LIFT)


def exchange(chip):
    """The four switches on one diffusion: inpmatched at both ends, inn in the middle, the paths mirrored."""
    top = -13200
    switches = chip.segment("n", 2000, 150, ["inpmatched", "positive", "inn", "negative", "inpmatched"],
                            ["swapb", "swap", "swapb", "swap"], -1200, top)
    strips, gates = switches.strip, switches.gate

    # swapb on met1 above the pads, swap on met2 through pads widened for the via
    bar = SWAPB_Y
    for x in (gates[0], gates[2]):
        chip.rect(M1, x - 115, switches.pad[1] - 10, x + 115, bar + 130)
    chip.hwire(M1, gates[0], gates[2] + 70, bar, 260)
    middle = sum(switches.pad) // 2
    for x in (gates[1], gates[3]):
        chip.via1(x, middle)
    chip.hwire(M2, gates[1], 13380, middle, 370)
    chip.via1(gates[2] + 70, bar)
    chip.hwire(M2, gates[2] + 70, 14040, bar, 370)

    # inn from the right drop into the middle strip, inpmatched from the left drop into both ends
    chip.via1(strips[2], -13500)
    chip.hwire(M2, strips[2], 3800, -13500, 370)
    chip.via2(3800, -13500)
    for x in (strips[0], strips[4]):
        chip.via1(x, -14900)
    chip.hwire(M2, -3800, strips[4], -14900, 370)
    chip.via2(-3800, -14900)

    # taps either side, tied on met3 to the plates' vss
    for side in (-1, 1):
        chip.tap("p", side * 2000 - 205, -15200, side * 2000 + 205, -13200)
        chip.hwire(M1, side * 2000, side * 6000, -14200, 260)
        chip.via1(side * 6000, -14200)
        chip.via2(side * 6000, -14200)
        chip.vwire(M3, side * 6000, -14200, LIFT - CAP, 330)
    return switches


def isolation(chip, switches):
    """The two 10 kOhm gate resistors, mirror images; the switch ends inside, the gate ends outside."""
    y = -16500
    left, _ = draw.draw_resistor(chip.top, 350, 10000, -15060, y)
    right, _ = draw.draw_resistor(chip.top, 350, 10000, 900, y)
    for x, end in ((switches.strip[1], left[1][0]), (switches.strip[3], right[0][0])):
        chip.vwire(M1, x, switches.diffusion[0], y, 260)
        chip.hwire(M1, x, end, y, 250)
    return left[0][0], right[1][0], y


def swap_heights(chip, layer, left_y, right_y):
    """Two mirrored routes exchange heights at the axis. The positive one comes from x = -800 at left_y and goes
    on at x = 800 at right_y, the negative one from x = 300 at left_y to x = -300 at right_y; the negative stays on
    layer through the middle height, the positive goes over it one layer up."""
    middle = (left_y + right_y) // 2
    width, above, cut = (260, M2, chip.via1) if layer == M1 else (370, M3, chip.via2)
    top_width = 370 if above == M2 else 330
    chip.vwire(layer, 300, left_y, middle, width)
    chip.hwire(layer, 300, -300, middle, width)
    chip.vwire(layer, -300, middle, right_y, width)
    cut(-800, left_y)
    cut(800, right_y)
    chip.vwire(above, -800, left_y, middle, top_width)
    chip.hwire(above, -800, 800, middle, top_width)
    chip.vwire(above, 800, middle, right_y, top_width)


def pair(chip, positive_end, negative_end, resistor_y):
    """Input pair as a cross-quad of two-finger units, mirrored about the axis with its nets exchanged: gatepositive
    upper left and lower right, gatenegative upper right and lower left, two shorted dummies at each row end."""
    upper_strips = ["tail"] * 3 + ["drainpositive", "tail", "drainnegative"] + ["tail"] * 3
    lower_strips = ["tail"] * 3 + ["drainnegative", "tail", "drainpositive"] + ["tail"] * 3
    upper_gates = ["tail"] * 2 + ["gatepositive"] * 2 + ["gatenegative"] * 2 + ["tail"] * 2
    lower_gates = ["tail"] * 2 + ["gatenegative"] * 2 + ["gatepositive"] * 2 + ["tail"] * 2
    upper = chip.segment("p", 1500, 1500, upper_strips, upper_gates, -7620, PAIR_TOP, lvt=True)
    lower = chip.segment("p", 1500, 1500, lower_strips, lower_gates, -7620, LOWER_PAIR, flip=True, lvt=True)
    s, g = upper.strip, upper.gate

    # dummies: gates and strips joined on met1 at the pad level, the rows joined through the outer strips
    for row, inner in ((upper, upper.diffusion[1] - 300), (lower, lower.diffusion[0] + 300)):
        low, high = row.pad
        for first, last in ((0, 2), (6, 8)):
            chip.rect(M1, s[first] - 130, low, s[last] + 130, high)
            for index in range(first, last + 1):
                chip.rect(M1, s[index] - 130, min(inner, low), s[index] + 130, max(inner, high))
    for index in (0, 8):
        chip.vwire(M1, s[index], upper.diffusion[0], lower.diffusion[1], 260)

    # tail on met2 across the middle strips of each row
    for y in (PAIR_TOP - 400, LOWER_PAIR + 400):
        for index in (2, 4, 6):
            chip.via1(s[index], y)
        chip.hwire(M2, s[2], s[6], y, 370)

    # gate bars
    for row in (upper, lower):
        chip.rect(M1, g[2] - 115, row.pad[0], g[3] + 115, row.pad[1])
        chip.rect(M1, g[4] - 115, row.pad[0], g[5] + 115, row.pad[1])

    # resistor ends down the sides to the upper bars, then round under the lower row to the lower bars; the two
    # routes swap heights at the axis over a short bridge, so that each half of one is the mirror of the other's
    level = upper.pad[1] + 480
    near = lower.pad[0] - 450
    for side, end in ((-1, positive_end), (1, negative_end)):
        chip.vwire(M1, end, resistor_y, level, 260)
        chip.hwire(M1, end, side * 1860, level, 260)
        chip.vwire(M1, side * 1860, level, upper.pad[1] - 100, 260)
        chip.vwire(M1, side * 10800, level, near - 1040, 260)
        turn = 800 if side < 0 else 300
        chip.hwire(M1, side * 10800, side * turn, near - 1040, 260)
        chip.hwire(M1, -side * turn, -side * 1860, near, 260)
        chip.vwire(M1, -side * 1860, near, lower.pad[0] + 100, 260)
    swap_heights(chip, M1, near - 1040, near)

    # drains: both on met2 between the rows, swapping heights at the axis the same way, then a drop each side
    for side, strip, other in ((-1, s[3], s[5]), (1, s[5], s[3])):
        chip.vwire(M1, strip, upper.diffusion[0], CROSS_Y, 260)
        chip.via1(strip, CROSS_Y)
        chip.vwire(M1, other, lower.diffusion[1], CROSS_Y - 1040, 260)
        chip.via1(other, CROSS_Y - 1040)
        turn = 800 if side < 0 else 300
        chip.hwire(M2, side * 3700, side * turn, CROSS_Y, 370)
        chip.hwire(M2, -side * turn, other, CROSS_Y - 1040, 370)
        chip.via2(side * 3700, CROSS_Y)
        chip.vwire(M3, side * 3700, CROSS_Y, N_EDGE - 500, 330)
    swap_heights(chip, M2, CROSS_Y, CROSS_Y - 1040)

    # tail switch in two halves beside the rows, clkb along a line above both
    for side, x0, nets in ((-1, -10220, ["vdda", "tail"]), (1, 8500, ["tail", "vdda"])):
        half = chip.segment("p", 500, 1000, nets, ["clkb"], x0, PAIR_TOP)
        tail, supply = (half.strip[1], half.strip[0]) if side < 0 else (half.strip[0], half.strip[1])
        chip.rect(M1, tail - 130, half.diffusion[1] - 300, tail + 130, upper.pad[1])
        chip.rect(M1, min(tail, side * 7570), upper.pad[0], max(tail, side * 7570), upper.pad[1])
        chip.via1(supply, sum(half.diffusion) // 2)
        chip.vwire(M2, supply, sum(half.diffusion) // 2, VDDA_Y, 370)
        chip.via1(supply, VDDA_Y)
        gate = half.gate[0]
        chip.via1(gate, sum(upper.pad) // 2)
        chip.vwire(M2, gate, sum(upper.pad) // 2, CLKB_Y, 370)
    chip.hwire(M2, -9360, 9360, CLKB_Y, 370)


def latch(chip):
    """Latch halves mirrored about the axis: pfets in the upper row with their pads facing the nfets below."""
    up, down = P_EDGE, N_EDGE
    left = chip.segment("p", 2000, 300, ["drainpositive", "outpositive"], ["outnegative"], -2560, up, flip=True)
    inverter = chip.segment("p", 1000, 300, ["setlow", "vdda", "resetlow"], ["outnegative", "outpositive"],
                            -840, up, flip=True)
    right = chip.segment("p", 2000, 300, ["outnegative", "drainnegative"], ["outpositive"], 1540, up, flip=True)
    nleft = chip.segment("n", 1000, 300, ["drainpositive", "vss", "outpositive", "vss"],
                         ["resetgate", "resetgate", "outnegative"], -3880, down)
    ninverter = chip.segment("n", 500, 300, ["setlow", "vss", "resetlow"], ["outnegative", "outpositive"], -840, down)
    nright = chip.segment("n", 1000, 300, ["vss", "outnegative", "vss", "drainnegative"],
                          ["outpositive", "resetgate", "resetgate"], 1540, down)

    # gate combs
    for x in (-2050, -330, 330, 2050):
        chip.gate_column(x, left, nleft)
    for pads in (left.pad, nleft.pad):
        chip.rect(M1, -2165, pads[0], -215, pads[1])
        chip.rect(M1, 215, pads[0], 2165, pads[1])

    # cross-coupling on two tracks, the drains reaching them on met3
    for side, track in ((-1, TRACKS[0]), (1, TRACKS[1])):
        chip.stack(side * 1720, up + 300)
        chip.vwire(M3, side * 1720, up + 300, track, 330)
        chip.stack(side * 2380, down - 300)
        chip.vwire(M3, side * 2380, down - 300, track, 330)
        chip.via2(side * 1720, track)
        chip.via2(side * 2380, track)
        chip.hwire(M3, side * 1720, side * 2380, track, 330)
        chip.hwire(M2, side * 2380, -side * 330, track, 370)
        chip.via1(-side * 330, track)

    # pair drains from the met3 drops
    for side in (-1, 1):
        chip.via1(side * 2380, up + 1700)
        chip.hwire(M2, side * 2380, side * 3700 + (TRIM if side > 0 else 0), up + 1700, 370)
        chip.via2(side * 3700, up + 1700)
        chip.stack(side * 3700, down - 500)

    # set and reset lines through the channel on met3, on to the nand latch under the rows
    for side, net in ((-1, "setlow"), (1, "resetlow")):
        chip.stack(side * 660, up + 500)
        chip.stack(side * 660, down - 250)
        chip.vwire(M3, side * 660, up + 500, UNDER[net], 330)
        chip.via2(side * 660, UNDER[net])

    # vdda shields either side of each drain drop, against the logic beside the latch
    for x in (-4350, -3050, 3050, 4350):
        chip.vwire(M3, x, CROSS_Y - 1600, down - 1000, 330)
        chip.stack(x, VDDA_Y)

    # reset gate: pads joined each side, the two sides joined under the rows
    for side in (-1, 1):
        chip.rect(M1, min(side * 2595, side * 3485), nleft.pad[0], max(side * 2595, side * 3485), nleft.pad[1])
        reach = RESET_REACH if side < 0 else 7500
        chip.rect(M1, min(side * 3485, side * reach), nleft.pad[0], max(side * 3485, side * reach), nleft.pad[1])
        chip.vwire(M1, side * 4300, nleft.pad[1], VSS_Y + 600, 260)
        chip.via1(side * 4300, VSS_Y + 600)
        chip.vwire(M2, side * 4300, VSS_Y + 600, UNDER["resetgate"], 370)
    chip.hwire(M2, -4300, 4300, UNDER["resetgate"], 370)

    # resetgate stubs right of the latch where the release inverter's wiring lies left of it, since each 0.01 fF
    # more from resetgate on one drain moved the threshold by about 0.25 mV
    chip.rect(M1, 7240, down - 1000, 7500, nleft.pad[1])
    chip.rect(M1, 7340, up, 7600, up + 2000)
    chip.via1(7470, up + 300)
    chip.vwire(M2, 7470, up + 300, TRACKS[2], 370)
    chip.hwire(M2, 7470, 6870, TRACKS[2], 370)
    chip.vwire(M2, 6870, TRACKS[2], sum(nleft.pad) // 2, 370)
    chip.via1(6870, sum(nleft.pad) // 2)

    return [left, inverter, right], [nleft, ninverter, nright]


def timing(chip):
    """Clock inverter, release delay and release inverter, left of the latch; pfets above, nfets below."""
    up, down = P_EDGE, N_EDGE
    clock = chip.segment("p", 2000, 300, ["vdda", "clkb", "vdda"], ["clk", "clk"], -16040, up, flip=True)
    nclock = chip.segment("n", 2000, 300, ["clkb", "vss"], ["clk"], -15380, down)
    delay = chip.segment("p", 1000, 2000, ["vdda", "delayline"], ["clkb"], -13860, up, flip=True)
    ndelay = chip.segment("n", 1000, 300, ["vss", "delayline"], ["clkb"], -13010, down)
    release = chip.segment("p", 2000, 300, ["vdda", "resetgate"], ["delayline"], -9910, up, flip=True)
    nrelease = chip.segment("n", 1000, 500, ["vss", "resetgate"], ["delayline"], -10010, down)

    # one implant over the three, whose gaps are under the implant spacing
    chip.rect(PSDM, clock.strip[0] - 305, up - 125, release.strip[1] + 305, up + 2125)

    # clk
    chip.rect(M1, clock.gate[0] - 115, clock.pad[0], clock.gate[1] + 115, clock.pad[1])
    chip.gate_column(clock.gate[1], clock, nclock)
    chip.top.label(M1, "clk", clock.gate[1], TRACKS[1])

    # clkb: inverter output on met3, to the delay gate on a track and up to the tail switch
    x = clock.strip[1]
    chip.stack(x, up + 300)
    chip.stack(x, down - 300)
    chip.vwire(M3, x, down - 300, CLKB_Y, 330)
    chip.via2(x, CLKB_Y)
    chip.hwire(M2, x, -9360, CLKB_Y, 370)
    chip.via2(x, TRACKS[1])
    chip.gate_column(delay.gate[0], delay, ndelay)
    chip.hwire(M1, delay.gate[0], delay.gate[0] - 200, TRACKS[1], 320)
    chip.via1(delay.gate[0] - 200, TRACKS[1])
    chip.hwire(M2, x, delay.gate[0] - 200, TRACKS[1], 370)

    # delayline: both drains on met3 to a track, on to the release gate and down to the capacitor
    chip.stack(delay.strip[1], up + 500)
    chip.vwire(M3, delay.strip[1], up + 500, TRACKS[0], 330)
    chip.via2(delay.strip[1], TRACKS[0])
    chip.stack(ndelay.strip[1], down - 500)
    chip.vwire(M3, ndelay.strip[1], TRACKS[0], VSS_Y + 700, 330)
    chip.via2(ndelay.strip[1], TRACKS[0])
    chip.gate_column(release.gate[0], release, nrelease)
    chip.hwire(M1, release.gate[0], release.strip[0], TRACKS[0], 320)
    chip.via1(release.strip[0], TRACKS[0])
    chip.hwire(M2, ndelay.strip[1], release.strip[0], TRACKS[0], 370)

    # resetgate: the nfet drain straight up into the bar, the pfet drain on met2
    chip.rect(M1, nrelease.strip[1] - 130, down, nrelease.strip[1] + 130, nrelease.pad[1])
    chip.rect(M1, nrelease.strip[1] - 130, nrelease.pad[0], -3485, nrelease.pad[1])
    chip.via1(release.strip[1], up + 300)
    chip.vwire(M2, release.strip[1], up + 300, TRACKS[2], 370)
    chip.hwire(M2, release.strip[1], release.strip[1] + 600, TRACKS[2], 370)
    chip.vwire(M2, release.strip[1] + 600, TRACKS[2], sum(nrelease.pad) // 2, 370)
    chip.via1(release.strip[1] + 600, sum(nrelease.pad) // 2)

    # delay capacitor below the rows, its plate on the vss edge
    x0, y0 = -EDGE + 440, VSS_Y - 1000 - DELAY_CAP
    plate = draw.draw_mim(chip.top, DELAY_CAP, DELAY_CAP, x0, y0)
    chip.via3(ndelay.strip[1], VSS_Y + 700)
    chip.vwire(M4, ndelay.strip[1], VSS_Y + 700, (plate[1] + plate[3]) // 2, 330)
    chip.hwire(M4, ndelay.strip[1], (plate[0] + plate[2]) // 2, (plate[1] + plate[3]) // 2, 330)
    chip.rect(M3, -14300, y0, -13700, VSS_Y)
    chip.stack(-14000, VSS_Y)
    return [clock, delay, release], [nclock, ndelay, nrelease], y0


def logic(chip):
    """Nand latch and swap inverter right of the latch."""
    up, down = P_EDGE, N_EDGE
    set_p = chip.segment("p", 1000, 300, ["q", "vdda", "q"], ["setlow", "qb"], 8200, up, flip=True)
    reset_p = chip.segment("p", 1000, 300, ["qb", "vdda", "qb"], ["q", "resetlow"], 10600, up, flip=True)
    set_n = chip.segment("n", 1000, 300, ["q", "qstack", "vss"], ["setlow", "qb"], 8200, down)
    reset_n = chip.segment("n", 1000, 300, ["vss", "qbstack", "qb"], ["q", "resetlow"], 10600, down)
    swap_p = chip.segment("p", 1000, 300, ["vdda", "swapb"], ["swap"], 13200, up, flip=True)
    swap_n = chip.segment("n", 500, 300, ["vss", "swapb"], ["swap"], 13200, down)
    for upper, lower in ((set_p, set_n), (reset_p, reset_n), (swap_p, swap_n)):
        for x in upper.gate:
            chip.gate_column(x, upper, lower)

    # q and qb: the pfet drains joined on met2 above, met3 down to the nfet drain, tracks to the other gate
    for net, upper, lower, track, gate in (("q", set_p, set_n, TRACKS[0], reset_p.gate[0]),
                                           ("qb", reset_p, reset_n, TRACKS[1], set_p.gate[1])):
        x = upper.strip[0] if net == "q" else upper.strip[2]
        other = upper.strip[2] if net == "q" else upper.strip[0]
        chip.stack(x, up + 500)
        chip.via1(other, up + 500)
        chip.hwire(M2, x, other, up + 500, 370)
        chip.stack(x, down - 500)
        chip.vwire(M3, x, up + 500, down - 500, 330)
        chip.via2(x, track)
        chip.hwire(M2, x, gate, track, 370)
        chip.via1(gate, track)
    chip.top.label(M3, "q", set_p.strip[0], TRACKS[2])

    # set and reset lines up from under the rows beside their gates
    for net, lower, gate in (("setlow", set_n, set_p.gate[0]), ("resetlow", reset_n, reset_p.gate[1])):
        x = lower.strip[1]
        chip.hwire(M2, (-660 if net == "setlow" else 660), x, UNDER[net], 370)
        chip.via2(x, UNDER[net])
        chip.vwire(M3, x, UNDER[net], TRACKS[2], 330)
        chip.via2(x, TRACKS[2])
        chip.hwire(M2, x, gate, TRACKS[2], 370)
        chip.via1(gate, TRACKS[2])

    # swap and swapb up to the exchange switches
    gate, drain, supply = swap_p.gate[0], swap_p.strip[1], swap_p.strip[0]
    chip.top.label(M1, "swap", gate, TRACKS[1])
    chip.hwire(M1, gate, supply, TRACKS[0], 320)
    chip.via1(supply, TRACKS[0])
    chip.via2(supply, TRACKS[0])
    chip.vwire(M3, supply, TRACKS[0], SWAP_Y, 330)
    chip.via2(supply, SWAP_Y)
    chip.stack(drain, up + 500)
    chip.stack(drain, down - 250)
    chip.vwire(M3, drain, down - 250, SWAPB_Y, 330)
    chip.via2(drain, SWAPB_Y)
    return [set_p, reset_p, swap_p], [set_n, reset_n, swap_n]


def supplies(chip, upper, lower, bottom):
    """Well tap and vdda bar above the pfet rows, substrate tap and vss bar below the nfet rows, vss edges on met3."""
    chip.tap("n", -EDGE + 240, VDDA_Y - 205, EDGE - 240, VDDA_Y + 205)
    chip.top.label(M1, "vdda", -EDGE + 600, VDDA_Y)
    chip.rect(NWELL, -EDGE + 40, P_EDGE - 1000, EDGE - 40, PAIR_TOP + 400)
    for row in upper:
        for x, net in zip(row.strip, row.nets):
            if net == "vdda":
                chip.vwire(M1, x, row.diffusion[1], VDDA_Y, 260)
    chip.tap("p", -EDGE + 240, VSS_Y - 205, EDGE - 240, VSS_Y + 205)
    chip.top.label(M1, "vss", -EDGE + 600, VSS_Y)
    for row in lower:
        for x, net in zip(row.strip, row.nets):
            if net == "vss":
                chip.vwire(M1, x, row.diffusion[0], VSS_Y, 260)
    for side in (-1, 1):
        x = side * (EDGE - 200)
        chip.vwire(M3, x, LIFT - CAP, VSS_Y, 400)
        chip.stack(x - side * 100, VSS_Y)
    chip.rect(M3, -EDGE, bottom, -EDGE + 600, VSS_Y)


def main(output):
    chip = Comparator()
    sources(chip)
    switches = exchange(chip)
    positive_end, negative_end, resistor_y = isolation(chip, switches)
    pair(chip, positive_end, negative_end, resistor_y)
    upper, lower = latch(chip)
    more_upper, more_lower, bottom = timing(chip)
    last_upper, last_lower = logic(chip)
    supplies(chip, upper + more_upper + last_upper, lower + more_lower + last_lower, bottom)
    chip.write(output)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/hawcol_comp.gds")
