# ==============================================================================
# rows.py    device rows between tap rails, Metal2 and Metal3 router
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
PTAP_HEIGHT  = 800
TRACK_PITCH  = 510     # Metal2 tracks, 300 wide
TRACK_GAP    = 600     # via centres of two nets on one track
SHORTEST     = 300     # via centres at the ends of a track, for Mn.d
COLUMN_PITCH = 600     # Metal3 columns, 300 wide
STRIP        = 220     # Metal1 from a gate bar to its track
LANDING      = 150     # Metal1 and Metal2 beyond a via centre
GATE_STEP    = 300     # first gate track beyond the poly bar centre
LABEL        = 1000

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
def drawn(value_um):
    """A device size in nm on the kit's 5 nm grid.

    Sizes keep 5 nm steps, because the 10 nm placement grid would draw a 0.215 um unit 2% wide and LVS allows 1%.
    """
    return 5 * round(value_um * 200)


class Device:
    def __init__(self, name, kind, w, length, strips, gate, fingers=1):
        if len(strips) != fingers + 1:
            raise ValueError(f"{name} has {fingers} fingers and {len(strips)} strip nets")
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
        self.partners = {}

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
        partner = self.partners.get(net)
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
    """Tracks of each net in every zone it has terminals in, joined by one Metal3 column."""

    partners = {}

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
            zone.partners = self.partners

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

    def spread(self):
        """Nets in more than one zone, and the first and last zone of each."""
        spread = {net: where for net, where in self.presence.items() if len(where) > 1}
        reach = {net: (min(zone.index for zone in where), max(zone.index for zone in where))
                 for net, where in spread.items()}
        return spread, reach

    def place_columns(self):
        self.place_rest(*self.spread())

    def place_rest(self, spread, reach):
        """Nets with the fewest slots first, such as a tail over its own rail, then the longest, near their median."""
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
                raise ValueError(f"{self.plan.name}: no Metal3 column left for {net}")

    # --------------------------------------------------------------------------
    # Tracks
    # --------------------------------------------------------------------------
    def span_nets(self):
        """Span of each net in each zone, from its terminals and its column."""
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

    def pack_tracks(self):
        self.span_nets()
        for zone in self.zones:
            self.fill(zone, [])

    def fill(self, zone, tracks):
        """Nets not yet on a track from the left, each on the first track with room."""
        rest = [net for net in zone.spans if net not in zone.tracks]
        for net in sorted(rest, key=lambda net: (zone.spans[net][0], net)):
            put(zone, tracks, net, next(index for index in range(len(tracks) + 1)
                                        if fits(tracks, index, zone.spans[net])))
        zone.count = len(tracks)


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


def draw_rows(canvas, plan, router):
    """Devices, taps, strips, gates, tracks and columns; gives the rails, the taps and each net's first track."""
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
    return rails, taps, tracks


def label_ports(canvas, plan, rails, tracks):
    """Metal2 pins on the rails and on the first track of every other port."""
    for net in plan.ports():
        rail = next((rail for rail in rails if rail.net == net), None)
        if rail is not None:
            x0, y0, _, y1 = rail.box()
            canvas.label("Metal2", x0, y0, x0 + LABEL, y1, net)
        elif net in tracks:
            canvas.label("Metal2", *tracks[net], net)
        else:
            raise ValueError(f"{plan.name}: port {net} reaches no track")


def draw_cell(name, plan, wells, router_class=Router):
    """A cell of stacked rows: devices, rails, strips, tracks, then the cell's wells and
    the port labels."""
    canvas = Canvas(name)
    router = router_class(plan)
    stack(plan)
    rails, taps, tracks = draw_rows(canvas, plan, router)
    wells(canvas, plan, taps)
    label_ports(canvas, plan, rails, tracks)
    return canvas
