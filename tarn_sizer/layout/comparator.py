# ==============================================================================
# comparator.py    dlsar_comparator layout: trimmed two-stage dynamic comparator
# ==============================================================================
from . import primitives as p
from . import rows
from . import tech as t
from .rows import (COLUMN_PITCH, DEVICE_GAP, EDGE, TRACK_GAP, Device, Rail, Row, bounds, drawn, fits, length,
                   overlaps, pack, put, tap_box, width)
from .switch import up

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------
SWITCH_GAP   = 300     # diffusions in a switch group, Act.b and M1.b with room
GROUP_GAP    = 800     # switch groups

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


# ------------------------------------------------------------------------------
# Schematic: the rows of dlsar_comparator
# ------------------------------------------------------------------------------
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

    name = "dlsar_comparator"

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


# ------------------------------------------------------------------------------
# Routing: matched pairs mirrored about the axis, stubs between the stages
# ------------------------------------------------------------------------------
class Router(rows.Router):
    partners = PARTNER

    def __init__(self, plan):
        super().__init__(plan)
        self.place_stubs(plan.core_n.gate_zone)

    # --------------------------------------------------------------------------
    # Columns
    # --------------------------------------------------------------------------
    def place_columns(self):
        spread, reach = self.spread()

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
        self.place_rest(spread, reach)

    # --------------------------------------------------------------------------
    # Tracks
    # --------------------------------------------------------------------------
    def pack_tracks(self):
        self.span_nets()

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

            self.fill(zone, tracks)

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


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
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
    return rows.draw_cell("dlsar_comparator", Plan(sizing), wells, Router)
