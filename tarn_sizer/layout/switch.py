# ==============================================================================
# switch.py    dlsar_switch layout: S0 and S1 with dummies and boosters
# ==============================================================================
from . import primitives as p
from . import tech as t
from .canvas import Canvas

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------
EDGE        = 1000
DEVICE_GAP  = 600     # diffusions in the switch row
ROW_GAP     = 2000    # switch rows of S0 and S1
LV_GAP      = 600     # thin columns of a booster half
HV_GAP      = 600     # pass and charger
WELL_GAP    = t.NWELL_PACTIV + t.NWELL_SPACE + t.NWELL_PACTIV_HV
CAP_GAP     = 1000    # bottom plates
BAR         = 300     # source and drain bars of the switch row
PAD         = 400     # via landings on Metal2 to Metal5
LANDING     = 300     # via landings on Metal1
TRACK       = 300     # Metal3 and Metal4 routes
TAP_HEIGHT  = 800
TAP_GAP     = 800     # switch row to the substrate tap
LV_TAP_GAP  = 400     # substrate tap to thin NMOS
HV_TAP_GAP  = 700     # substrate tap to thick NMOS, clear of the oxide edge
N_CHANNEL   = 670     # NMOS top below the well edge: NW.d1, and Gat.b between the gate bars
P_CHANNEL   = 630     # PMOS bottom above the well edge
INPUT_Y     = 160     # thin gate inputs above the well edge
FIRST_Y     = -820    # first inverter output to the pull-down, over the NMOS row
RAIL        = 600
RAIL_GAP    = 400
NTAP_GAP    = 400
STACK       = 1640    # top-plate stack, one TopVia1 wide
PLATE_GAP   = 800     # top-plate stack to the bottom plate

# bottom-plate routes to the other half, above the well edge
TRACK_Y = {"a": -280, "b": 260}
OTHER   = {"a": "b", "b": "a"}

OXIDE = {"sg13_hv_nmos": "thick", "sg13_lv_nmos": "thin"}

SWITCHES = (
    # name, a, b, phase, phase_b
    ("s0", "vin", "vcin", "phi0", "phi0_b"),
    ("s1", "vra", "vrbt", "phi1", "phi1_b"),
)


def nm(value_um):
    return t.snap(value_um * 1000)


def up(value, step=t.GRID_NM):
    return -(-int(value) // step) * step


def mos(kind, w, length, oxide, gate_side, fingers=1):
    return dict(kind=kind, w=w, l=length, fingers=fingers, oxide=oxide, gate_side=gate_side)


def strips(params):
    """Lowest and highest y of the source and drain strips, relative to the diffusion."""
    xy = p.mos_pins(params)["sd0"].xy
    return int(xy[0][1]), int(xy[1][1])


# ------------------------------------------------------------------------------
# Vias and landings
# ------------------------------------------------------------------------------
def cut(canvas, layer, x, y):
    """One via on the grid, centred on (x, y) to within 5 nm."""
    canvas.rect(layer, x - 100, y - 100, x - 100 + t.VIA, y - 100 + t.VIA)


def pad(canvas, layer, x, y, width=PAD, height=PAD):
    canvas.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def drop(canvas, x, y, lower, upper):
    """Landings on every metal from lower to upper at (x, y), joined by single vias."""
    first, last = t.METALS.index(lower), t.METALS.index(upper)
    for level in range(first, last + 1):
        size = LANDING if t.METALS[level] == "Metal1" else PAD
        pad(canvas, t.METALS[level], x, y, size, size)
    for level in range(first, last):
        cut(canvas, t.VIAS[level], x, y)


def to_track(canvas, x, y):
    """Metal3 landing and Via3 up to a Metal4 track drawn on its own."""
    pad(canvas, "Metal3", x, y)
    cut(canvas, "Via3", x, y)


def centre(box):
    return p.on_grid((box[0][0] + box[1][0]) // 2), p.on_grid((box[0][1] + box[1][1]) // 2)


def strip_via(canvas, instance, strip, end):
    """Via1 at the low or high end of a strip; returns its centre."""
    box = Canvas.pin(instance, f"sd{strip}")
    x = centre(box)[0]
    y = box[0][1] + 150 if end == "low" else box[1][1] - 150
    cut(canvas, "Via1", x, y)
    return x, y


def riser(canvas, x, y0, y1):
    """Metal3 as wide as the landings, so that no notch forms where they meet."""
    if y0 != y1:
        canvas.rect("Metal3", x - PAD // 2, min(y0, y1), x + PAD // 2, max(y0, y1))


def gate_link(canvas, lower, upper):
    """Metal1 from the gate bar of the lower device to the gate bar of the upper one."""
    low, high = Canvas.pin(lower, "gate"), Canvas.pin(upper, "gate")
    canvas.rect("Metal1", max(low[0][0], high[0][0]), low[0][1], min(low[1][0], high[1][0]), high[1][1])
    return high[1][0]


def drain_link(canvas, lower, upper):
    """Metal2 from the drain strip of the lower device to that of the upper one."""
    x, y0 = strip_via(canvas, lower, 1, "high")
    _, y1 = strip_via(canvas, upper, 1, "low")
    box = Canvas.pin(lower, "sd1")
    canvas.rect("Metal2", box[0][0], y0 - 150, box[1][0], y1 + 150)
    return x


# ------------------------------------------------------------------------------
# Column plan: one switch and its booster, half a starting at x = 0
# ------------------------------------------------------------------------------
class Column:
    def __init__(self, nets, entry, boost):
        self.name, self.a, self.b, self.phase, self.phase_b = nets
        oxide   = OXIDE[entry["device"]]
        length  = nm(entry["l_um"])
        fingers = int(entry["fingers"])
        self.switch = mos("n", nm(entry["finger_um"]), length, oxide, "high", fingers)
        self.dummy  = mos("n", nm(entry["dummy_finger_um"]), length, oxide, "high", fingers)
        self.sides  = [side for side, net in (("a", self.a), ("b", self.b)) if net in entry["dummies_on"]]

        # thin columns: NOR on the phase, NOR on the other bottom plate, two inverters
        lv, hv = nm(boost["lv_l_um"]), nm(boost["hv_l_um"])
        first  = (mos("n", nm(boost["first_nmos_um"]), lv, "thin", "high"),
                  mos("p", nm(boost["first_pmos_um"]), lv, "thin", "low"))
        second = (mos("n", nm(boost["second_nmos_um"]), lv, "thin", "high"),
                  mos("p", nm(boost["second_pmos_um"]), lv, "thin", "low"))
        self.stages   = [first, first, first, second]
        self.pull     = mos("n", nm(boost["pull_w_um"]), hv, "thick", "high")
        self.transfer = mos("p", nm(boost["pass_w_um"]), hv, "thick", "low")
        self.charger  = mos("p", nm(boost["charge_w_um"]), hv, "thick", "low")
        self.side     = nm(boost["cap_side_um"])

        # half: thin columns, then the thick devices in the top-plate well
        lv_width = p.mos_size(first[0])[0]
        hv_width = p.mos_size(self.pull)[0]
        lv_drain = p.mos_pitch(first[0]) + 150
        self.stage_x    = [index * (lv_width + LV_GAP) for index in range(len(self.stages))]
        self.lv_right   = self.stage_x[-1] + lv_width
        self.hv_x       = self.lv_right + WELL_GAP
        self.charger_x  = self.hv_x + hv_width + HV_GAP
        self.half_width = self.charger_x + hv_width
        self.first_x    = self.stage_x[2] + lv_drain
        self.bottom_x   = self.stage_x[3] + lv_drain
        self.other_x    = self.stage_x[1] - 300
        self.pull_x     = self.hv_x + p.on_grid(p.mos_pins(self.pull)["gate"].xy[0][0]) - 130
        self.pass_x     = self.hv_x - 400
        self.gate_x     = self.charger_x + centre(p.mos_pins(self.charger)["gate"].xy)[0]
        self.top_x      = p.on_grid((self.hv_x + self.half_width) // 2)

        # cap over its half, the top-plate stack under the top plate
        self.inset = p.mim_offset(self.side)[1] - t.VMIM_MIM
        if self.side - 2 * self.inset < STACK:
            raise ValueError(f"dlsar_switch: {self.name} cap of {self.side} nm has no room for its top-plate stack")
        middle = p.on_grid((self.half_width - self.side) // 2)
        lowest = self.top_x + STACK // 2 + self.inset - self.side
        self.cap_x  = p.on_grid(min(max(middle, lowest), self.top_x - STACK // 2 - self.inset))
        self.half_b = up(max(self.half_width + WELL_GAP, self.side + 2 * t.MIM_METAL5 + CAP_GAP))

        # switch row centred under the switch-gate riser, dummies of a on the left, of b on the right
        switch_width = p.mos_size(self.switch)[0]
        dummy_width  = p.mos_size(self.dummy)[0]
        self.row = {"switch": p.on_grid(self.gate_x - switch_width // 2)}
        if "a" in self.sides:
            self.row["dummy_a"] = self.row["switch"] - DEVICE_GAP - dummy_width
        if "b" in self.sides:
            self.row["dummy_b"] = self.row["switch"] + switch_width + DEVICE_GAP
        self.row_left  = min(self.row.values())
        self.row_right = max(x + p.mos_size(self.row_params(name))[0] for name, x in self.row.items())

        # spans of each kind of neighbour, for spacing the columns
        plates = (self.cap_x - t.MIM_METAL5, self.half_b + self.cap_x + self.side + t.MIM_METAL5)
        self.spans = {
            "devices": ((0, self.half_b + self.half_width), WELL_GAP),
            "plates":  (plates, CAP_GAP),
            "row":     ((self.row_left, self.row_right), ROW_GAP),
        }
        self.left  = min(-t.NWELL_PACTIV, plates[0], self.row_left - t.TGO_GATE)
        self.right = max(self.half_b + self.half_width + t.NWELL_PACTIV_HV, plates[1], self.row_right + t.TGO_GATE)

    def row_params(self, name):
        return self.switch if name == "switch" else self.dummy

    def row_y(self):
        """Diffusion bottoms in the switch row, relative to the switch's top; strips line up with the bars."""
        switch_low, switch_high = strips(self.switch)
        dummy_low, dummy_high   = strips(self.dummy)
        finger = self.switch["w"]
        return {
            "switch":  -finger,
            "dummy_a": -finger + switch_high - dummy_high,
            "dummy_b": -finger + switch_low - dummy_low,
        }


# ------------------------------------------------------------------------------
# Rows shared by both columns (y)
# ------------------------------------------------------------------------------
class Levels:
    def __init__(self, columns):
        bottoms, tops = [], []
        for column in columns:
            offsets = column.row_y()
            for name in column.row:
                bottoms.append(offsets[name])
                tops.append(offsets[name] + column.row_params(name)["w"])
        self.switch = EDGE + t.TGO_GATE - min(bottoms)
        self.band   = self.switch + max(tops)
        self.dummy  = self.band + p.GATE_BAR_GAP + p.GATE_BAR_HEIGHT // 2
        self.tap    = self.band + TAP_GAP
        thin  = max(max(params[0]["w"] for params in column.stages) for column in columns)
        thick = max(column.pull["w"] for column in columns)
        self.well   = self.tap + TAP_HEIGHT + N_CHANNEL + max(LV_TAP_GAP + thin, HV_TAP_GAP + thick)
        self.pmos   = self.well + P_CHANNEL
        self.gate   = self.pmos - p.GATE_BAR_GAP - p.GATE_BAR_HEIGHT // 2
        highest = max(max(max(params[1]["w"] for params in column.stages), column.transfer["w"],
                          column.charger["w"]) for column in columns)
        self.rail   = self.pmos + highest + RAIL_GAP
        self.ntap   = self.rail + RAIL + NTAP_GAP
        self.plate  = self.ntap + STACK + PLATE_GAP
        self.mim    = self.plate + t.MIM_METAL5


# ------------------------------------------------------------------------------
# Switch row: switch, dummies, bars and gate risers
# ------------------------------------------------------------------------------
def switch_row(canvas, column, levels, x0):
    offsets = column.row_y()
    placed = {}
    for name, x in column.row.items():
        placed[name] = canvas.place(p.MOS, column.row_params(name), x0 + x, levels.switch + offsets[name],
                                    f"{column.name}_{name}")

    # source and drain bars: even switch strips on a, odd on b, every dummy strip on its side
    switch_low, switch_high = strips(column.switch)
    bars = {"a": (levels.switch - column.switch["w"] + switch_high - BAR, column.a, ["dummy_a", "switch"]),
            "b": (levels.switch - column.switch["w"] + switch_low, column.b, ["switch", "dummy_b"])}
    for side, (y, net, names) in bars.items():
        names = [name for name in names if name in placed]
        left  = Canvas.pin(placed[names[0]], "sd0")[0][0]
        right = Canvas.pin(placed[names[-1]], f"sd{column.row_params(names[-1])['fingers']}")[1][0]
        canvas.rect("Metal2", left, y, right, y + BAR)
        canvas.label("Metal2", left, y, left + 2 * BAR, y + BAR, net)
        for name in names:
            count = column.row_params(name)["fingers"] + 1
            chosen = range(count) if name != "switch" else range(0 if side == "a" else 1, count, 2)
            for strip in chosen:
                x = centre(Canvas.pin(placed[name], f"sd{strip}"))[0]
                cut(canvas, "Via1", x, y + BAR // 2)

    # thick oxide over the whole row, so that gaps between diffusions never fall under TGO.e
    if column.switch["oxide"] == "thick":
        low = levels.switch + min(offsets[name] for name in placed)
        canvas.rect("ThickGateOx", x0 + column.row_left - t.TGO_GATE, low - t.TGO_GATE,
                    x0 + column.row_right + t.TGO_GATE, levels.band + t.TGO_GATE)

    # switch gate straight up to the charger gate of half a
    gate_y  = centre(Canvas.pin(placed["switch"], "gate"))[1]
    riser_x = x0 + column.gate_x
    drop(canvas, riser_x, gate_y, "Metal1", "Metal3")
    riser(canvas, riser_x, gate_y, levels.gate + PAD // 2)
    cut(canvas, "Via2", riser_x, levels.gate)

    # dummy gates along Metal4 to the charger gate of half b
    target = x0 + column.half_b + column.gate_x
    xs = [target]
    for name in placed:
        if name == "switch":
            continue
        gate = Canvas.pin(placed[name], "gate")
        x = min(max(target, gate[0][0] - 100), gate[1][0] + 100)
        y = centre(gate)[1]
        xs.append(x)
        drop(canvas, x, y, "Metal1", "Metal3")
        riser(canvas, x, y, levels.dummy)
        to_track(canvas, x, levels.dummy)
        if 0 < abs(x - target) < PAD + t.METAL_WIDE:
            canvas.rect("Metal3", min(x, target) - PAD // 2, levels.dummy - PAD // 2,
                        max(x, target) + PAD // 2, levels.dummy + PAD // 2)
    canvas.rect("Metal4", min(xs) - PAD // 2, levels.dummy - TRACK // 2, max(xs) + PAD // 2, levels.dummy + TRACK // 2)
    to_track(canvas, target, levels.dummy)
    riser(canvas, target, levels.dummy, levels.gate + PAD // 2)
    cut(canvas, "Via2", target, levels.gate)


# ------------------------------------------------------------------------------
# Booster half: NOR, two inverters, charger, pass, pull-down and cap
# ------------------------------------------------------------------------------
def thin_columns(canvas, column, levels, x0, name):
    """NMOS under PMOS in each thin column, gate bars facing; sources to the tap and the rail."""
    columns = []
    for index, (nparams, pparams) in enumerate(column.stages):
        x = x0 + column.stage_x[index]
        lower = canvas.place(p.MOS, nparams, x, levels.well - N_CHANNEL - nparams["w"], f"{name}_n{index}")
        upper = canvas.place(p.MOS, pparams, x, levels.pmos, f"{name}_p{index}")
        gate_right = gate_link(canvas, lower, upper)
        source = Canvas.pin(lower, "sd0")
        canvas.rect("Metal1", source[0][0], levels.tap + TAP_HEIGHT - 200, source[1][0], source[0][1] + 10)

        # the PMOS of the NOR's other input sits on the series node, not on avdd
        if index != 1:
            source = Canvas.pin(upper, "sd0")
            canvas.rect("Metal1", source[0][0], source[1][1] - 10, source[1][0], levels.rail + 100)
        columns.append((lower, upper, gate_right))
    return columns


def gate_input(canvas, x, y, gate_right):
    """Metal1 from a via landing at (x, y) across to the right end of a gate bar."""
    canvas.rect("Metal1", x - LANDING // 2, y - LANDING // 2, gate_right, y + LANDING // 2)


def booster_half(canvas, column, levels, x0, half, phase):
    name    = f"{column.name}{half}"
    well    = levels.well
    input_y = well + INPUT_Y
    thin    = thin_columns(canvas, column, levels, x0, name)

    # NOR: NMOS in parallel on Metal2, PMOS in series through their shared node
    (nor_low, nor_high, _), (other_low, other_high, other_right) = thin[0], thin[1]
    _, y = strip_via(canvas, nor_low, 1, "high")
    canvas.rect("Metal2", Canvas.pin(nor_low, "sd1")[0][0], y - 150, Canvas.pin(other_low, "sd1")[1][0], y + 150)
    drain_link(canvas, other_low, other_high)
    series, node = Canvas.pin(nor_high, "sd1"), Canvas.pin(other_high, "sd0")
    canvas.rect("Metal1", series[0][0], series[1][1] - 300, node[1][0], series[1][1])
    for lower, upper, _ in thin[2:]:
        drain_link(canvas, lower, upper)

    # phase in on a Metal2 landing left of the NOR
    landing_x = x0 + column.stage_x[0] + 100
    gate_input(canvas, landing_x, input_y, thin[0][2])
    cut(canvas, "Via1", landing_x, input_y)
    pad(canvas, "Metal2", landing_x, input_y)
    canvas.label("Metal2", landing_x - PAD // 2, input_y - PAD // 2, landing_x + PAD // 2, input_y + PAD // 2, phase)

    # NOR out to the first inverter, first inverter out to the second
    for (driver, _, _), (lower, _, gate_right) in zip(thin[1:3], thin[2:4]):
        drain, target = Canvas.pin(driver, "sd1"), Canvas.pin(lower, "sd1")
        via_x = p.on_grid(target[0][0] - t.METAL_SPACE - 160)
        gate_input(canvas, via_x, input_y, gate_right)
        cut(canvas, "Via1", via_x, input_y)
        canvas.rect("Metal2", drain[0][0], input_y - TRACK // 2, via_x + 150, input_y + TRACK // 2)

    # other half's bottom plate in on the NOR's second gate
    other_y = well + TRACK_Y[OTHER[half]]
    other_x = x0 + column.other_x
    gate_input(canvas, other_x, other_y, other_right)
    drop(canvas, other_x, other_y, "Metal1", "Metal3")
    cut(canvas, "Via3", other_x, other_y)

    # own bottom plate: Metal3 riser to the cap, Metal4 track to the other half
    bottom_x, track_y = x0 + column.bottom_x, well + TRACK_Y[half]
    cut(canvas, "Via2", bottom_x, track_y)
    cut(canvas, "Via3", bottom_x, track_y)
    riser(canvas, bottom_x, track_y - PAD // 2, levels.plate - PAD // 2)

    # first inverter out on Metal4 over the NMOS row, to the pull-down and pass gates
    first_x, first_y = x0 + column.first_x, well + FIRST_Y
    cut(canvas, "Via2", first_x, first_y)
    to_track(canvas, first_x, first_y)
    track_x = (first_x, x0 + column.pull_x, x0 + column.pass_x)
    canvas.rect("Metal4", min(track_x) - PAD // 2, first_y - TRACK // 2, max(track_x) + PAD // 2, first_y + TRACK // 2)

    # thin PMOS implant, avdd well and its tap on the rail
    pmos_top = levels.pmos + max(params[1]["w"] for params in column.stages)
    left, right = x0 + column.stage_x[0], x0 + column.lv_right
    canvas.rect("pSD", left - t.PSD_ACTIV, well, right + t.PSD_ACTIV, pmos_top + t.PSD_GATE_END)
    ntap = canvas.place(p.TAP, dict(kind="n", length=right - left + 140, height=t.NTAP_WIDTH),
                        left - 70, levels.ntap, f"{name}_avdd_tap")
    tap = Canvas.pin(ntap, "tap")
    canvas.rect("Metal1", tap[0][0], levels.rail, tap[1][0], tap[0][1] + 10)
    canvas.stack("Metal1", "Metal2", tap[0][0], levels.rail, tap[1][0], levels.rail + RAIL)
    canvas.rect("NWell", left - t.NWELL_PACTIV, well, right + t.NWELL_PACTIV,
                levels.ntap + t.NTAP_WIDTH + t.NWELL_NTAP)

    thick_devices(canvas, column, levels, x0, half, name)
    cap(canvas, column, levels, x0, name)


def thick_devices(canvas, column, levels, x0, half, name):
    well = levels.well
    hv_x = x0 + column.hv_x
    pull     = canvas.place(p.MOS, column.pull, hv_x, well - N_CHANNEL - column.pull["w"], f"{name}_pull")
    transfer = canvas.place(p.MOS, column.transfer, hv_x, levels.pmos, f"{name}_pass")
    charger  = canvas.place(p.MOS, column.charger, x0 + column.charger_x, levels.pmos, f"{name}_charge")
    drain_x  = drain_link(canvas, pull, transfer)

    # pull-down gate from the first inverter
    gate = Canvas.pin(pull, "gate")
    pull_x, pull_y = x0 + column.pull_x, gate[1][1] - LANDING // 2
    gate_input(canvas, pull_x, pull_y, gate[1][0])
    drop(canvas, pull_x, pull_y, "Metal1", "Metal3")
    riser(canvas, pull_x, pull_y, well + FIRST_Y)
    to_track(canvas, pull_x, well + FIRST_Y)

    # pass gate from the first inverter too, on the same Metal4 track
    gate = Canvas.pin(transfer, "gate")
    pass_x = x0 + column.pass_x
    gate_input(canvas, pass_x, levels.gate, gate[1][0])
    drop(canvas, pass_x, levels.gate, "Metal1", "Metal3")
    riser(canvas, pass_x, levels.gate, well + FIRST_Y)
    to_track(canvas, pass_x, well + FIRST_Y)

    # charger gate on the half's gate net, where the switch-row riser lands
    gate_x = x0 + column.gate_x
    pad(canvas, "Metal1", gate_x, levels.gate, LANDING, LANDING)
    cut(canvas, "Via1", gate_x, levels.gate)
    canvas.rect("Metal2", drain_x - 110, levels.gate - TRACK // 2, gate_x + 150, levels.gate + TRACK // 2)

    # sources: pull-down to the substrate tap, pass and charger to the top-plate tap, charger drain to the rail
    source = Canvas.pin(pull, "sd0")
    canvas.rect("Metal1", source[0][0], levels.tap + TAP_HEIGHT - 200, source[1][0], source[0][1] + 10)
    for device in (transfer, charger):
        source = Canvas.pin(device, "sd0")
        canvas.rect("Metal1", source[0][0], source[1][1] - 10, source[1][0], levels.ntap + 100)
    _, charge_y = strip_via(canvas, charger, 1, "high")
    box = Canvas.pin(charger, "sd1")
    canvas.rect("Metal2", box[0][0], charge_y - 150, box[1][0], levels.rail + 10)

    # top-plate well, its tap, implant and thick oxide
    right  = x0 + column.half_width
    hv_top = levels.pmos + max(column.transfer["w"], column.charger["w"])
    canvas.place(p.TAP, dict(kind="n", length=right - hv_x, height=t.NTAP_WIDTH), hv_x, levels.ntap, f"{name}_top_tap")
    ntap_top = levels.ntap + t.NTAP_WIDTH
    canvas.rect("pSD", hv_x - t.PSD_ACTIV, well, right + t.PSD_ACTIV, hv_top + t.PSD_GATE_END_HV)
    canvas.rect("NWell", hv_x - t.NWELL_PACTIV_HV, well, right + t.NWELL_PACTIV_HV, ntap_top + t.NWELL_NTAP_HV)
    canvas.rect("ThickGateOx", hv_x - t.TGO_GATE, well - N_CHANNEL - column.pull["w"] - t.TGO_GATE,
                right + t.TGO_GATE, ntap_top + t.TGO_GATE)


def cap(canvas, column, levels, x0, name):
    """Cap over its half, top plate down to the top-plate tap, bottom plate across to its riser."""
    cap_x = x0 + column.cap_x
    canvas.place(p.MIM, dict(side=column.side), cap_x, levels.mim, f"{name}_cap")
    top_x = x0 + column.top_x
    canvas.stack("Metal1", "TopMetal1", top_x - STACK // 2, levels.ntap, top_x + STACK // 2, levels.ntap + STACK)
    canvas.rect("TopMetal1", top_x - STACK // 2, levels.ntap, top_x + STACK // 2, levels.mim + column.inset + 10)

    plate_x0, plate_x1 = cap_x - t.MIM_METAL5, cap_x + column.side + t.MIM_METAL5
    bottom_x = x0 + column.bottom_x
    drop(canvas, bottom_x, levels.plate - PAD // 2, "Metal3", "Metal5")
    canvas.rect("Metal5", min(bottom_x - PAD // 2, plate_x1 - PAD), levels.plate - PAD,
                max(bottom_x + PAD // 2, plate_x0 + PAD), levels.plate + 10)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def place_columns(columns):
    """Column origins: each kind of neighbour keeps its own gap."""
    origins = [EDGE - columns[0].left]
    for before, after in zip(columns, columns[1:]):
        needed = [origins[-1] + before.spans[kind][0][1] + gap - after.spans[kind][0][0]
                  for kind, (_, gap) in after.spans.items()]
        origins.append(up(max(needed)))
    return origins


def draw(sizing):
    canvas  = Canvas("dlsar_switch")
    columns = [Column(nets, sizing["switch"][nets[0]], sizing["boost"][nets[0]]) for nets in SWITCHES]
    levels  = Levels(columns)
    origins = place_columns(columns)
    width   = up(origins[-1] + columns[-1].right + EDGE, 2 * t.GRID_NM)

    for column, x0 in zip(columns, origins):
        switch_row(canvas, column, levels, x0)

        # half a boosts the switch gate and takes phase_b at its NOR, half b the dummy gate
        halves = {"a": x0, "b": x0 + column.half_b}
        booster_half(canvas, column, levels, halves["a"], "a", column.phase_b)
        booster_half(canvas, column, levels, halves["b"], "b", column.phase)

        # bottom plates across to the other half's NOR
        for half, x in halves.items():
            other = halves[OTHER[half]]
            ends = [x + column.bottom_x, other + column.other_x]
            y = levels.well + TRACK_Y[half]
            canvas.rect("Metal4", min(ends) - PAD // 2, y - TRACK // 2, max(ends) + PAD // 2, y + TRACK // 2)

    # substrate tap on avss, avdd rail
    ptap = canvas.place(p.TAP, dict(kind="p", length=width - 2 * EDGE, height=TAP_HEIGHT), EDGE, levels.tap, "ptap")
    box = Canvas.pin(ptap, "tap")
    canvas.label("Metal1", box[0][0], box[0][1], box[0][0] + 1000, box[1][1], "avss")
    canvas.rect("Metal2", EDGE, levels.rail, width - EDGE, levels.rail + RAIL)
    canvas.label("Metal2", EDGE, levels.rail, EDGE + 1000, levels.rail + RAIL, "avdd")
    return canvas
