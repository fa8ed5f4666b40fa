"""PARQ pass array: 416 lvt fingers in one isolated p-well, rails fed from both sides."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import SD, Sheet  # noqa: E402

NAME = "parq_pass"
KIND = "nfet_01v8_lvt"
WIDTH = 2.0
LENGTH = 0.25
PITCH = LENGTH + SD

# array
ROWS = 16
ACTIVE = 26                      # fingers between the dummies of one row
DUMMIES = 2                      # at each end of a row
ROW_GAP = 0.65                   # gate bars shared by two rows, dummy bars by the next two
ROW_PITCH = WIDTH + ROW_GAP
ROW_LENGTH = (ACTIVE + 2 * DUMMIES) * PITCH + SD
ACTIVE_X = DUMMIES * PITCH

# Copy and sense drains as (row, drain index); each drain strip serves the two
# fingers beside it. The placement is point-symmetric about the array centre,
# so both groups have their centroid there.
SIGNAL_DRAINS = {
    (2, 3): "copy_d", (2, 9): "sense_d",
    (5, 3): "sense_d", (5, 9): "copy_d",
    (10, 3): "copy_d", (10, 9): "sense_d",
    (13, 3): "sense_d", (13, 9): "copy_d",
}

# via1 pads on the source and drain strips, in the row's own y. They are 0.65
# tall rather than 0.64 so that the via1 array's float division always finds
# its two cuts.
LOW_PAD = (0.0, 0.65)
TRACK = (0.84, 1.16)
HIGH_PAD = (1.35, 2.0)
PAD_CUTS = 2

# rails: vout teeth on the gaps between row pairs, vin teeth on the gate gaps
MET2_HALF = 1.025
MET3_HALF = 1.175
PIN_DEPTH = 1.0

# side columns, left of the row at x = 0 and mirrored on the right
TAP_X = (-0.56, -0.27)
LINE = 0.32
LINE_SPACE = 0.3                 # twice the minimum, against coupling between the lines
LINES = ("gate", "copy_d", "sense_d")       # from the array outwards
WELL_X = -2.1                    # inner edge of the n-well ring
WELL_BOTTOM = -1.2
RING = 1.6
DNWELL_INSIDE = 1.15             # of the ring over the deep n-well; the rules want 1.03
HALO = 4.5                       # n-well to deep n-well spacing, kept inside the cell
RISER = 0.5

# sheet resistance in ohm per square and via resistance in ohm per cut, from the
# 'resist' and 'contact' lines of sky130A.tech (typical corner)
SHEET = {"met2": 0.125, "met3": 0.047}
VIA1_CUT = 4.5
LICON_CUT = 185.0                # diffusion contact, which the device models leave out
MCON_CUT = 9.3


def row_y(row):
    return row * ROW_PITCH


def vout_centres():
    return [2 * pair * ROW_PITCH - ROW_GAP / 2 for pair in range(ROWS // 2 + 1)]


def vin_centres():
    return [2 * pair * ROW_PITCH + WIDTH + ROW_GAP / 2 for pair in range(ROWS // 2)]


def line_x(index):
    right = (TAP_X[0] + TAP_X[1]) / 2 - 0.16 - LINE_SPACE - index * (LINE + LINE_SPACE)
    return right - LINE, right


def mirror(x0, x1):
    return ROW_LENGTH - x1, ROW_LENGTH - x0


def drain_net(row, index):
    return SIGNAL_DRAINS.get((row, index), "vin")


def strip_net(row, strip):
    """Net of a row's source or drain strip, counted from the left dummy."""
    active = strip - DUMMIES
    if active < 0 or active > ACTIVE or active % 2 == 0:
        return "vout"
    return drain_net(row, active // 2)


def u_levels():
    """Bottom of the gate, copy_d and sense_d lines across the top of the array."""
    base = vout_centres()[-1] + MET2_HALF + 0.2
    return [base + index * (LINE + LINE_SPACE) for index in range(len(LINES))]


def outline():
    well_top = u_levels()[-1] + LINE + 0.3
    ring = (WELL_X - RING, WELL_BOTTOM - RING, ROW_LENGTH - WELL_X + RING, well_top + RING)
    inset = RING - DNWELL_INSIDE
    dnwell = (ring[0] + inset, ring[1] + inset, ring[2] - inset, ring[3] - inset)
    cell = (dnwell[0] - HALO, dnwell[1] - HALO, dnwell[2] + HALO, dnwell[3] + HALO)
    return ring, dnwell, cell


# primitives of this block

def p_tap_column(sheet, x0, y0, x1, y1, pads):
    """A p tap strip without met1, so gate bars can cross it, and met1 and via1
    pads 0.32 wide over it at the given heights."""
    sheet.rect("tap", x0, y0, x1, y1)
    sheet.rect("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.rect("li", x0, y0, x1, y1)
    sheet.contacts(x0, y0, x1, y1, "licon", margin=0.06)
    middle = (x0 + x1) / 2
    for pad_y0, pad_y1 in pads:
        sheet.li_met1(middle - 0.16, pad_y0, middle + 0.16, pad_y1)
        sheet.via1(middle - 0.16, pad_y0, middle + 0.16, pad_y1)


def n_tap_ring(sheet, x0, y0, x1, y1, width, tap=0.29):
    """An n-well ring with an n tap, li and met1 along its middle. Returns the
    top side's tap box."""
    for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        sheet.rect("nwell", *box)
    inset = (width - tap) / 2
    tx0, ty0, tx1, ty1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
    # The sides' contacts stop short of the top and bottom strips', whose
    # arrays are centred on their own and would otherwise come too close.
    sides = [((tx0, ty0, tx1, ty0 + tap), (tx0, ty0, tx1, ty0 + tap)),
             ((tx0, ty1 - tap, tx1, ty1), (tx0, ty1 - tap, tx1, ty1)),
             ((tx0, ty0, tx0 + tap, ty1), (tx0, ty0 + tap + 0.12, tx0 + tap, ty1 - tap - 0.12)),
             ((tx1 - tap, ty0, tx1, ty1), (tx1 - tap, ty0 + tap + 0.12, tx1, ty1 - tap - 0.12))]
    for box, cuts in sides:
        sheet.rect("tap", *box)
        sheet.rect("nsdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        sheet.rect("li", *box)
        sheet.rect("met1", *box)
        sheet.contacts(*cuts, "licon", margin=0.06)
        sheet.contacts(*cuts, "mcon", 0.17, 0.19, 0.06)
    return sides[1][0]


# the array

def draw_row(sheet, row):
    """One row: dummies, active fingers, dummies. Returns the gate bar."""
    y = row_y(row)
    gate = "top" if row % 2 == 0 else "bottom"
    dummy_gate = "bottom" if gate == "top" else "top"
    left, left_bar = sheet.mos(KIND, WIDTH, LENGTH, DUMMIES, 0, y, dummy_gate)
    active, gate_bar = sheet.mos(KIND, WIDTH, LENGTH, ACTIVE, ACTIVE_X, y, gate)
    right, right_bar = sheet.mos(KIND, WIDTH, LENGTH, DUMMIES, ACTIVE_X + ACTIVE * PITCH, y, dummy_gate)
    strips = left[:-1] + active + right[1:]

    # dummy gates to vout through the strip between them
    for bar, strip in ((left_bar, left[1]), (right_bar, right[1])):
        if dummy_gate == "bottom":
            sheet.rect("met1", strip[0], bar[1], strip[2], strip[1])
        else:
            sheet.rect("met1", strip[0], strip[3], strip[2], bar[3])

    # Widen every strip to the via1 pad's 0.32: each carries 4 mA of the
    # reverse current, 35 rather than 50 mA/um2 in met1.
    vout_pad, vin_pad = (LOW_PAD, HIGH_PAD) if row % 2 == 0 else (HIGH_PAD, LOW_PAD)
    for index, strip in enumerate(strips):
        net = strip_net(row, index)
        middle = (strip[0] + strip[2]) / 2
        sheet.rect("met1", middle - 0.16, strip[1], middle + 0.16, strip[3])
        if net == "vout":
            sheet.via1(middle - 0.16, y + vout_pad[0], middle + 0.16, y + vout_pad[1])
        elif net == "vin":
            sheet.via1(middle - 0.16, y + vin_pad[0], middle + 0.16, y + vin_pad[1])
        else:
            sheet.via1(middle - 0.16, y + TRACK[0], middle + 0.16, y + TRACK[1])
            line = line_x(LINES.index(net))
            if middle < ROW_LENGTH / 2:
                sheet.rect("met2", line[0], y + TRACK[0], middle + 0.16, y + TRACK[1])
            else:
                line = mirror(*line)
                sheet.rect("met2", middle - 0.16, y + TRACK[0], line[1], y + TRACK[1])
            sheet.via1(line[0], y + TRACK[0], line[1], y + TRACK[1])
    return gate_bar


def draw_rails(sheet, cell):
    """Interleaved vin and vout teeth on met2 and met3 across the whole cell,
    joined by met4 straps over the array."""
    teeth = [("vout", centre) for centre in vout_centres()] + [("vin", centre) for centre in vin_centres()]
    for net, centre in teeth:
        sheet.rect("met2", cell[0], centre - MET2_HALF, cell[2], centre + MET2_HALF)
        sheet.rect("met3", cell[0], centre - MET3_HALF, cell[2], centre + MET3_HALF)
        sheet.contacts(cell[0] + 0.1, centre - 0.1, cell[2] - 0.1, centre + 0.1, "via2", 0.2, 0.2)

    # straps; the via3 arrays keep off the via2 row in the tooth's middle
    bottom = vout_centres()[0] - MET2_HALF
    top = vout_centres()[-1] + MET2_HALF
    for fraction, net in ((1 / 8, "vout"), (3 / 8, "vin"), (5 / 8, "vin"), (7 / 8, "vout")):
        x0 = ROW_LENGTH * fraction - 0.75
        x1 = x0 + 1.5
        sheet.rect("met4", x0, bottom, x1, top)
        for tooth, centre in teeth:
            if tooth == net:
                sheet.via3(x0, centre + 0.2, x1, centre + 1.0)
                sheet.via3(x0, centre - 1.0, x1, centre - 0.2)
    return teeth


def draw(layout):
    sheet = Sheet(layout, NAME)
    ring, dnwell, cell = outline()
    levels = u_levels()
    centre = ROW_LENGTH / 2

    # fingers
    bars = [draw_row(sheet, row) for row in range(ROWS)]
    # One LVTN over all rows: the rows' own would stand 0.29 apart across each
    # gap, under the 0.38 spacing rule.
    sheet.rect("lvtn", SD - 0.18, -0.18, ROW_LENGTH - SD + 0.18, row_y(ROWS - 1) + WIDTH + 0.18)

    # p taps and the channel lines beside the rows
    tap_pads = [(y - 0.325, y + 0.325) for y in vout_centres()]
    column = (vout_centres()[0] - 0.45, vout_centres()[-1] + 0.45)
    for side in (TAP_X, mirror(*TAP_X)):
        p_tap_column(sheet, side[0], column[0], side[1], column[1], tap_pads)
    lowest = {net: min(row_y(row) + TRACK[0] for (row, _), name in SIGNAL_DRAINS.items() if name == net)
              for net in LINES[1:]}
    lowest["gate"] = bars[0][1]
    for index, net in enumerate(LINES):
        left = line_x(index)
        right = mirror(*left)
        for x0, x1 in (left, right):
            sheet.rect("met1", x0, lowest[net], x1, levels[index] + LINE)
        sheet.rect("met1", left[0], levels[index], right[1], levels[index] + LINE)
    gate_left, gate_right = line_x(0), mirror(*line_x(0))
    for bar in bars[::2]:
        sheet.rect("met1", gate_left[0], bar[1], bar[0], bar[3])
        sheet.rect("met1", bar[2], bar[1], gate_right[1], bar[3])

    # isolated p-well
    sheet.rect("dnwell", *dnwell)
    ring_top = n_tap_ring(sheet, *ring, RING)

    # rails
    teeth = draw_rails(sheet, cell)

    # top pins on risers
    ports = {name: [] for name in ("vin", "vout", "gate", "copy_d", "sense_d", "vbias")}
    risers = {"copy_d": -3.0, "gate": -1.0, "sense_d": 1.0, "vbias": 3.0}
    for name, offset in risers.items():
        x0 = centre + offset - RISER / 2
        x1 = x0 + RISER
        if name == "vbias":
            start = (ring_top[1] + ring_top[3]) / 2 - 0.25
            sheet.via1(x0, start, x1, start + 0.5)
        else:
            start = levels[LINES.index(name)]
            sheet.via1(x0, start, x1, start + LINE)
        sheet.rect("met2", x0, start, x1, cell[3])
        ports[name].append(db.DBox(x0, cell[3] - PIN_DEPTH, x1, cell[3]))

    # side pins at the teeth's ends
    for net, middle in teeth:
        for x0, x1 in ((cell[0], cell[0] + PIN_DEPTH), (cell[2] - PIN_DEPTH, cell[2])):
            ports[net].append(db.DBox(x0, middle - MET2_HALF, x1, middle + MET2_HALF))

    for name, pins in ports.items():
        for pin in pins:
            sheet.label("met2", name, pin.center().x, pin.center().y)
    sheet.cell.shapes(layout.layer(235, 4)).insert(db.DBox(*cell))
    return sheet, ports


# rail resistance

def tooth_currents():
    """Share of each net's current on each tooth, in the order of the centres."""
    vout = [sum(ACTIVE for row in (2 * pair - 1, 2 * pair) if 0 <= row < ROWS)
            for pair in range(ROWS // 2 + 1)]
    vin = []
    for pair in range(ROWS // 2):
        vin.append(sum(1 for row in (2 * pair, 2 * pair + 1)
                       for index in range(ACTIVE // 2) if drain_net(row, index) == "vin"))
    return [count / sum(vout) for count in vout], [count / sum(vin) for count in vin]


def rail_resistance():
    """Mean series resistance of the vin and vout rails in ohm.

    Each tooth is met2 and met3 in parallel, joined by a via2 row every 0.4 um.
    It takes its current evenly over the fingers' length a and is fed from both
    ends through leads of length e. The mean drop over the fingers of a tooth
    carrying I is then I * (R(a) / 12 + R(e) / 2). Teeth in parallel with
    shares f add up to sum(f^2) times that, and each strip's via1, mcon and
    licon cuts add sum(f_strip^2) times their resistance in parallel.
    """
    per_um = 1 / (2 * MET2_HALF / SHEET["met2"] + 2 * MET3_HALF / SHEET["met3"])
    first = ACTIVE_X + SD / 2
    last = ACTIVE_X + ACTIVE * PITCH + SD / 2
    _, _, cell = outline()
    fingers = (last - first) * per_um
    lead = (first - cell[0]) * per_um
    tooth = fingers / 12 + lead / 2
    licons = int((WIDTH - 0.12 + 0.17) // 0.34)
    mcons = int((WIDTH - 0.12 + 0.19) // 0.36)
    strip = VIA1_CUT / PAD_CUTS + LICON_CUT / licons + MCON_CUT / mcons
    vout_shares, vin_shares = tooth_currents()

    vin_strips = sum(1 for row in range(ROWS) for index in range(ACTIVE // 2)
                     if drain_net(row, index) == "vin")
    r_vin = sum(share ** 2 for share in vin_shares) * tooth + strip / vin_strips

    # a row's end sources carry one finger, the others two
    per_row = [1] + [2] * (ACTIVE // 2 - 1) + [1]
    total = ROWS * sum(per_row)
    spread = ROWS * sum((count / total) ** 2 for count in per_row)
    r_vout = sum(share ** 2 for share in vout_shares) * tooth + spread * strip
    return r_vin, r_vout


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    target = Path("build/gds") / f"{NAME}.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    r_vin, r_vout = rail_resistance()
    print(f"rail_vin_ohm = {r_vin:.4f}")
    print(f"rail_vout_ohm = {r_vout:.4f}")
