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


def device_params(entry):
    length  = nm(entry["l_um"])
    finger  = nm(entry["finger_um"])
    dummy   = nm(entry["dummy_finger_um"])
    nmos    = int(entry["nmos_fingers"])
    pmos    = int(entry["pmos_fingers"])
    return {
        "nmos":       dict(kind="n", w=finger, fingers=nmos, l=length, gate_side="low"),
        "nmos_dummy": dict(kind="n", w=dummy,  fingers=nmos, l=length, gate_side="low"),
        "pmos":       dict(kind="p", w=finger, fingers=pmos, l=length, gate_side="high"),
        "pmos_dummy": dict(kind="p", w=dummy,  fingers=pmos, l=length, gate_side="high"),
    }


def column_width(devices):
    width = lambda name: p.mos_size(devices[name])[0]
    rows  = max(width("nmos") + DEVICE_GAP + width("nmos_dummy"),
                width("pmos_dummy") + DEVICE_GAP + width("pmos"))
    return 2 * STRAP + 2 * STRAP_GAP + rows


def gate_pad(canvas, instance, params, strap_x0):
    """M1 from the gate bar to a gate strap, with a via to the strap's Metal2."""
    gate = canvas.pin(instance, "gate")
    low, high = p.gate_bar_extent(params)
    y0 = instance.xy[1] + low
    y1 = instance.xy[1] + high
    middle = (gate[0][1] + gate[1][1]) // 2
    if strap_x0 < gate[0][0]:
        canvas.rect("Metal1", strap_x0, gate[0][1], gate[0][0] + 1, gate[1][1])
    else:
        canvas.rect("Metal1", gate[1][0] - 1, gate[0][1], strap_x0 + STRAP, gate[1][1])
    canvas.stack("Metal1", "Metal2", strap_x0, middle - BAR // 2, strap_x0 + STRAP, middle + BAR // 2)
    return y0, y1


def strip_vias(canvas, instance, strips, bar_y0):
    for strip in strips:
        box = canvas.pin(instance, f"sd{strip}")
        centre = (box[0][0] + box[1][0]) // 2
        y = bar_y0 + (BAR - t.VIA) // 2
        canvas.rect("Via1", centre - t.VIA // 2, y, centre + t.VIA // 2, y + t.VIA)


def column(canvas, x0, entry, nets):
    name, a, b, gate, gate_b = nets
    devices = device_params(entry)
    width   = column_width(devices)
    size    = lambda key: p.mos_size(devices[key])[0]
    left    = x0 + STRAP + STRAP_GAP
    right   = x0 + width - STRAP - STRAP_GAP
    strap_gate, strap_gate_b = x0, x0 + width - STRAP

    # devices
    nmos       = canvas.place(p.MOS, devices["nmos"], left, NMOS_Y, f"{name}_n")
    nmos_dummy = canvas.place(p.MOS, devices["nmos_dummy"], left + size("nmos") + DEVICE_GAP, NMOS_Y, f"{name}_nd")
    pmos_dummy = canvas.place(p.MOS, devices["pmos_dummy"], left, PMOS_Y, f"{name}_pd")
    pmos       = canvas.place(p.MOS, devices["pmos"], left + size("pmos_dummy") + DEVICE_GAP, PMOS_Y, f"{name}_p")

    # gates to their straps
    low_n, _ = gate_pad(canvas, nmos, devices["nmos"], strap_gate)
    gate_pad(canvas, nmos_dummy, devices["nmos_dummy"], strap_gate_b)
    _, high_pd = gate_pad(canvas, pmos_dummy, devices["pmos_dummy"], strap_gate)
    _, high_p  = gate_pad(canvas, pmos, devices["pmos"], strap_gate_b)
    gate_middle = lambda instance: (canvas.pin(instance, "gate")[0][1] + canvas.pin(instance, "gate")[1][1]) // 2
    canvas.rect("Metal2", strap_gate, gate_middle(nmos) - BAR // 2, strap_gate + STRAP, gate_middle(pmos_dummy) + BAR // 2)
    canvas.rect("Metal2", strap_gate_b, gate_middle(nmos_dummy) - BAR // 2, strap_gate_b + STRAP, gate_middle(pmos) + BAR // 2)
    canvas.label("Metal2", strap_gate, gate_middle(nmos) + BAR, strap_gate + STRAP, gate_middle(nmos) + 2 * BAR, gate)
    canvas.label("Metal2", strap_gate_b, gate_middle(nmos_dummy) + BAR, strap_gate_b + STRAP, gate_middle(nmos_dummy) + 2 * BAR, gate_b)

    # source and drain bars on Metal2
    bar_x0, bar_x1 = left - STRAP_GAP + 300, right + STRAP_GAP - 300
    rows = {}
    for row_y in (NMOS_Y, PMOS_Y):
        rows[row_y] = {"b": row_y + BAR_LOW, "a": row_y + BAR_HIGH}
        for net in ("a", "b"):
            canvas.rect("Metal2", bar_x0, rows[row_y][net], bar_x1, rows[row_y][net] + BAR)
    n_strips = devices["nmos"]["fingers"] + 1
    p_strips = devices["pmos"]["fingers"] + 1
    strip_vias(canvas, nmos, range(0, n_strips, 2), rows[NMOS_Y]["a"])
    strip_vias(canvas, nmos, range(1, n_strips, 2), rows[NMOS_Y]["b"])
    strip_vias(canvas, nmos_dummy, range(n_strips), rows[NMOS_Y]["b"])
    strip_vias(canvas, pmos, range(0, p_strips, 2), rows[PMOS_Y]["a"])
    strip_vias(canvas, pmos, range(1, p_strips, 2), rows[PMOS_Y]["b"])
    strip_vias(canvas, pmos_dummy, range(p_strips), rows[PMOS_Y]["b"])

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

    # one implant over both PMOS devices, to avoid a pSD notch between them
    psd_top = max(high_p, high_pd) + t.CONT_POLY
    canvas.rect("pSD", left - t.PSD_ACTIV, PMOS_Y - t.PSD_GATE_END, right + t.PSD_ACTIV, psd_top)
    return width, max(high_p, high_pd)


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
