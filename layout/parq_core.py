"""PARQ core: the amplifier over the driver over the pass array, wired by straight lines."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import parq_drv  # noqa: E402
import parq_ea  # noqa: E402
import parq_pass  # noqa: E402
from devices import Sheet  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

PASS_CHANNEL = 5.0       # between the array and the driver
EA_CHANNEL = 5.2         # between the driver and the amplifier
BUS = 4.0                # width of each side bus, met3 and met4 stacked
BUS_GAP = 2.0
SHEET_MET34 = 0.047      # ohm per square, met3 and met4, from the kit's Magic tech file


def shifted(box, dx, dy):
    return (box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def centre_x(box):
    return (box[0] + box[2]) / 2


class Core:
    def __init__(self, layout):
        self.layout = layout
        self.sheet = Sheet(layout, "parq_core")
        self.ea, self.ea_ports = parq_ea.draw(layout)
        self.drv, self.drv_ports = parq_drv.draw(layout)
        self.array, self.pass_ports = parq_pass.draw(layout)

    def place(self):
        array_box = self.array.bbox()
        drv_gate = self.drv_ports["gate"][0]
        pass_gate = self.pass_ports["gate"][0]

        # the array's gate pin under the driver's
        self.pass_dx = (drv_gate.center().x - pass_gate.center().x)
        self.pass_dy = -array_box.bottom
        self.pass_top = array_box.top + self.pass_dy
        self.drv_dy = self.pass_top + PASS_CHANNEL
        self.drv_top = self.drv_dy + self.drv.bbox().top
        self.ea_dy = self.drv_top + EA_CHANNEL
        self.sheet.place(self.array, self.pass_dx, self.pass_dy)
        self.sheet.place(self.drv, 0, self.drv_dy)
        self.sheet.place(self.ea, 0, self.ea_dy)

    def pin(self, ports, name, dx, dy, index=0):
        return shifted(ports[name][index], dx, dy)

    def label(self, layer, name, box):
        self.sheet.rect(layer, *box)
        self.sheet.label(layer, name, centre_x(box), (box[1] + box[3]) / 2)

    def side_buses(self):
        """vout nearest the array on the left and vin on the right, the other net outside."""
        sheet = self.sheet
        left = self.array.bbox().left + self.pass_dx
        right = self.array.bbox().right + self.pass_dx
        inner_left = (left - BUS_GAP - BUS, left - BUS_GAP)
        outer_left = (inner_left[0] - BUS_GAP - BUS, inner_left[0] - BUS_GAP)
        inner_right = (right + BUS_GAP, right + BUS_GAP + BUS)
        outer_right = (inner_right[1] + BUS_GAP, inner_right[1] + BUS_GAP + BUS)
        buses = {("vout", "left"): inner_left, ("vin", "left"): outer_left,
                 ("vin", "right"): inner_right, ("vout", "right"): outer_right}
        spans = {}
        for net in ("vin", "vout"):
            for index, box in enumerate(self.pass_ports[net]):
                pin = shifted(box, self.pass_dx, self.pass_dy)
                side = "left" if pin[0] < centre_x((left, 0, right, 0)) else "right"
                x0, x1 = buses[(net, side)]
                if side == "left":
                    sheet.rect("met2", x0, pin[1], pin[2], pin[3])
                else:
                    sheet.rect("met2", pin[0], pin[1], x1, pin[3])
                sheet.via2(x0, pin[1], x1, pin[3])
                low, high = spans.get((net, side), (pin[1], pin[3]))
                spans[(net, side)] = (min(low, pin[1]), max(high, pin[3]))
        self.buses = buses
        self.bus_spans = spans
        return buses, spans

    def draw_buses(self, top_extension):
        sheet = self.sheet
        for key, (x0, x1) in self.buses.items():
            y0, y1 = self.bus_spans[key]
            if key in top_extension:
                y1 = top_extension[key]
            sheet.rect("met3", x0, y0, x1, y1)
            sheet.via3(x0, y0, x1, y1)

    def pass_channel(self):
        """Driver to array: gate straight down, vout and vin to the side buses, and
        the ring's vbias out to the right and up to the amplifier's channel."""
        sheet = self.sheet
        gate_top = self.pin(self.drv_ports, "gate", 0, self.drv_dy)
        gate_bottom = self.pin(self.pass_ports, "gate", self.pass_dx, self.pass_dy)
        width = min(gate_top[2] - gate_top[0], gate_bottom[2] - gate_bottom[0])
        middle = centre_x(gate_bottom)
        gate_wire = (middle - width / 2, gate_bottom[1], middle + width / 2, gate_top[3])
        self.label("met2", "gate", gate_wire)

        bar_low, bar_high = self.drv_dy - 1.8, self.drv_dy - 0.3
        extension = {}
        vout = self.pin(self.drv_ports, "vout", 0, self.drv_dy)
        left_bus = self.buses[("vout", "left")]
        sheet.rect("met2", vout[0], bar_low, vout[2], vout[3])
        sheet.via2(vout[0] + 0.3, bar_low, vout[2] - 0.3, bar_high)
        sheet.rect("met3", left_bus[0], bar_low, vout[2] - 0.3, bar_high)
        extension[("vout", "left")] = bar_high
        vin = self.pin(self.drv_ports, "vin", 0, self.drv_dy)
        right_bus = self.buses[("vin", "right")]
        sheet.rect("met2", vin[0], bar_low, vin[2], vin[3])
        sheet.via2(vin[0] + 0.3, bar_low, vin[2] - 0.3, bar_high)
        sheet.rect("met3", vin[0] + 0.3, bar_low, right_bus[1], bar_high)
        extension[("vin", "right")] = bar_high
        self.draw_buses(extension)

        # vbias of the array's ring
        ring = self.pin(self.pass_ports, "vbias", self.pass_dx, self.pass_dy)
        track = (self.pass_top + 0.8, self.pass_top + 1.4)
        self.riser_x = self.buses[("vout", "right")][1] + 2.0
        sheet.rect("met2", ring[0], ring[1], ring[2], track[1])
        sheet.rect("met2", ring[0], track[0], self.riser_x + 0.3, track[1])

        for name in ("copy_d", "sense_d"):
            self.label("met2", name, self.pin(self.pass_ports, name, self.pass_dx, self.pass_dy))
        self.label("met4", "vout", (left_bus[0], bar_low - 6.0, left_bus[1], bar_low - 2.0))
        self.label("met4", "vin", (right_bus[0], bar_low - 6.0, right_bus[1], bar_low - 2.0))

    def ea_channel(self):
        """Amplifier to driver: straight where the pins line up, else a met3 track."""
        sheet = self.sheet
        low, high = self.drv_top, self.ea_dy
        tracks = {"vss": high - 0.9, "vbias": high - 2.0, "nb": high - 3.1, "lim": high - 4.2}
        for name in ("ea_out", "pb"):
            top = self.pin(self.ea_ports, name, 0, self.ea_dy)
            bottom = self.pin(self.drv_ports, name, 0, self.drv_dy)
            wire = (min(top[0], bottom[0]), low - 0.6, max(top[2], bottom[2]), high + 0.6)
            self.label("met2", name, wire)
        for name, y in tracks.items():
            xs = []
            for ports, dy in ((self.ea_ports, self.ea_dy), (self.drv_ports, self.drv_dy)):
                pin = self.pin(ports, name, 0, dy)
                x = centre_x(pin)
                if dy == self.ea_dy:
                    sheet.rect("met2", pin[0], y - 0.2, pin[2], pin[3])
                else:
                    sheet.rect("met2", pin[0], pin[1], pin[2], y + 0.2)
                sheet.via2(x - 0.2, y - 0.2, x + 0.2, y + 0.2)
                xs.append(x)
            if name == "vbias":
                sheet.via2(self.riser_x - 0.2, y - 0.2, self.riser_x + 0.2, y + 0.2)
                sheet.rect("met2", self.riser_x - 0.3, self.pass_top + 0.8, self.riser_x + 0.3, y + 0.2)
                xs.append(self.riser_x)
            self.label("met3", name, (min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2))

        for name in ("vref", "fb", "tail_ad", "rz_ad"):
            self.label("met2", name, self.pin(self.ea_ports, name, 0, self.ea_dy))
        for name in ("ss", "pass_onb", "hold"):
            self.label("met2", name, self.pin(self.drv_ports, name, 0, self.drv_dy))

    def rail_resistance(self):
        """The array's rails plus the side buses: each bus feeds its side's pins
        from the middle with half the current, R_bus / 12 for that half, so R_bus / 24."""
        r_vin, r_vout = parq_pass.rail_resistance()
        added = {}
        for net in ("vin", "vout"):
            per_side = []
            for side in ("left", "right"):
                x0, x1 = self.buses[(net, side)]
                y0, y1 = self.bus_spans[(net, side)]
                per_side.append(SHEET_MET34 * (y1 - y0) / (x1 - x0) / 2)
            added[net] = sum(per_side) / 2 / 24
        return r_vin + added["vin"], r_vout + added["vout"]


def build(layout):
    core = Core(layout)
    core.place()
    core.side_buses()
    core.pass_channel()
    core.ea_channel()
    return core


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    core = build(layout)
    target = ROOT / "build" / "gds" / "parq_core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    box = core.sheet.bbox()
    r_vin, r_vout = core.rail_resistance()
    print(f"parq_core {box.width():.2f} x {box.height():.2f} um")
    print(f"rail_vin_ohm = {r_vin:.4f}")
    print(f"rail_vout_ohm = {r_vout:.4f}")
