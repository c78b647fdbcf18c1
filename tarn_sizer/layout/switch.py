# ==============================================================================
# switch.py    dlsar_switch layout: S0 and S1 with half-size dummies
# ==============================================================================
from . import primitives as p
from . import tech as t
from .canvas import Canvas

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------
TAP_HEIGHT   = 400
NMOS_Y       = 1300
PMOS_Y       = 4100
NTAP_GAP     = 540
STRAP        = 300
STRAP_GAP    = 600
DEVICE_GAP   = 600
EDGE         = 500
COLUMN_GAP   = 400
BAR          = 300
BAR_LOW      = 200
BAR_HIGH     = 1500
M3_STRAP     = 400

SWITCHES = (
    # name, a, b, gate, gate_b
    ("s0", "vin", "vcin", "phi0", "phi0_b"),
    ("s1", "vra", "vrbt", "phi1", "phi1_b"),
)


def nm(value_um):
    return t.snap(value_um * 1000)


def device_params(entry, a, b):
    length  = nm(entry["l_um"])
    finger  = nm(entry["finger_um"])
    dummy   = nm(entry["dummy_finger_um"])
    nmos    = int(entry["nmos_fingers"])
    pmos    = int(entry["pmos_fingers"])
    devices = {
        "nmos": dict(kind="n", w=finger, fingers=nmos, l=length, gate_side="low"),
        "pmos": dict(kind="p", w=finger, fingers=pmos, l=length, gate_side="high"),
    }
    # a dummy on the a side is aligned to the top of its row, to reach the a bar
    for side, net in (("b", b), ("a", a)):
        if net in entry["dummies_on"]:
            devices[f"nmos_{side}"] = dict(kind="n", w=dummy, fingers=nmos, l=length, gate_side="low",
                                           offset=finger - dummy)
            devices[f"pmos_{side}"] = dict(kind="p", w=dummy, fingers=pmos, l=length, gate_side="high",
                                           offset=finger - dummy)
            if side == "b":
                devices[f"nmos_{side}"]["offset"] = devices[f"pmos_{side}"]["offset"] = 0
    return devices


def row_order(devices, kind):
    order = ["nmos", "nmos_b", "nmos_a"] if kind == "n" else ["pmos_b", "pmos_a", "pmos"]
    return [name for name in order if name in devices]


def column_width(devices):
    rows = []
    for kind in ("n", "p"):
        names = row_order(devices, kind)
        rows.append(sum(p.mos_size(devices[name])[0] for name in names) + DEVICE_GAP * (len(names) - 1))
    return 2 * STRAP + 2 * STRAP_GAP + max(rows)


def gate_pad(canvas, instance, params, strap_x0):
    """M1 from the gate bar to a gate strap, with a via to the strap's Metal2."""
    gate = canvas.pin(instance, "gate")
    middle = (gate[0][1] + gate[1][1]) // 2
    if strap_x0 < gate[0][0]:
        canvas.rect("Metal1", strap_x0, gate[0][1], gate[0][0] + 1, gate[1][1])
    else:
        canvas.rect("Metal1", gate[1][0] - 1, gate[0][1], strap_x0 + STRAP, gate[1][1])
    canvas.stack("Metal1", "Metal2", strap_x0, middle - BAR // 2, strap_x0 + STRAP, middle + BAR // 2)
    return middle


def strip_vias(canvas, instance, strips, bar_y0):
    for strip in strips:
        box = canvas.pin(instance, f"sd{strip}")
        centre = (box[0][0] + box[1][0]) // 2
        y = bar_y0 + (BAR - t.VIA) // 2
        canvas.rect("Via1", centre - t.VIA // 2, y, centre + t.VIA // 2, y + t.VIA)


def column(canvas, x0, entry, nets):
    name, a, b, gate, gate_b = nets
    devices = device_params(entry, a, b)
    width   = column_width(devices)
    left    = x0 + STRAP + STRAP_GAP
    right   = x0 + width - STRAP - STRAP_GAP
    strap_gate, strap_gate_b = x0, x0 + width - STRAP

    # devices, switch first in the NMOS row and last in the PMOS row
    placed = {}
    for kind, row_y in (("n", NMOS_Y), ("p", PMOS_Y)):
        x = left
        for device in row_order(devices, kind):
            params = devices[device]
            placed[device] = canvas.place(p.MOS, params, x, row_y + params.get("offset", 0), f"{name}_{device}")
            x += p.mos_size(params)[0] + DEVICE_GAP

    # gates to their straps: the switch device on its own phase, dummies on the other
    strap_of = {"nmos": strap_gate, "pmos": strap_gate_b}
    for device in placed:
        if device not in strap_of:
            strap_of[device] = strap_gate_b if device.startswith("nmos") else strap_gate
    middles = {device: gate_pad(canvas, placed[device], devices[device], strap_of[device]) for device in placed}
    for strap, net in ((strap_gate, gate), (strap_gate_b, gate_b)):
        ys = [middles[device] for device in placed if strap_of[device] == strap]
        canvas.rect("Metal2", strap, min(ys) - BAR // 2, strap + STRAP, max(ys) + BAR // 2)
        canvas.label("Metal2", strap, min(ys) + BAR, strap + STRAP, min(ys) + 2 * BAR, net)

    # source and drain bars on Metal2
    bar_x0, bar_x1 = left - STRAP_GAP + 300, right + STRAP_GAP - 300
    rows = {}
    for row_y in (NMOS_Y, PMOS_Y):
        rows[row_y] = {"b": row_y + BAR_LOW, "a": row_y + BAR_HIGH}
        for net in ("a", "b"):
            canvas.rect("Metal2", bar_x0, rows[row_y][net], bar_x1, rows[row_y][net] + BAR)
    for device, instance in placed.items():
        row_y   = NMOS_Y if device.startswith("nmos") else PMOS_Y
        strips  = devices[device]["fingers"] + 1
        if device in ("nmos", "pmos"):
            strip_vias(canvas, instance, range(0, strips, 2), rows[row_y]["a"])
            strip_vias(canvas, instance, range(1, strips, 2), rows[row_y]["b"])
        else:
            strip_vias(canvas, instance, range(strips), rows[row_y][device[-1]])

    # Metal3 straps joining the rows
    for net, port, x in (("a", a, bar_x0 + 200), ("b", b, bar_x1 - 200 - M3_STRAP)):
        y0 = rows[NMOS_Y][net]
        y1 = rows[PMOS_Y][net] + BAR
        canvas.rect("Metal3", x, y0, x + M3_STRAP, y1)
        for bar_y in (y0, rows[PMOS_Y][net]):
            via_y = bar_y + (BAR - t.VIA) // 2
            via_x = x + (M3_STRAP - t.VIA) // 2
            canvas.rect("Via2", via_x, via_y, via_x + t.VIA, via_y + t.VIA)
        canvas.label("Metal3", x, y0 + BAR, x + M3_STRAP, y0 + 2 * BAR, port)

    # one implant over the PMOS row, to avoid pSD notches between devices
    high = max(PMOS_Y + p.gate_bar_extent(devices[device])[1] + devices[device].get("offset", 0)
               for device in placed if device.startswith("pmos"))
    canvas.rect("pSD", left - t.PSD_ACTIV, PMOS_Y - t.PSD_GATE_END, right + t.PSD_ACTIV, high + t.CONT_POLY)
    return width, high


def draw(sizing):
    canvas = Canvas("dlsar_switch")
    x = EDGE
    top = 0
    for nets in SWITCHES:
        width, high = column(canvas, x, sizing["switch"][nets[0]], nets)
        x += width + COLUMN_GAP
        top = max(top, high)
    total = x - COLUMN_GAP + EDGE

    # substrate tap, well tap and the well
    ptap = canvas.place(p.TAP, dict(kind="p", length=total - 2 * 240, height=TAP_HEIGHT), 240, 0, "ptap")
    ntap_y = t.snap(top + NTAP_GAP)
    ntap = canvas.place(p.TAP, dict(kind="n", length=total - 2 * 240, height=t.NTAP_WIDTH), 240, ntap_y, "ntap")
    canvas.rect("NWell", 0, PMOS_Y - t.NWELL_PACTIV, total, ntap_y + t.NTAP_WIDTH + t.NWELL_NTAP)
    for instance, net in ((ptap, "avss"), (ntap, "avdd")):
        box = canvas.pin(instance, "tap")
        canvas.label("Metal1", box[0][0], box[0][1], box[0][0] + 1000, box[1][1], net)
    return canvas
