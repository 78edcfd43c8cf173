import klayout.db as db

NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# all lengths in nm
STRIP = 360
TRACK = 280
TRACK_PITCH = 420
TRUNK = 340
TRUNK_PITCH = 640


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(db.Vector(x, y))))

    def square(self, layer, x, y, size):
        half = size // 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def row_of(self, layer, size, space, x1, x2, y):
        """Cuts of one size, centred on the span x1..x2 at height y."""
        count = max(1, (x2 - x1 - size) // (size + space) + 1)
        start = snap((x1 + x2) // 2 - (count * (size + space) - space) // 2)
        for index in range(count):
            left = start + index * (size + space)
            self.rect(layer, left, y - size // 2, left + size, y + size // 2)

    def column_of(self, layer, size, space, x, y1, y2):
        count = max(1, (y2 - y1 - size) // (size + space) + 1)
        start = snap((y1 + y2) // 2 - (count * (size + space) - space) // 2)
        for index in range(count):
            low = start + index * (size + space)
            self.rect(layer, x - size // 2, low, x + size // 2, low + size)

    def via1(self, x, y):
        self.square(VIA1, x, y, 150)

    def via2(self, x, y):
        self.square(VIA2, x, y, 200)

    def via3(self, x, y):
        self.square(VIA3, x, y, 200)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(db.Vector(x, y))))


def grid(value):
    return int(round(value / 5.0)) * 5


def snap(value):
    return value // 5 * 5


class Segment:
    """One diffusion with its fingers: strips[k] and strips[k+1] flank finger k, whose gate is gates[k]."""

    def __init__(self, kind, width, length, strips, gates, lvt=False):
        self.kind, self.width, self.length = kind, grid(width), grid(length)
        self.strips, self.gates, self.lvt = strips, gates, lvt

    @property
    def span(self):
        return len(self.gates) * (self.length + STRIP) + STRIP

    def strip_x(self, index):
        return index * (self.length + STRIP) + STRIP // 2

    def gate_x(self, index):
        return STRIP + index * (self.length + STRIP) + self.length // 2


def draw_segment(canvas, segment, x0, top):
    """Draws the segment with its diffusion's top edge at top. Returns met1 pins: [(net, x, y_low, y_high, 'sd'|'gate')]."""
    width, length = segment.width, segment.length
    bottom = top - width
    canvas.rect(DIFF, x0, bottom, x0 + segment.span, top)
    implant = PSDM if segment.kind == "p" else NSDM
    canvas.rect(implant, x0 - 125, bottom - 125, x0 + segment.span + 125, top + 125)
    if segment.lvt:
        canvas.rect(LVTN, x0 - 180, bottom - 180, x0 + segment.span + 180, top + 180)
    pins = []

    # source and drain strips
    licon_low, licon_high = bottom + 60, top - 60
    for index, net in enumerate(segment.strips):
        x = x0 + segment.strip_x(index)
        count = max(1, (licon_high - licon_low - 170) // 340 + 1)
        first = snap((licon_low + licon_high) // 2 - (count * 340 - 170) // 2)
        for k in range(count):
            canvas.rect(LICON, x - 85, first + k * 340, x + 85, first + k * 340 + 170)
        li_low, li_high = first - 80, first + count * 340 - 170 + 80
        canvas.rect(LI, x - 85, li_low, x + 85, li_high)
        canvas.column_of(MCON, 170, 190, x, li_low, li_high)
        pins.append((net, x, li_low, li_high, "sd"))

    # gates with their contact heads
    licon_bottom = top + 320
    for index, net in enumerate(segment.gates):
        x = x0 + segment.gate_x(index)
        left = x0 + STRIP + index * (length + STRIP)
        canvas.rect(POLY, left, bottom - 130, left + length, licon_bottom + 250)
        if length < 270:
            canvas.rect(POLY, x - 135, licon_bottom - 100, x + 135, licon_bottom + 250)
        canvas.rect(LICON, x - 85, licon_bottom, x + 85, licon_bottom + 170)
        canvas.rect(LI, x - 85, licon_bottom - 100, x + 85, licon_bottom + 270)
        canvas.rect(MCON, x - 85, licon_bottom, x + 85, licon_bottom + 170)
        canvas.rect(M1, x - 115, licon_bottom - 60, x + 115, licon_bottom + 230)
        pins.append((net, x, licon_bottom - 60, licon_bottom + 230, "gate"))
    first_gate = x0 + segment.gate_x(0)
    last_gate = x0 + segment.gate_x(len(segment.gates) - 1)
    canvas.rect(NPC, first_gate - 185, licon_bottom - 100, last_gate + 185, licon_bottom + 270)
    return pins


def draw_resistor(canvas, width, length, x0, y0):
    """High-resistance poly along x from x0, centred on y0, with the kit generator's heads. Returns its two met1 pins."""
    head = 2000
    poly_left, poly_right = x0, x0 + length + 2 * (head + 80)
    half = width // 2
    canvas.rect(POLY, poly_left, y0 - half, poly_right, y0 + half)
    canvas.rect(PSDM, poly_left - 110, y0 - half - 110, poly_right + 110, y0 + half + 110)
    implant = max(half + 200, 635)
    canvas.rect(RPM, poly_left - 200, y0 - implant, poly_right + 200, y0 + implant)
    canvas.rect(NPC, poly_left - 95, y0 - half - 95, poly_right + 95, y0 + half + 95)
    body_left = poly_left + 80 + head
    canvas.rect(POLYRES, body_left, y0 - half, body_left + length, y0 + half)
    slots = 1 + max(0, (width - 500) // 710)
    pins = []
    for start in (poly_left + 80, body_left + length):
        for k in range(slots):
            y = y0 + (2 * k - slots + 1) * 355
            canvas.rect(LICON, start, y - 95, start + head, y + 95)
        canvas.rect(LI, start - 80, y0 - half, start + head + 80, y0 + half)
        rows = max(1, (width - 330) // 360 + 1)
        for k in range(rows):
            canvas.row_of(MCON, 170, 190, start, start + head, y0 + (2 * k - rows + 1) * 180)
        cover = max(125, half - 50)
        canvas.rect(M1, start - 55, y0 - cover, start + head + 50, y0 + cover)
        pins.append((start + head // 2, y0))
    return pins, (poly_left - 200, y0 - implant, poly_right + 200, y0 + implant)


def draw_mim(canvas, width, length, x0, y0, contact="centre"):
    """cap_mim_m3_1 with its lower left corner at x0, y0 on a met3 bottom plate. Returns the box of the top
    plate's met4 contact, a pad at the centre or a bar across the middle that joins vertical stripes."""
    canvas.rect(CAPM, x0, y0, x0 + width, y0 + length)
    canvas.rect(M3, x0 - 140, y0 - 140, x0 + width + 140, y0 + length + 140)

    # extraction counts met4 over the plate again beside the kit's model, so the met4 covers little of it
    centre_x, centre_y = snap(x0 + width // 2), snap(y0 + length // 2)
    if contact == "stripes":
        for x in range(x0 + 400, x0 + width - 1200 + 1, 4000):
            canvas.column_of(VIA3, 200, 200, x + 400, y0 + 400, y0 + length - 400)
            canvas.rect(M4, x, y0 + 195, x + 800, y0 + length - 195)
        top = (x0 + 400, centre_y - 400, x + 800, centre_y + 400)
    else:
        for x in (centre_x - 300, centre_x + 100):
            for y in (centre_y - 300, centre_y + 100):
                canvas.rect(VIA3, x, y, x + 200, y + 200)
        top = (centre_x - 400, centre_y - 400, centre_x + 400, centre_y + 400)
    canvas.rect(M4, *top)
    return top
