import re
import sys
from pathlib import Path

import klayout.db as db

import draw
from draw import DIFF, TAP, POLY, LICON, LI, MCON, M1, M2, NSDM, PSDM, LVTN, NPC

ROOT = Path(__file__).resolve().parent.parent

# all lengths in nm. x runs along a row, y along the column, with the shared col drain at y = 0
PITCH = 7000
WIDTH = 420
LENGTH = 500
COL_STRIP = 280
# the reset's low threshold implant ends 0.18 um past its gate and 0.415 um short of the select gate
DIODE_STRIP = 600
VPIX_STRIP = 290

# columns of the pair, left to right
VPIX_X = 240
VSS_X = 700
CHAIN_LEFT = 1300
CHAIN_X = CHAIN_LEFT + WIDTH // 2
GATE_CONTACT_X = CHAIN_LEFT + WIDTH + 190 + 85
LINE = 280
ROW_LINE = 140


def chain(up):
    """Edges of pixel 0's strips and gates from the col drain outwards, mirrored for pixel 1 with up = -1."""
    edges = [COL_STRIP // 2]
    for size in (LENGTH, DIODE_STRIP, LENGTH, VPIX_STRIP):
        edges.append(edges[-1] + size)
    return [-up * edge for edge in edges]


def contact(canvas, x, y):
    """Diffusion contact with li, mcon and a met1 pad."""
    canvas.square(LICON, x, y, 170)
    canvas.rect(LI, x - 165, y - 85, x + 165, y + 85)
    canvas.square(MCON, x, y, 170)
    canvas.rect(M1, x - 145, y - 115, x + 145, y + 115)


def gate_contact(canvas, y):
    """Poly contact right of the diffusion, at least 0.19 um from it, under the row line."""
    x = GATE_CONTACT_X
    canvas.square(LICON, x, y, 170)
    canvas.rect(NPC, x - 185, y - 185, x + 185, y + 185)
    canvas.rect(LI, x - 85, y - 165, x + 85, y + 165)
    canvas.square(MCON, x, y, 170)
    canvas.rect(M1, x - 145, y - 115, x + 145, y + 115)


def via_pad(canvas, x, y):
    """Via1 with a met1 pad that encloses it by 0.055 and 0.085 um."""
    canvas.rect(M1, x - 160, y - 130, x + 160, y + 130)
    canvas.via1(x, y)


def pixel(canvas, index):
    up = 1 if index == 0 else -1
    col_edge, sel_edge, diode_edge, prst_edge, end = chain(up)
    centre = lambda a, b: (a + b) // 2
    sel_y, diode_y, prst_y = centre(col_edge, sel_edge), centre(sel_edge, diode_edge), centre(diode_edge, prst_edge)

    # select and reset gates, one poly each from the endcap to the row line's contact
    for a, b, y in ((col_edge, sel_edge, sel_y), (diode_edge, prst_edge, prst_y)):
        canvas.rect(POLY, CHAIN_LEFT - 130, a, GATE_CONTACT_X + 165, b)
        gate_contact(canvas, y)

    # reset gate in low threshold implant
    canvas.rect(LVTN, CHAIN_LEFT - 180, diode_edge + up * 180, CHAIN_LEFT + WIDTH + 180, prst_edge - up * 180)

    # diode node shared by the select source and the reset drain, its pad the port and wide for met1 area
    contact(canvas, CHAIN_X, diode_y)
    canvas.rect(M1, CHAIN_X - 190, diode_y - 115, CHAIN_X + 190, diode_y + 115)
    canvas.label(M1, f"diode{index}", CHAIN_X, diode_y)

    # reset source on vpix, joined on met1 to the vpix line
    vpix_y = prst_edge - up * (55 + 85)
    contact(canvas, CHAIN_X, vpix_y)
    canvas.rect(M1, VPIX_X - 160, vpix_y - 130, CHAIN_X + 145, vpix_y + 130)
    canvas.via1(VPIX_X, vpix_y)

    # row lines across the pitch
    for name, y in ((f"sel{index}", sel_y), (f"prst{index}", prst_y)):
        canvas.rect(M1, 0, y - ROW_LINE // 2, PITCH, y + ROW_LINE // 2)
        canvas.label(M1, name, PITCH - 500, y)
    return end


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw.Canvas(layout, "hawcol_pixel_pair")

    # one diffusion from vpix to vpix, the shared col drain in the middle
    bottom, upper = pixel(top, 0), pixel(top, 1)
    top.rect(DIFF, CHAIN_LEFT, bottom, CHAIN_LEFT + WIDTH, upper)
    top.rect(NSDM, CHAIN_LEFT - 125, bottom - 125, CHAIN_LEFT + WIDTH + 125, upper + 125)

    # shared col drain
    contact(top, CHAIN_X, 0)
    via_pad(top, CHAIN_X, 0)

    # vss tap, one strip beside the chain under the row lines, contacted in the gaps between them
    diode_y = COL_STRIP // 2 + LENGTH + DIODE_STRIP // 2
    tap_top = diode_y + 230
    top.rect(TAP, VSS_X - 210, -tap_top, VSS_X + 210, tap_top)
    top.rect(PSDM, VSS_X - 335, -tap_top - 125, VSS_X + 335, tap_top + 125)
    top.rect(LI, VSS_X - 85, -tap_top + 50, VSS_X + 85, tap_top - 50)
    for y in (-diode_y, 0, diode_y):
        top.square(LICON, VSS_X, y, 170)
        top.square(MCON, VSS_X, y, 170)
        via_pad(top, VSS_X, y)

    # column lines along the pitch of the pair: vpix, vss and col over the devices
    for name, x in (("vpix", VPIX_X), ("vss", VSS_X), ("col", CHAIN_X)):
        top.rect(M2, x - LINE // 2, -PITCH, x + LINE // 2, PITCH)
        top.label(M2, name, x, PITCH - 500)

    check(ROOT / "cells/hawcol_pixel_pair.spice")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))


def check(netlist):
    """Stops when the schematic's sizes or junctions differ from the drawing."""
    um, um2 = lambda a: a / 1000, lambda a, b: a * b / 1e6
    half = lambda area, perimeter: (area / 2, perimeter / 2)
    col = half(um2(WIDTH, COL_STRIP), 2 * um(WIDTH + COL_STRIP))
    diode = half(um2(WIDTH, DIODE_STRIP), 2 * um(WIDTH + DIODE_STRIP))
    vpix = (um2(WIDTH, VPIX_STRIP), 2 * um(WIDTH + VPIX_STRIP))
    drawn = {"xsel": (col, diode), "xrst": (diode, vpix)}
    for line in netlist.read_text().splitlines():
        name = line.split()[0] if line.strip() else ""
        if name[:4] not in drawn:
            continue
        params = {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", line)}
        (ad, pd), (source_area, ps) = drawn[name[:4]]
        expected = {"w": um(WIDTH), "l": um(LENGTH), "ad": ad, "pd": pd, "as": source_area, "ps": ps}
        for key, value in expected.items():
            if abs(params[key] - value) > 1e-4:
                raise SystemExit(f"{netlist}: {name} has {key}={params[key]:g}, the drawing {value:g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/hawcol_pixel_pair.gds")
