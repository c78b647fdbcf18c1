# ==============================================================================
# comparator.py    dlsar_comparator layout: trimmed two-stage dynamic comparator
# ==============================================================================
import functools
import math
import statistics

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import UserDefinedTemplate

from . import primitives as p
from . import tech as t
from .canvas import Canvas
from .switch import cut, up

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------
EDGE         = 1000
DEVICE_GAP   = 420     # diffusions in a row
SWITCH_GAP   = 300     # diffusions in a switch group, Act.b and M1.b with room
GROUP_GAP    = 800     # switch groups
PTAP_HEIGHT  = 800
TRACK_PITCH  = 510     # Metal2 tracks, 300 wide
TRACK_GAP    = 600     # via centres of two nets on one track
SHORTEST     = 300     # via centres at the ends of a track, for Mn.d
COLUMN_PITCH = 600     # Metal3 columns, 300 wide
STRIP        = 220     # Metal1 from a gate bar to its track
LANDING      = 150     # Metal1 and Metal2 beyond a via centre
GATE_STEP    = 300     # first gate track beyond the poly bar centre
LABEL        = 1000

# nets routed alike: mirrored columns with no neighbour, tracks of one span nested about a centre
MATCHED = (("inn", "inp"), ("da", "db"), ("qa", "qb"), ("oa", "ob"))

# pairs whose inner half carries its Metal1 on to the outer half's track; da and db swap sides from zone to zone instead
RISERS  = (("qa", "qb"),)
PARTNER = {net: other for pair in RISERS for net, other in (pair, pair[::-1])}

# the dummies' avdd track between the inputs, so that both couple to it alike
BETWEEN = {("inn", "inp"): "avdd"}

# Metal2 on past the end of a track between the stages, on the lighter half of a pair whose neighbours cannot be
# mirrored: qb passes the ends of oa and ob, and ob runs beside e2, e1 and en_b. Lengths (nm) set from the extracted cell.
STUBS = {"qa": 3400, "oa": 4200}

# contact heads on diffusions too narrow for a contact
NARROW_W  = t.CONT + 2 * t.CONT_ACTIV
HEAD_GATE = t.POLY_ACTIV    # Gat.d between a head and the gate's end cap

# ------------------------------------------------------------------------------
# Clearances between stacked rows and rails
# ------------------------------------------------------------------------------
CLEARANCE = {
    ("metal", "metal"): t.METAL_WIDE,      # M1.e and Mn.e beside the rails
    ("activ", "activ"): 210,               # Act.b
    ("poly",  "activ"): t.POLY_ACTIV,      # Gat.d
    ("poly",  "poly"):  180,               # Gat.b
    ("psd",   "ntap"):  30,                # pSD.d1
    ("psd",   "ndiff"): t.PSD_GATE_END,    # pSD.j
    ("nwell", "ndiff"): t.NWELL_NACTIV,    # NW.d
    ("nwell", "ptap"):  t.NWELL_NTAP,      # NW.f
}
LAYER_CATEGORY = {"GatPoly": "poly", "pSD": "psd", "NWell": "nwell", "Metal1": "metal"}
ACTIV_CATEGORY = {"n": "ndiff", "ntap": "ntap", "ptap": "ptap"}


def categorised(elements, kind, dy):
    """(category, y0, y1) of every element that a clearance looks at."""
    for element in elements.values():
        layer = element.layer[0]
        (_, y0), (_, y1) = np.asarray(element.xy).tolist()
        if layer == "Activ":
            yield "activ", y0 + dy, y1 + dy
            if kind in ACTIV_CATEGORY:
                yield ACTIV_CATEGORY[kind], y0 + dy, y1 + dy
        elif layer in LAYER_CATEGORY:
            yield LAYER_CATEGORY[layer], y0 + dy, y1 + dy


def profile(boxes):
    """Lowest and highest y of each category."""
    low, high = {}, {}
    for category, y0, y1 in boxes:
        low[category]  = min(low.get(category, y0), y0)
        high[category] = max(high.get(category, y1), y1)
    return low, high


def rise(below, above):
    """Least height of the upper origin over the lower one that keeps every clearance."""
    needed = -math.inf
    for (first, second), space in CLEARANCE.items():
        for lower, upper in ((first, second), (second, first)):
            if lower in below and upper in above:
                needed = max(needed, below[lower] + space - above[upper])
    return up(needed)


def bounds(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


# ------------------------------------------------------------------------------
# Narrow MOS: the channel between two contact heads
# ------------------------------------------------------------------------------
def narrow_shapes(params):
    kind, w, fingers, length = params["kind"], params["w"], params["fingers"], params["l"]
    low = params.get("gate_side", "low") == "low"
    _, psd_end, nwell = p.mos_oxide(params)
    pitch   = NARROW_W + 2 * HEAD_GATE + length
    width   = fingers * pitch + NARROW_W
    head_y0 = p.on_grid((w - NARROW_W) // 2)
    head_y1 = head_y0 + NARROW_W
    elements, pins = {}, {}

    # channel, heads and their strips
    elements["channel"] = p.box("Activ", 0, 0, width, w)
    cont_y   = head_y0 + t.CONT_ACTIV
    strip_y0 = p.on_grid(cont_y + t.CONT // 2 - p.STRIP_MIN // 2)
    for strip in range(fingers + 1):
        x = strip * pitch
        elements[f"head_{strip}"] = p.box("Activ", x, head_y0, x + NARROW_W, head_y1)
        elements[f"cont_{strip}"] = p.box("Cont", x + 70, cont_y, x + 230, cont_y + t.CONT)
        strip_box = [x + 40, strip_y0, x + 260, strip_y0 + p.STRIP_MIN]
        elements[f"strip_{strip}"] = p.box("Metal1", *strip_box)
        pins[f"sd{strip}"] = Pin(xy=[strip_box[:2], strip_box[2:]], layer=["Metal1", "pin"], netname=f"sd{strip}")

    # gates and their bar, clear of the heads
    if low:
        bar_y0, bar_y1 = head_y0 - p.GATE_BAR_GAP - p.GATE_BAR_HEIGHT, head_y0 - p.GATE_BAR_GAP
        gate_y0, gate_y1 = bar_y0, w + t.GATE_END
    else:
        bar_y0, bar_y1 = head_y1 + p.GATE_BAR_GAP, head_y1 + p.GATE_BAR_GAP + p.GATE_BAR_HEIGHT
        gate_y0, gate_y1 = -t.GATE_END, bar_y1
    gate_x0s = [strip * pitch + NARROW_W + HEAD_GATE for strip in range(fingers)]
    contacts = [p.on_grid(x0 + length // 2 - t.CONT // 2) for x0 in gate_x0s]
    bar_cont_y = (bar_y0 + bar_y1) // 2 - t.CONT // 2
    for index, (x0, contact) in enumerate(zip(gate_x0s, contacts)):
        elements[f"gate_{index}"] = p.box("GatPoly", x0, gate_y0, x0 + length, gate_y1)
        elements[f"gate_cont_{index}"] = p.box("Cont", contact, bar_cont_y, contact + t.CONT, bar_cont_y + t.CONT)
    elements["poly_bar"] = p.box("GatPoly", min(gate_x0s[0], contacts[0] - t.CONT_POLY), bar_y0,
                                 max(gate_x0s[-1] + length, contacts[-1] + t.CONT + t.CONT_POLY), bar_y1)
    middle = (bar_y0 + bar_y1) // 2
    gate_box = [contacts[0] - t.METAL1_END, middle - 100, contacts[-1] + t.CONT + t.METAL1_END, middle + 100]
    elements["gate_metal"] = p.box("Metal1", *gate_box)
    pins["gate"] = Pin(xy=[gate_box[:2], gate_box[2:]], layer=["Metal1", "pin"], netname="gate")

    # implant and well of the PMOS
    if kind == "p":
        top    = head_y1 + psd_end if low else bar_y1 + t.CONT_POLY
        bottom = bar_y0 - t.CONT_POLY if low else head_y0 - psd_end
        elements["psd"]   = p.box("pSD", -t.PSD_ACTIV, bottom, width + t.PSD_ACTIV, top)
        elements["nwell"] = p.box("NWell", -nwell, min(bottom, head_y0 - nwell), width + nwell,
                                  max(top, head_y1 + nwell))
    return elements, pins


def narrow_bbox(params):
    activ = [element.xy for element in narrow_shapes(params)[0].values() if element.layer[0] == "Activ"]
    return np.array(bounds([[*box[0], *box[1]] for box in activ])).reshape(2, 2)


def narrow_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    elements, pins = narrow_shapes(params)
    corner, far = narrow_bbox(params)
    return p.virtual(name, f"narrow_{params['kind']}", elements, pins, (far - corner).tolist(), params)


NARROW = UserDefinedTemplate(bbox_func=narrow_bbox, pins_func=lambda params: narrow_shapes(params)[1],
                             generate_func=narrow_generate, name="narrow")


@functools.lru_cache(maxsize=None)
def shapes(narrow, *params):
    """Elements and pins of one device; the rows repeat a few sizes many times."""
    return (narrow_shapes if narrow else p.mos_shapes)(dict(params))


# ------------------------------------------------------------------------------
# Devices, zones, rows and rails
# ------------------------------------------------------------------------------
class Device:
    def __init__(self, name, kind, w, length, strips, gate, fingers=1):
        if len(strips) != fingers + 1:
            raise ValueError(f"dlsar_comparator: {name} has {fingers} fingers and {len(strips)} strip nets")
        self.name, self.kind = name, kind
        self.params = dict(kind=kind, w=w, l=length, fingers=fingers, oxide="thin")
        self.strips, self.gate = strips, gate
        self.x, self.y, self.local = 0, 0, 0

    def orient(self, gate_side):
        self.params["gate_side"] = gate_side
        narrow = self.params["w"] < NARROW_W
        self.template = NARROW if narrow else p.MOS
        self.elements, self.pins = shapes(narrow, *sorted(self.params.items()))
        self.width = up(max(int(element.xy[1][0]) for element in self.elements.values() if element.layer[0] == "Activ"))
        contact = np.asarray(self.elements[f"gate_cont_{self.params['fingers'] // 2}"].xy).tolist()
        self.gate_x = (contact[0][0] + contact[1][0]) // 2
        self.bar = int(np.asarray(self.pins["gate"].xy)[:, 1].sum()) // 2

    def strip(self, index, key):
        """x of a strip's centre, or the y of one of its ends, in the device's frame."""
        (x0, y0), (x1, y1) = np.asarray(self.pins[f"sd{index}"].xy).tolist()
        return {"x": (x0 + x1) // 2, "low": y0, "high": y1}[key]

    def box(self, layer):
        """Bounding box of one layer of the placed device."""
        x0, y0, x1, y1 = bounds([[*element.xy[0], *element.xy[1]] for element in self.elements.values()
                                 if element.layer[0] == layer])
        return x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y


class Zone:
    """A band of Metal2 tracks beside a row, or a rail; nets meet their Metal3 columns here."""

    def __init__(self, x0, x1, rail=None):
        self.x0, self.x1, self.rail = x0, x1, rail
        self.terminals = []
        self.spans, self.tracks = {}, {}
        self.count = 0
        self.index = None
        self.fixed = None
        self.track_y = None
        self.tie = None
        self.stubs = {}

    @property
    def adjacent(self):
        return self.tie.net if self.tie is not None else None

    def y(self, net):
        return self.fixed if self.rail is not None else self.track_y(self.tracks[net])

    def reach(self, net):
        """y of the track farther from the row, of a net and of its matched partner.

        A stacked pair puts one net on an inner track, so its Metal1 runs on past its via to the partner's track
        and both nets carry the same Metal1 over the same tracks.
        """
        partner = PARTNER.get(net)
        if partner not in self.tracks:
            return self.y(net)
        return self.track_y(max(self.tracks[net], self.tracks[partner]))


class Terminal:
    def __init__(self, device, pin, net, zone):
        self.device, self.pin, self.net, self.zone = device, pin, net, zone
        self.direct = pin != "gate" and net == zone.adjacent

    @property
    def x(self):
        if self.pin == "gate":
            return self.device.x + self.device.gate_x
        return self.device.x + self.device.strip(int(self.pin[2:]), "x")


class Row:
    """Devices on one baseline; facing is the way their strips run, the gates run the other way."""

    def __init__(self, facing, core, left=(), right=()):
        self.facing = facing
        self.left, self.core, self.right = list(left), list(core), list(right)
        self.devices = self.left + self.core + self.right
        self.sign = 1 if facing == "up" else -1
        self.origin = 0
        for device in self.devices:
            device.orient("low" if facing == "up" else "high")
            device.local = 0 if facing == "up" else -up(device.params["w"])

    def zones(self, x0, x1):
        self.gate_zone, self.strip_zone = Zone(x0, x1), Zone(x0, x1)
        return [self.gate_zone, self.strip_zone][::self.sign]

    def terminals(self):
        for device in self.devices:
            for index, net in enumerate(device.strips):
                self.strip_zone.terminals.append(Terminal(device, f"sd{index}", net, self.strip_zone))
            self.gate_zone.terminals.append(Terminal(device, "gate", device.gate, self.gate_zone))

    def track_origins(self):
        """First gate track and first strip track, in the row's frame."""
        if self.facing == "up":
            gate = min(device.local + device.bar for device in self.devices) - GATE_STEP
            lowest = max(device.local + device.strip(0, "low") for device in self.devices)
            return gate, up(max(lowest + LANDING, gate + TRACK_PITCH))
        gate = max(device.local + device.bar for device in self.devices) + GATE_STEP
        highest = min(device.local + device.strip(0, "high") for device in self.devices)
        return gate, -up(-min(highest - LANDING, gate - TRACK_PITCH))

    def set_tracks(self):
        gate, strip = self.track_origins()
        self.gate_zone.track_y  = lambda index: self.origin + gate - self.sign * index * TRACK_PITCH
        self.strip_zone.track_y = lambda index: self.origin + strip + self.sign * index * TRACK_PITCH

    def profile(self):
        boxes = []
        for device in self.devices:
            boxes += categorised(device.elements, device.kind, device.local)
        gate, strip = self.track_origins()
        for zone, first, step in ((self.gate_zone, gate, -self.sign), (self.strip_zone, strip, self.sign)):
            last = first + step * max(zone.count - 1, 0) * TRACK_PITCH
            boxes.append(("metal", min(first, last) - LANDING, max(first, last) + LANDING))
        return profile(boxes)


class Rail:
    """Well or substrate tap under a Metal2 rail."""

    def __init__(self, name, net, kind, x0, x1):
        self.name, self.net, self.kind, self.x0 = name, net, kind, x0
        self.params = dict(kind=kind, length=x1 - x0, height=t.NTAP_WIDTH if kind == "n" else PTAP_HEIGHT)
        self.elements, pins = p.tap_shapes(self.params)
        self.metal = np.asarray(pins["tap"].xy).tolist()
        self.zone = Zone(x0, x1, rail=net)
        self.origin = 0

    def profile(self):
        return profile(categorised(self.elements, f"{self.kind}tap", 0))

    def box(self):
        (x0, y0), (x1, y1) = self.metal
        return self.x0 + x0, self.origin + y0, self.x0 + x1, self.origin + y1


# ------------------------------------------------------------------------------
# Schematic: the rows of dlsar_comparator
# ------------------------------------------------------------------------------
def drawn(value_um):
    """A device size in nm on the kit's 5 nm grid.

    Sizes keep 5 nm steps, because the 10 nm placement grid would draw the 0.215 um unit 2% wide and LVS allows 1%.
    """
    return 5 * round(value_um * 200)


def alternating(fingers, net, outer):
    return [outer if strip % 2 == 0 else net for strip in range(fingers + 1)]


def centroid(count):
    """A B B A A B B A: both halves of the pair about one centre."""
    order = []
    for index in range(count):
        order += ["a", "b"] if index % 2 == 0 else ["b", "a"]
    return order


class Plan:
    """Rows bottom to top: pair, trim inverters, both stages, gate switches, trim sources."""

    def __init__(self, sizing):
        entry = sizing["comparator"]
        self.size = {key: drawn(value) for key, value in entry.items() if key.endswith("_um")}
        self.bits = int(entry["trim_bits"])
        self.source = self.sources(entry)
        self.steer, self.trim_n = self.steering()
        self.pair = self.input_pair(int(entry["pair_fingers"]))
        self.core_n = self.nmos()
        self.core_p = self.pmos(int(entry["tail_fingers"]), int(entry["mirror_fingers"]))

        self.place_x()
        self.stack = [
            Rail("tail_tap", "tail", "n", self.pair_x0, self.pair_x1),
            self.pair,
            self.trim_n,
            Rail("avss_tap", "avss", "p", EDGE, self.x1),
            self.core_n,
            self.core_p,
            Rail("avdd_tap", "avdd", "n", EDGE, self.x1),
            self.steer,
            self.source,
            Rail("source_tap", "avdd", "n", EDGE, self.x1),
        ]

    def ports(self):
        trims = [f"trim{bit}" for bit in reversed(range(self.bits))]
        return ["inp", "inn", "en_b", "out", *trims, "search", "enable", "avdd", "avss"]

    def sources(self, entry):
        """Trim sources mirrored about the search unit and the vbt diode, those on da to the left."""
        size, unit_l = self.size, self.size["unit_l_um"]
        widths = [drawn(entry["unit_w_um"] * 2 ** bit) for bit in range(self.bits)]
        left  = [Device("xmtc", "p", size["decouple_w_um"], size["decouple_l_um"], ["avdd", "avdd"], "vbt")]
        left += [Device(f"xmua{bit}", "p", widths[bit], unit_l, ["avdd", "da"], f"ga{bit}")
                 for bit in reversed(range(self.bits))]
        right = [Device(f"xmub{bit}", "p", widths[bit], unit_l, ["db", "avdd"], f"gb{bit}") for bit in range(self.bits)]
        centre = [Device("xmh", "p", size["unit_w_um"], unit_l, ["da", "avdd"], "gh"),
                  Device("xmtr", "p", size["trim_diode_w_um"], unit_l, ["avdd", "vbt"], "vbt")]
        return Row("up", centre, left, right)

    def steering(self):
        """Gate switches of each bit beside its inverter: the search bit on the axis, the others alternating out,
        their inverters outermost."""
        size = self.size
        thin, steer = size["lv_l_um"], size["steer_w_um"]
        gate_n, gate_p = size["gate_nmos_um"], size["gate_pmos_um"]
        self.search = [Device("xmip",  "p", gate_p, thin, ["avdd", "search_b"], "search"),
                       Device("xmsho", "p", steer,  thin, ["vbt", "gh"], "search_b"),
                       Device("xmshf", "p", steer,  thin, ["gh", "avdd"], "search")]
        inverters = {"xmip": Device("xmin", "n", gate_n, thin, ["avss", "search_b"], "search")}
        groups = []
        for bit in range(self.bits):
            trim, inverse, a, b = f"trim{bit}", f"trim{bit}_b", f"ga{bit}", f"gb{bit}"
            groups.append([Device(f"xmi{bit}p",  "p", gate_p, thin, ["avdd", inverse], trim),
                           Device(f"xmsa{bit}o", "p", steer,  thin, ["vbt", a], inverse),
                           Device(f"xmsa{bit}f", "p", steer,  thin, [a, "avdd"], trim),
                           Device(f"xmsb{bit}f", "p", steer,  thin, ["avdd", b], inverse),
                           Device(f"xmsb{bit}o", "p", steer,  thin, [b, "vbt"], trim)])
            inverters[f"xmi{bit}p"] = Device(f"xmi{bit}n", "n", gate_n, thin, ["avss", inverse], trim)
        self.left_groups  = groups[0::2][::-1]
        self.right_groups = [group[::-1] for group in groups[1::2]]
        self.groups = self.left_groups + [self.search] + self.right_groups
        self.inverters = inverters
        steering = Row("down", [device for group in self.groups for device in group])
        return steering, Row("up", list(inverters.values()))

    def input_pair(self, fingers):
        """Common-centroid pair in the tail well, a held-off dummy at each end."""
        w, length = self.size["pair_w_um"], self.size["pair_l_um"]
        devices, count = [Device("xm1d0", "p", w, length, ["tail", "tail"], "avdd")], {"a": 0, "b": 0}
        for half in centroid(fingers):
            drain, gate = ("da", "inn") if half == "a" else ("db", "inp")
            devices.append(Device(f"xm1{half}n{count[half]}", "p", w, length, ["tail", drain], gate))
            count[half] += 1
        devices.append(Device("xm1d1", "p", w, length, ["tail", "tail"], "avdd"))
        return Row("down", devices)

    def nmos(self):
        """Both stages' NMOS mirrored about the axis; bias sinks and output chain to the left."""
        size = self.size
        thin, delay, gate_n = size["lv_l_um"], size["delay_l_um"], size["gate_nmos_um"]
        latch_w, latch_l, clamp_w = size["latch_w_um"], size["latch_l_um"], size["clamp_w_um"]
        reset_w, second_w = size["second_reset_w_um"], size["second_latch_w_um"]
        sink_w, sink_l = size["sink_w_um"], size["sink_l_um"]
        core = [Device("xm9a", "n", reset_w, thin, ["avss", "qa"], "e2"),
                Device("xm8a", "n", second_w, thin, ["avss", "qa"], "qb"),
                Device("xm2a", "n", latch_w, latch_l, ["avss", "da"], "db"),
                Device("xm3a", "n", clamp_w, thin, ["avss", "da"], "en_b"),
                Device("xm0",  "n", size["recovery_w_um"], thin, ["da", "db"], "en_b"),
                Device("xm3b", "n", clamp_w, thin, ["db", "avss"], "en_b"),
                Device("xm2b", "n", latch_w, latch_l, ["db", "avss"], "da"),
                Device("xm8b", "n", second_w, thin, ["qb", "avss"], "qa"),
                Device("xm9b", "n", reset_w, thin, ["qb", "avss"], "e2")]
        left = [Device("xmset", "n", size["setter_w_um"], size["setter_l_um"], ["avss", "vbp"], "enable"),
                Device("xmtd", "n", sink_w, sink_l, ["avss", "vbn"], "vbn"),
                Device("xmts", "n", sink_w, sink_l, ["avss", "vbt"], "vbn"),
                Device("xmo3n", "n", size["out_nmos_um"], thin, ["avss", "out"], "oc"),
                Device("xmo2n", "n", gate_n, thin, ["avss", "oc"], "oa"),
                Device("xmo1an", "n", gate_n, thin, ["avss", "oa"], "qa")]
        right = [Device("xmo1bn", "n", gate_n, thin, ["ob", "avss"], "qb"),
                 Device("xmo2dn", "n", gate_n, thin, ["od", "avss"], "ob"),
                 Device("xmd1n", "n", gate_n, delay, ["e1", "avss"], "en_b"),
                 Device("xmd2n", "n", gate_n, delay, ["e2", "avss"], "e1")]
        return Row("down", core, left, right)

    def pmos(self, tail, mirror):
        """Second-stage PMOS on the axis; tail source, bias and output chain to the left."""
        size = self.size
        thin, delay, gate_p = size["lv_l_um"], size["delay_l_um"], size["gate_pmos_um"]
        tail_w, tail_l = size["tail_w_um"], size["tail_l_um"]
        input_w, input_l = size["second_input_w_um"], size["second_input_l_um"]
        core = [Device("xm6a", "p", input_w, input_l, ["qa", "p2"], "da"),
                Device("xm7",  "p", size["second_tail_w_um"], thin, ["p2", "avdd"], "e2"),
                Device("xm6b", "p", input_w, input_l, ["p2", "qb"], "db")]
        left = [Device("xmcap", "p", size["decouple_w_um"], size["decouple_l_um"], ["avdd", "avdd"], "vbp"),
                Device("xmtn", "p", tail_w, tail_l, alternating(tail, "tail", "avdd"), "vbp", fingers=tail),
                Device("xmbn", "p", tail_w, tail_l, alternating(mirror, "vbp", "avdd"), "vbp", fingers=mirror),
                Device("xmtb", "p", size["tap_w_um"], tail_l, ["avdd", "vbn"], "vbp"),
                Device("xmo3p", "p", size["out_pmos_um"], thin, ["avdd", "out"], "oc"),
                Device("xmo2p", "p", gate_p, thin, ["avdd", "oc"], "oa"),
                Device("xmo1ap", "p", gate_p, thin, ["avdd", "oa"], "qa")]
        right = [Device("xmo1bp", "p", gate_p, thin, ["ob", "avdd"], "qb"),
                 Device("xmo2dp", "p", gate_p, thin, ["od", "avdd"], "ob"),
                 Device("xmd1p", "p", gate_p, delay, ["e1", "avdd"], "en_b"),
                 Device("xmd2p", "p", gate_p, delay, ["e2", "avdd"], "e1")]
        return Row("up", core, left, right)

    # --------------------------------------------------------------------------
    # x: the mirrored rows and the gate switches about one axis
    # --------------------------------------------------------------------------
    def place_x(self):
        mirrored = (self.core_n, self.core_p, self.pair, self.source)
        switches = width(self.search, SWITCH_GAP) // 2 + sum(width(group, SWITCH_GAP) + GROUP_GAP
                                                             for group in self.left_groups)
        self.axis = up(EDGE + max([width(row.left) + DEVICE_GAP + width(row.core) // 2 for row in mirrored] +
                                  [switches]))
        for row in mirrored:
            start = p.on_grid(self.axis - width(row.core) // 2)
            end = pack(row.core, start)
            pack(row.right, end + DEVICE_GAP)
            pack(row.left, start - DEVICE_GAP - width(row.left))
        self.pair_x0 = self.pair.devices[0].x - t.NWELL_PACTIV
        self.pair_x1 = self.pair.devices[-1].x + self.pair.devices[-1].width + t.NWELL_PACTIV

        # switch groups out from the search group, inverters below their PMOS
        x = p.on_grid(self.axis - width(self.search, SWITCH_GAP) // 2)
        end = pack(self.search, x, SWITCH_GAP)
        for group in reversed(self.left_groups):
            x -= GROUP_GAP + width(group, SWITCH_GAP)
            pack(group, x, SWITCH_GAP)
        for group in self.right_groups:
            end = pack(group, end + GROUP_GAP, SWITCH_GAP)
        for device in self.steer.devices:
            if device.name in self.inverters:
                self.inverters[device.name].x = device.x

        rows = (self.core_n, self.core_p, self.pair, self.steer, self.trim_n, self.source)
        self.x1 = up(max(device.x + device.width for row in rows for device in row.devices) + t.NWELL_PACTIV)


def width(devices, gap=DEVICE_GAP):
    return sum(device.width for device in devices) + gap * max(len(devices) - 1, 0)


def pack(devices, x, gap=DEVICE_GAP):
    for device in devices:
        device.x = x
        x += device.width + gap
    return x - gap


# ------------------------------------------------------------------------------
# Routing: one Metal3 column per net joins its tracks in every zone
# ------------------------------------------------------------------------------
class Router:
    def __init__(self, plan):
        self.plan = plan
        self.zones = []
        for element in plan.stack:
            if isinstance(element, Rail):
                self.zones.append(element.zone)
            else:
                self.zones += element.zones(EDGE, plan.x1)
        for index, zone in enumerate(self.zones):
            zone.index = index

        # power strips tied to adjacent rails
        for index, element in enumerate(plan.stack):
            if isinstance(element, Rail):
                for neighbour, facing in ((index - 1, "up"), (index + 1, "down")):
                    row = plan.stack[neighbour] if 0 <= neighbour < len(plan.stack) else None
                    if isinstance(row, Row) and row.facing == facing:
                        row.strip_zone.tie = element
        for element in plan.stack:
            if isinstance(element, Row):
                element.terminals()

        # zones and terminals of each net
        self.presence = {}
        for zone in self.zones:
            for terminal in zone.terminals:
                if not terminal.direct:
                    self.presence.setdefault(terminal.net, {}).setdefault(zone, []).append(terminal.x)
        rails = {}
        for zone in self.zones:
            if zone.rail is not None:
                rails.setdefault(zone.rail, []).append(zone)
        for net, zones in rails.items():
            if net in self.presence or len(zones) > 1:
                for zone in zones:
                    self.presence.setdefault(net, {})[zone] = []
        ports = plan.ports()
        self.presence = {net: where for net, where in self.presence.items()
                         if len(where) > 1 or len(next(iter(where.values()))) > 1 or net in ports}

        self.columns, self.taken = {}, {}
        self.place_columns()
        self.pack_tracks()
        self.place_stubs(plan.core_n.gate_zone)

    # --------------------------------------------------------------------------
    # Columns
    # --------------------------------------------------------------------------
    def slots(self, zones):
        """Column positions inside every zone given, on a grid mirrored about the axis."""
        low  = max(zone.x0 for zone in zones) + COLUMN_PITCH // 2
        high = min(zone.x1 for zone in zones) - COLUMN_PITCH // 2
        x = self.plan.axis + COLUMN_PITCH // 2
        x -= (x - low) // COLUMN_PITCH * COLUMN_PITCH
        while x <= high:
            yield x
            x += COLUMN_PITCH

    def free(self, x, reach):
        return all(reach[1] < lo or hi < reach[0] for lo, hi in self.taken.get(x, []))

    def clear(self, x, reach):
        """Whether a column and both its neighbours are free over a reach."""
        return all(self.free(side, reach) for side in (x - COLUMN_PITCH, x, x + COLUMN_PITCH))

    def take(self, net, x, reach):
        self.columns[net] = x
        self.taken.setdefault(x, []).append(reach)

    def wanted(self, net):
        points = [x for xs in self.presence[net].values() for x in xs] or [self.plan.axis]
        return statistics.median(points)

    def place_columns(self):
        spread = {net: where for net, where in self.presence.items() if len(where) > 1}
        reach = {net: (min(zone.index for zone in where), max(zone.index for zone in where))
                 for net, where in spread.items()}

        # matched pairs about the axis
        axis = self.plan.axis
        for first, second in MATCHED:
            if first not in spread or second not in spread:
                continue
            others = set(self.slots(spread[second]))
            pairs = [(x, 2 * axis - x) for x in self.slots(spread[first])
                     if x < axis and 2 * axis - x in others and self.clear(x, reach[first])
                     and self.clear(2 * axis - x, reach[second])]
            if not pairs:
                raise ValueError(f"dlsar_comparator: no mirrored Metal3 columns left for {first} and {second}")
            x, mirror = min(pairs, key=lambda pair: (abs(pair[0] - self.wanted(first)) +
                                                     abs(pair[1] - self.wanted(second)), pair))
            for net, column in ((first, x), (second, mirror)):
                self.take(net, column, reach[net])
                for side in (column - COLUMN_PITCH, column + COLUMN_PITCH):
                    self.taken.setdefault(side, []).append(reach[net])

        # nets with the fewest slots first, such as the tail over its own rail, then the longest, near their median
        room = {net: len(list(self.slots(where))) for net, where in spread.items()}
        for net in sorted(spread, key=lambda net: (room[net], reach[net][0] - reach[net][1], net)):
            if net in self.columns:
                continue
            wanted = self.wanted(net)
            for x in sorted(self.slots(spread[net]), key=lambda x: (abs(x - wanted), x)):
                if self.free(x, reach[net]):
                    self.take(net, x, reach[net])
                    break
            else:
                raise ValueError(f"dlsar_comparator: no Metal3 column left for {net}")

    # --------------------------------------------------------------------------
    # Tracks
    # --------------------------------------------------------------------------
    def pack_tracks(self):
        for net, where in self.presence.items():
            for zone, xs in where.items():
                if zone.rail is not None:
                    continue
                points = xs + ([self.columns[net]] if net in self.columns else [])
                lo, hi = min(points), max(points)
                if hi - lo < SHORTEST:
                    lo = p.on_grid((lo + hi - SHORTEST) // 2)
                    hi = lo + SHORTEST
                zone.spans[net] = (lo, hi)

        # other nets beside the trim drains mirrored, so that da and db pass the same neighbours
        axis, zone = self.plan.axis, self.plan.source.strip_zone
        matched = {net for pair in MATCHED for net in pair}
        for net, (lo, hi) in zone.spans.items():
            if net not in matched:
                zone.spans[net] = (min(lo, 2 * axis - hi), max(hi, 2 * axis - lo))

        # matched pairs: those apart side by side on one track, each over the other's mirror; the others stacked
        stacks = {}
        for zone in self.zones:
            stacked, beside = [], []
            for pair in MATCHED:
                first, second = pair
                if first in zone.spans and second in zone.spans:
                    (lo, hi), (other_lo, other_hi) = zone.spans[first], zone.spans[second]
                    mirrored = (min(lo, 2 * axis - other_hi), max(hi, 2 * axis - other_lo))
                    if fits([[mirrored]], 0, (2 * axis - mirrored[1], 2 * axis - mirrored[0])):
                        zone.spans[first] = mirrored
                        zone.spans[second] = (2 * axis - mirrored[1], 2 * axis - mirrored[0])
                        beside.append(pair)
                    else:
                        zone.spans[first] = zone.spans[second] = (min(lo, other_lo), max(hi, other_hi))
                        stacked.append(pair)
            stacks[zone] = stacked, beside

        # each net of the innermost pair on the row side for as long as the other, the longest zones first
        row_side, flipped = {}, set()
        for zone in sorted((zone for zone in self.zones if stacks[zone][0]),
                           key=lambda zone: (length(zone.spans[stacks[zone][0][0][0]]), -zone.index), reverse=True):
            first, second = stacks[zone][0][0]
            if row_side.get(first, 0) > row_side.get(second, 0):
                flipped.add(zone)
                first = second
            row_side[first] = row_side.get(first, 0) + length(zone.spans[first])

        # stacked pairs nested about a free track or the nets between them, beside pairs next
        for zone in self.zones:
            tracks = []
            stacked, beside = stacks[zone]
            if zone in flipped:
                stacked = [(second, first) for first, second in stacked]
            if stacked:
                between = BETWEEN.get(stacks[zone][0][0])
                middle  = [between] if between in zone.spans else []

                # a net across the outer pair runs beside only one half of it, so it goes between the halves, or else
                # beyond the far half past a free track
                beyond, outer = [], zone.spans[stacked[-1][0]]
                for net in sorted(zone.spans, key=lambda net: (zone.spans[net][0], net)):
                    if net in matched or net == between or not overlaps(zone.spans[net], outer):
                        continue
                    if fits([[zone.spans[other] for other in middle]], 0, zone.spans[net]):
                        middle.append(net)
                        continue
                    spans = [[zone.spans[other] for other in nets] for nets in beyond]
                    index = next(index for index in range(len(beyond) + 1) if fits(spans, index, zone.spans[net]))
                    if index == len(beyond):
                        beyond.append([])
                    beyond[index].append(net)

                nested = [[first] for first, _ in reversed(stacked)] + [middle] + [[second] for _, second in stacked]
                if beyond:
                    nested += [[]] + beyond
                for index, nets in enumerate(nested):
                    tracks.append([])
                    for net in nets:
                        put(zone, tracks, net, index)

            for first, second in beside:
                index = next(index for index in range(len(tracks) + 1)
                             if fits(tracks, index, zone.spans[first]) and fits(tracks, index, zone.spans[second]))
                put(zone, tracks, first, index)
                put(zone, tracks, second, index)

            # the rest from the left
            rest = [net for net in zone.spans if net not in zone.tracks]
            for net in sorted(rest, key=lambda net: (zone.spans[net][0], net)):
                put(zone, tracks, net, next(index for index in range(len(tracks) + 1)
                                            if fits(tracks, index, zone.spans[net])))
            zone.count = len(tracks)

    # --------------------------------------------------------------------------
    # Stubs
    # --------------------------------------------------------------------------
    def place_stubs(self, zone):
        """Each stub from the end of its net's track on the side of its column, as far as the track is free."""
        for net, run in STUBS.items():
            if net not in zone.tracks:
                continue
            lo, hi = zone.spans[net]
            others = [zone.spans[other] for other, track in zone.tracks.items()
                      if track == zone.tracks[net] and other != net]
            if self.columns[net] < self.plan.axis:
                span = (max([right + TRACK_GAP for _, right in others if right < lo] + [lo - run]), lo)
            else:
                span = (hi, min([left - TRACK_GAP for left, _ in others if left > hi] + [hi + run]))
            if length(span) > 0:
                zone.stubs[net] = span


def length(span):
    return span[1] - span[0]


def overlaps(span, other):
    return span[0] < other[1] and other[0] < span[1]


def fits(tracks, index, span):
    """Whether a span keeps TRACK_GAP from every span already on a track."""
    lo, hi = span
    return index >= len(tracks) or all(hi + TRACK_GAP <= other[0] or other[1] + TRACK_GAP <= lo
                                       for other in tracks[index])


def put(zone, tracks, net, index):
    while len(tracks) <= index:
        tracks.append([])
    tracks[index].append(zone.spans[net])
    zone.tracks[net] = index


# ------------------------------------------------------------------------------
# Stack: rows and rails from the bottom up, each as low as its clearances allow
# ------------------------------------------------------------------------------
def stack(plan):
    below = None
    for element in plan.stack:
        if isinstance(element, Row):
            element.set_tracks()
        low, high = element.profile()
        element.origin = 0 if below is None else rise(below, low)
        below = {category: y + element.origin for category, y in high.items()}
        if isinstance(element, Rail):
            _, y0, _, y1 = element.box()
            element.zone.fixed = p.on_grid((y0 + y1) // 2)
        else:
            for device in element.devices:
                device.y = element.origin + device.local


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def tap_box(tap, layer):
    (x0, y0), (x1, y1) = np.asarray(tap.native_elements[{"NWell": "nwell", "pSD": "psd"}[layer]].xy).tolist()
    x, y = np.asarray(tap.xy).tolist()
    return x0 + x, y0 + y, x1 + x, y1 + y


def connect(canvas, terminal, y, reach):
    """Metal1 from a strip or a gate bar on to reach, and the Via1 on its track at y."""
    device, x = terminal.device, terminal.x
    low, high = min(y, reach) - LANDING, max(y, reach) + LANDING
    if terminal.pin == "gate":
        bar = device.y + device.bar
        canvas.rect("Metal1", x - STRIP // 2, min(bar, low), x + STRIP // 2, max(bar, high))
    else:
        (x0, y0), (x1, y1) = Canvas.pin(device.instance, terminal.pin)
        canvas.rect("Metal1", x0, min(y0, low), x1, max(y1, high))
    cut(canvas, "Via1", x, y)


def tie(canvas, terminal):
    """Power strip into the middle of its rail, with a Via1 where the rail is Metal2 only."""
    x0, y0, x1, y1 = terminal.zone.tie.box()
    middle = p.on_grid((y0 + y1) // 2)
    (left, low), (right, high) = Canvas.pin(terminal.device.instance, terminal.pin)
    canvas.rect("Metal1", left, min(low, middle), right, max(high, middle))
    if right <= x0 or left >= x1:
        cut(canvas, "Via1", terminal.x, middle)


def wells(canvas, plan, taps):
    rails = [element for element in plan.stack if isinstance(element, Rail)]

    # avdd well from the second stage up to the trim sources
    avdd = [device.box("NWell") for row in (plan.core_p, plan.steer, plan.source) for device in row.devices]
    canvas.rect("NWell", *bounds(avdd + [tap_box(taps[rail.name], "NWell") for rail in rails if rail.net == "avdd"]))

    # tail well of the pair
    canvas.rect("NWell", *bounds([device.box("NWell") for device in plan.pair.devices] +
                                 [tap_box(taps["tail_tap"], "NWell")]))

    # pSD across each PMOS row, so that no gap between devices is left under pSD.b
    for row in (plan.pair, plan.core_p, plan.steer, plan.source):
        canvas.rect("pSD", *bounds(device.box("pSD") for device in row.devices))


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
def draw(sizing):
    canvas = Canvas("dlsar_comparator")
    plan = Plan(sizing)
    router = Router(plan)
    stack(plan)

    # devices and rails
    for row in (element for element in plan.stack if isinstance(element, Row)):
        for device in row.devices:
            device.instance = canvas.place(device.template, device.params, device.x, device.y, device.name)
    rails = [element for element in plan.stack if isinstance(element, Rail)]
    taps = {rail.name: canvas.place(p.TAP, rail.params, rail.x0, rail.origin, rail.name) for rail in rails}
    for rail in rails:
        canvas.stack("Metal1", "Metal2", *rail.box())

    # strips and gates
    for zone in router.zones:
        for terminal in zone.terminals:
            if terminal.direct:
                tie(canvas, terminal)
            elif terminal.net in zone.tracks:
                connect(canvas, terminal, zone.y(terminal.net), zone.reach(terminal.net))

    # Metal2 tracks and Metal3 columns
    tracks = {}
    for zone in router.zones:
        for net, (lo, hi) in zone.spans.items():
            y = zone.y(net)
            box = (lo - LANDING, y - LANDING, hi + LANDING, y + LANDING)
            tracks.setdefault(net, box)
            canvas.rect("Metal2", *box)
        for net, (lo, hi) in zone.stubs.items():
            y = zone.y(net)
            canvas.rect("Metal2", lo - LANDING, y - LANDING, hi + LANDING, y + LANDING)
    for net, x in router.columns.items():
        ys = [zone.y(net) for zone in router.presence[net]]
        canvas.rect("Metal3", x - LANDING, min(ys) - LANDING, x + LANDING, max(ys) + LANDING)
        for y in ys:
            cut(canvas, "Via2", x, y)

    wells(canvas, plan, taps)

    # pins on rails and tracks
    for net in plan.ports():
        rail = next((rail for rail in rails if rail.net == net), None)
        if rail is not None:
            x0, y0, _, y1 = rail.box()
            canvas.label("Metal2", x0, y0, x0 + LABEL, y1, net)
        elif net in tracks:
            canvas.label("Metal2", *tracks[net], net)
        else:
            raise ValueError(f"dlsar_comparator: port {net} reaches no track")
    return canvas
