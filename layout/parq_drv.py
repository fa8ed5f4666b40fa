"""Pass-gate driver of the PARQ core, cell parq_drv."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import Sheet  # noqa: E402

PFET = "pfet_g5v0d10v5"
NFET = "nfet_g5v0d10v5"
NATIVE = "nfet_05v0_nvt"
LVT = "nfet_01v8_lvt"

HOLE = (5.4, 2.8)      # inside of an isolated p-well
# The n-tap ring around a hole keeps 0.76 from the p-tap inside it (diff/tap.20),
# more than the 0.33 that its n-well enclosure alone would need.
RING = 0.8             # from a hole to the outside of its ring
DNWELL_OVER_HOLE = 1.03
NWELL_OVER_DNWELL = 0.4
LIM_X = 9.0            # lim's riser to its pin, clear of the other risers


def middle(box):
    return (box[0] + box[2]) / 2


def pad(sheet, strip, y0, y1):
    """A via1 on a source/drain strip, its met1 and met2 0.32 wide."""
    x = middle(strip)
    return sheet.via1(x - 0.16, y0, x + 0.16, y1)


def strap(sheet, strips, y0, y1):
    """Via1 on each strip and a met2 bar across them."""
    for strip in strips:
        pad(sheet, strip, y0, y1)
    return sheet.rect("met2", middle(strips[0]) - 0.16, y0, middle(strips[-1]) + 0.16, y1)


def comb(sheet, strips, y0, y1):
    """The strips run on in met1 to a bus beside the diffusion."""
    for x0, s0, x1, s1 in strips:
        sheet.rect("met1", x0, min(s0, y0), x1, max(s1, y1))
    return sheet.rect("met1", strips[0][0], y0, strips[-1][2], y1)


def gate_pad(sheet, bar, x, outward):
    """A via1 on a gate's met1 bar at x, standing out from the diffusion."""
    if outward > 0:
        return sheet.via1(x - 0.16, bar[1], x + 0.16, bar[1] + 0.32)
    return sheet.via1(x - 0.16, bar[3] - 0.32, x + 0.16, bar[3])


def drop(sheet, x, y):
    """A via2 centred on (x, y)."""
    return sheet.via2(x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def riser(sheet, x, *heights):
    """A met3 column with a via2 at each of the heights."""
    for y in heights:
        drop(sheet, x, y)
    return sheet.rect("met3", x - 0.2, min(heights) - 0.2, x + 0.2, max(heights) + 0.2)


def diode(sheet, strip, bar):
    """Ties a drain strip to the gate bar beside it, above the diffusion."""
    sheet.rect("met1", bar[2] - 0.3, strip[3] - 0.1, strip[2], bar[3])


def tap(sheet, x0, y0, x1, y1, kind):
    """A tap strip, cut back along its length so that its end contacts sit 0.12
    inside it (licon.7; the kit's strip leaves 0.06) and its contacts stay on grid."""
    horizontal = x1 - x0 > y1 - y0
    start, end = (x0, x1) if horizontal else (y0, y1)
    first, length = round(start * 1000), round((end - start) * 1000)
    while (length + 50) % 340 < 120 or (2 * first + length) % 10:
        length -= 5
    end = (first + length) / 1000
    box = (x0, y0, end, y1) if horizontal else (x0, y0, x1, end)
    sheet.tap(*box, kind)
    return box


def tap_ring(sheet, x0, y0, x1, y1, kind="n", width=0.29):
    """A tap ring whose outside is the box, with li and met1 over it. Contacts stop
    short of the corners so that those of two sides never crowd each other."""
    select = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for box in sides:
        sheet.rect("tap", *box)
        sheet.rect("li", *box)
        sheet.rect("met1", *box)
    sheet.rect(select, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
    sheet.rect(select, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
    sheet.rect(select, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
    sheet.rect(select, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    clear = width + 0.2
    for bx0, by0, bx1, by1 in sides[:2]:
        sheet.contacts(bx0 + clear, by0, bx1 - clear, by1, "licon", margin=0.06)
        sheet.contacts(bx0 + clear, by0, bx1 - clear, by1, "mcon", 0.17, 0.19, 0.06)
    for bx0, by0, bx1, by1 in sides[2:]:
        sheet.contacts(bx0, by0 + clear, bx1, by1 - clear, "licon", margin=0.06)
        sheet.contacts(bx0, by0 + clear, bx1, by1 - clear, "mcon", 0.17, 0.19, 0.06)


def isolated_well(sheet, x, y):
    """An lvt diode in a p-well of its own, the hole at (x, y) in an n-well that a
    deep n-well underlies. Returns the body/source tap and the diode's gate bar."""
    body = (x + 0.25, y + 0.25, x + HOLE[0] - 0.25, y + 0.59)
    tap(sheet, *body, "p")
    strips, bar = sheet.mos(LVT, 1, 4, 1, x + 0.4, y + 1.0)
    comb(sheet, strips[:1], body[1], body[3])
    diode(sheet, strips[1], bar)
    tap_ring(sheet, x - RING, y - RING, x + HOLE[0] + RING, y + HOLE[1] + RING)
    return body, bar


def draw(layout):
    sheet = Sheet(layout, "parq_drv")
    ports = {}

    # sink and gate clamps
    sink, sink_gate = sheet.mos(PFET, 10, 0.5, 20, 0.5, 1.2)
    tap(sheet, 0.5, 0.4, sink[-1][2] + 0.03, 0.74, "n")
    sheet.rect("nwell", 0, 0, 17.09, 12.0)
    clamp, clamp_gate = sheet.mos(PFET, 10, 1, 4, 19.59, 1.2)
    gate_tap = (25.44, 1.2, 25.73, 11.2)
    tap(sheet, *gate_tap, "n")
    clamp_in, clamp_in_gate = sheet.mos(PFET, 10, 1, 4, 26.13, 1.2)
    sheet.rect("nwell", 19.09, 0, 32.08, 12.0)

    comb(sheet, sink[0::2], 0.4, 0.74)
    comb(sheet, clamp[1::2], 0.4, 0.74)
    sheet.rect("met1", sink[-1][0], 0.4, clamp[1][2], 0.74)
    comb(sheet, clamp_in[1::2], 0.4, 0.74)
    strap(sheet, sink[1::2], 5.0, 5.5)
    strap(sheet, clamp[0::2] + [gate_tap] + clamp_in[0::2], 5.0, 5.5)

    sheet.via1(0.5, 0.1, clamp[-1][2], 0.6)
    ports["vout"] = [sheet.rect("met2", 0.5, 0, clamp[-1][2], 0.6)]
    sheet.via1(clamp_in[0][0], 0.1, clamp_in[-1][2], 0.6)
    ports["vin"] = [sheet.rect("met2", clamp_in[0][0], 0, clamp_in[-1][2], 0.6)]
    gate_x = middle(gate_tap)
    ports["gate"] = [sheet.rect("met2", gate_x - 0.3, 0, gate_x + 0.3, 0.6)]

    # substrate tap on vss
    substrate = (0.3, 12.2, 31.9, 12.54)
    tap(sheet, *substrate, "p")

    # soft-start clamp
    sheet.rect("nwell", 0, 14.1, 2.8, 17.2)
    tap(sheet, 0.6, 14.5, 1.3, 14.84, "n")
    soft, soft_gate = sheet.mos(PFET, 1, 1, 1, 0.6, 15.3)
    comb(sheet, soft[:1], 14.5, 14.84)
    comb(sheet, soft[1:], substrate[1], substrate[3])

    # native follower
    follower, follower_gate = sheet.mos(NATIVE, 10, 1, 10, 3.5, 13.3)
    comb(sheet, follower[0::2], 12.7, 13.1)
    strap(sheet, follower[1::2], 21.5, 22.0)

    # sinks and leaker
    fixed, fixed_gate = sheet.mos(NFET, 1, 4, 2, 17.6, 13.3)
    leak, leak_gate = sheet.mos(NATIVE, 1, 4, 1, 27.0, 13.3)
    comb(sheet, [fixed[0], fixed[2], leak[1]], substrate[1], substrate[3])
    diode(sheet, leak[1], leak_gate)
    bias, bias_gate = sheet.mos(NFET, 1, 4, 1, 17.2, 16.3)
    comb(sheet, bias[:1], substrate[1], substrate[3])
    hold_down, hold_down_gate = sheet.mos(NFET, 1, 0.5, 1, 23.6, 16.3)
    shift, shift_gate = sheet.mos(NFET, 1, 1, 1, 17.2, 19.3)
    # One nsdm and one hvntm over the whole row: those of the devices alone leave
    # gaps under their 0.38 and 0.7 spacings.
    sheet.rect("nsdm", 3.375, 13.175, 31.705, 20.425)
    sheet.rect("hvntm", 3.315, 13.115, 31.765, 20.485)

    # pull-up devices
    puller, puller_gate = sheet.mos(PFET, 10, 1, 8, 0.6, 25.75)
    comb(sheet, puller[1::2], 25.15, 25.55)
    pass_on, pass_on_gate = sheet.mos(PFET, 1, 1, 1, 11.9, 28.0)
    hold_up, hold_up_gate = sheet.mos(PFET, 4, 0.5, 1, 23.4, 27.5, gate="bottom")
    clamp_bias, clamp_bias_gate = sheet.mos(PFET, 1, 4, 2, 13.9, 33.0)
    top_tap = (0.6, 36.7, 32.3, 37.04)
    tap(sheet, *top_tap, "n")
    sheet.rect("met1", hold_up[1][0], hold_up[1][3], hold_up[1][2], top_tap[1])

    # clamp diodes
    # Xcd on vout below, Xcd_in on vin above, in one deep n-well; the n-well around
    # both holes is the vbias well of the pull-up devices.
    hole_x, hole_y, hole_gap = 26.03, 27.0, 2.0
    holes = [(hole_x, hole_y), (hole_x, hole_y + HOLE[1] + hole_gap)]
    out_body, out_bar = isolated_well(sheet, *holes[0])
    in_body, in_bar = isolated_well(sheet, *holes[1])
    left = hole_x - DNWELL_OVER_HOLE
    right = hole_x + HOLE[0] + DNWELL_OVER_HOLE
    bottom = hole_y - DNWELL_OVER_HOLE
    top = holes[1][1] + HOLE[1] + DNWELL_OVER_HOLE
    sheet.rect("dnwell", left, bottom, right, top)
    ring_left = hole_x - RING
    between = (holes[0][1] + HOLE[1], holes[1][1])
    sheet.rect("met1", ring_left, between[0], ring_left + 0.29, between[1])
    sheet.rect("nsdm", ring_left - 0.125, between[0], hole_x + HOLE[0] + RING + 0.125, between[1])
    sheet.rect("met1", hole_x + 2.0, holes[1][1] + HOLE[1] + RING - 0.29, hole_x + 2.3, top_tap[1])

    # wells and thick-oxide marker
    # The vbias well and one HVI over the whole block, both open over the holes.
    well_right = right + NWELL_OVER_DNWELL
    well_top = 37.4
    hole_right = hole_x + HOLE[0]
    for layer, floor in [("nwell", 25.0), ("hvi", 0)]:
        for box in [(0, floor, hole_x, well_top), (hole_right, floor, well_right, well_top),
                    (hole_x, floor, hole_right, hole_y), (hole_x, between[0], hole_right, between[1]),
                    (hole_x, holes[1][1] + HOLE[1], hole_right, well_top)]:
            sheet.rect(layer, *box)

    # vss
    sheet.rect("met2", 1.275, 5.0, 1.595, 12.54)
    sheet.via1(1.275, 12.2, 1.595, 12.52)
    sheet.via1(2.7, 12.2, 3.02, 12.52)
    sheet.rect("met2", 2.7, 12.2, 3.2, 13.0)
    riser(sheet, 3.0, 12.8, 37.1)

    # gate
    sheet.rect("met2", gate_x - 0.3, 0, gate_x + 0.3, 13.96)
    pad(sheet, follower[10], 13.64, 13.96)
    pad(sheet, fixed[1], 13.64, 13.96)
    pad(sheet, leak[0], 13.64, 13.96)
    sheet.rect("met2", middle(follower[10]) - 0.16, 13.64, middle(leak[0]) + 0.16, 13.96)
    pad(sheet, hold_down[0], 16.5, 16.82)
    sheet.rect("met2", middle(hold_down[0]) - 0.16, 13.64, middle(hold_down[0]) + 0.16, 16.82)

    # ea_out
    pad(sheet, soft[0], 15.4, 15.72)
    for x in (5.0, 10.0, 15.0):
        gate_pad(sheet, follower_gate, x, 1)
    sheet.rect("met2", middle(soft[0]) - 0.16, 15.4, middle(soft[0]) + 0.16, 23.91)
    ea_x = middle(shift_gate)
    sheet.rect("met2", middle(soft[0]) - 0.16, 23.51, ea_x + 0.16, 23.91)
    gate_pad(sheet, shift_gate, ea_x, 1)
    sheet.rect("met2", ea_x - 0.16, shift_gate[1], ea_x + 0.16, 23.91)
    sheet.rect("met1", pass_on[1][0], 26.8, pass_on[1][2], pass_on[1][1])
    pad(sheet, pass_on[1], 26.8, 27.12)
    ea_riser = middle(pass_on[1])
    sheet.rect("met2", ea_riser - 0.2, 26.4, ea_riser + 0.2, 27.12)
    riser(sheet, ea_riser, 23.71, 26.6, 37.1)

    # lim, also up to its pin for the amplifier's lift
    riser(sheet, 6.0, 21.75, 25.35)
    sheet.via1(5.4, 25.15, 5.72, 25.55)
    sheet.rect("met2", 5.4, 25.15, 6.2, 25.55)
    sheet.rect("met3", 5.8, 25.15, LIM_X + 0.2, 26.4)
    sheet.rect("met3", LIM_X - 0.2, 26.0, LIM_X + 0.2, 37.3)
    drop(sheet, LIM_X, 37.1)

    # supply
    strap(sheet, puller[0::2] + [pass_on[0], hold_up[0]], 28.3, 28.7)

    # sink_gate
    gate_pad(sheet, sink_gate, 16.0, 1)
    sheet.rect("met2", 15.84, 11.3, 17.1, 11.73)
    pad(sheet, bias[1], 16.65, 16.97)
    sheet.rect("met2", 16.7, 16.65, middle(bias[1]) + 0.16, 16.97)
    pad(sheet, shift[1], 19.5, 19.82)
    sheet.rect("met2", middle(shift[1]) - 0.16, 16.65, middle(shift[1]) + 0.16, 19.82)
    riser(sheet, 16.9, 11.5, 16.81)

    # vbias
    vbias_x = middle(shift[0])
    pad(sheet, shift[0], 19.5, 19.82)
    sheet.rect("met2", vbias_x - 0.165, 19.5, vbias_x + 0.2, 20.3)
    riser(sheet, vbias_x, 20.1, 37.1)
    sheet.via1(vbias_x - 0.3, top_tap[1], vbias_x + 0.3, top_tap[3])
    pad(sheet, clamp_bias[1], 33.3, 33.62)
    x = middle(clamp_bias[1])
    sheet.rect("met2", x - 0.16, 33.3, x + 0.16, top_tap[3])
    sheet.via1(x - 0.16, top_tap[1], x + 0.16, top_tap[3])

    # nb
    gate_pad(sheet, fixed_gate, 22.5, 1)
    sheet.rect("met1", bias_gate[0], bias_gate[1], 22.66, bias_gate[3])
    gate_pad(sheet, bias_gate, 22.5, 1)
    sheet.rect("met2", 22.3, fixed_gate[1], 22.7, 18.3)
    riser(sheet, 22.5, 18.1, 37.1)

    # hold
    gate_pad(sheet, hold_down_gate, middle(hold_down_gate), 1)
    sheet.rect("met2", 23.4, hold_down_gate[1], middle(hold_down_gate) + 0.16, 18.0)
    gate_pad(sheet, hold_up_gate, 23.85, -1)
    sheet.rect("met2", 23.4, 26.55, 24.01, hold_up_gate[3])
    riser(sheet, 23.6, 17.8, 26.75, 37.1)

    # vout
    pad(sheet, hold_down[1], 16.5, 16.82)
    sheet.rect("met2", middle(hold_down[1]) - 0.16, 16.5, 24.9, 17.3)
    sheet.via1(out_body[0] + 0.12, out_body[1] + 0.01, out_body[0] + 0.44, out_body[3] - 0.01)
    sheet.rect("met2", 24.5, 27.22, out_body[0] + 0.44, 27.62)
    riser(sheet, 24.7, 0.3, 17.1, 27.42)

    # vin
    vin_y = (in_body[1] + in_body[3]) / 2
    sheet.via1(30.6, in_body[1] + 0.01, 30.92, in_body[3] - 0.01)
    sheet.rect("met2", 30.6, vin_y - 0.2, 31.4, vin_y + 0.2)
    riser(sheet, 31.2, 0.3, vin_y)

    # cref
    gate_pad(sheet, clamp_gate, 20.2, 1)
    sheet.rect("met2", 20.04, clamp_gate[1], 20.36, 12.1)
    pad(sheet, clamp_bias[0], 33.1, 33.42)
    x = middle(clamp_bias[0])
    sheet.rect("met2", x - 0.16, 30.0, x + 0.16, 33.42)
    gate_pad(sheet, out_bar, 30.6, 1)
    sheet.rect("met2", x - 0.16, 30.0, 30.76, 30.4)
    sheet.rect("met2", 30.44, out_bar[1], 30.76, 30.4)
    riser(sheet, 20.2, 11.9, 30.2)

    # cref_in
    gate_pad(sheet, clamp_in_gate, 28.9, 1)
    sheet.rect("met2", 28.74, clamp_in_gate[1], 29.06, 12.1)
    pad(sheet, clamp_bias[2], 33.1, 33.42)
    gate_pad(sheet, in_bar, 30.6, 1)
    sheet.rect("met2", middle(clamp_bias[2]) - 0.16, 33.1, 30.76, 33.5)
    sheet.rect("met2", 30.44, 33.1, 30.76, in_bar[1] + 0.32)
    riser(sheet, 28.9, 11.9, 33.35)

    # pb
    sheet.rect("met1", puller_gate[2] - 0.1, puller_gate[1], 14.3, puller_gate[3])
    sheet.rect("met1", 14.0, clamp_bias_gate[1], 14.3, puller_gate[3])
    gate_pad(sheet, puller_gate, 6.0, 1)

    # pins at the top edge
    pin = well_top - 0.6
    for name, x in [("ss", 1.6), ("vss", 3.0), ("pass_onb", 12.4), ("ea_out", ea_riser),
                    ("vbias", vbias_x), ("nb", 22.5), ("hold", 23.6), ("lim", LIM_X)]:
        ports[name] = [sheet.rect("met2", x - 0.3, pin, x + 0.3, well_top)]
    ports["pb"] = [sheet.rect("met2", 5.7, pin, 6.3, well_top)]
    sheet.rect("met2", 5.84, puller_gate[1], 6.16, well_top)
    gate_pad(sheet, pass_on_gate, 12.4, 1)
    sheet.rect("met2", 12.24, pass_on_gate[1], 12.56, well_top)

    # ss
    gate_pad(sheet, soft_gate, 1.6, 1)
    sheet.rect("met2", 1.4, soft_gate[1], 1.8, 17.3)
    riser(sheet, 1.6, 17.1, 37.1)

    for name, pins in ports.items():
        for box in pins:
            sheet.label("met2", name, box.center().x, box.center().y)
    return sheet, ports


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/parq_drv.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
