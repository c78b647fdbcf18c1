# ==============================================================================
# primitives.py    laygo2 templates of MOS rows, taps and MIM units
# ==============================================================================
import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from . import tech as t


def box(layer, x0, y0, x1, y1, purpose="drawing", netname=None):
    return Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, purpose], netname=netname)


def fit(length, size, space, margin):
    """Count and first offset of a centred array of squares along one side."""
    count = int((length - 2 * margin - size) // (size + space)) + 1
    if count < 1:
        raise ValueError(f"no room for one {size} nm cut in {length} nm")
    span = count * size + (count - 1) * space
    return count, on_grid((length - span) // 2)


def on_grid(value):
    """Largest grid point not above value; a centred array may sit 5 nm off centre."""
    return int(value // t.GRID_NM * t.GRID_NM)


def cut_array(elements, tag, layer, x0, y0, x1, y1, size, space, margin):
    columns, offset_x = fit(x1 - x0, size, space, margin)
    rows, offset_y    = fit(y1 - y0, size, space, margin)
    for column in range(columns):
        for row in range(rows):
            x = x0 + offset_x + column * (size + space)
            y = y0 + offset_y + row * (size + space)
            elements[f"{tag}_{column}_{row}"] = box(layer, x, y, x + size, y + size)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    return x0 + offset_x, y0 + offset_y, x0 + offset_x + span_x, y0 + offset_y + span_y


def virtual(name, cellname, elements, pins, size, params):
    return VirtualInstance(
        name=name, libname="tarn", cellname=cellname, xy=np.array([0, 0]),
        native_elements=elements, shape=np.array([1, 1]), pitch=np.array(size),
        unit_size=np.array(size), pins=pins, transform="R0", params=params,
    )


# ------------------------------------------------------------------------------
# MOS row: fingers on one diffusion, gates tied by a poly bar
# ------------------------------------------------------------------------------
GATE_BAR_GAP    = 260
GATE_BAR_HEIGHT = 300
STRIP_MIN       = 420    # M1.d on the shortest strip, with room for a Via1 and its end caps

OXIDES = {
    # oxide: shortest n gate, shortest p gate, pSD over the p gate, NWell over P+ Activ
    "thin":  (t.GATE_MIN,  t.GATE_MIN,  t.PSD_GATE_END,    t.NWELL_PACTIV),
    "thick": (t.HV_NMOS_L, t.HV_PMOS_L, t.PSD_GATE_END_HV, t.NWELL_PACTIV_HV),
}


def mos_pitch(params):
    return t.CONT + 2 * t.CONT_GATE + params["l"]


def mos_size(params):
    return [params["fingers"] * mos_pitch(params) + 300, params["w"]]


def mos_bbox(params):
    width, height = mos_size(params)
    return np.array([[0, 0], [width, height]])


def mos_oxide(params):
    oxide = params.get("oxide", "thin")
    if oxide not in OXIDES:
        raise ValueError(f"MOS oxide {oxide!r} is neither thin nor thick")
    shortest_n, shortest_p, psd_end, nwell = OXIDES[oxide]
    shortest = shortest_n if params["kind"] == "n" else shortest_p
    if params["l"] < shortest:
        raise ValueError(f"{oxide} {params['kind']}MOS gate of {params['l']} nm is under {shortest} nm")
    return oxide, psd_end, nwell


def mos_shapes(params):
    kind, w, fingers, length = params["kind"], params["w"], params["fingers"], params["l"]
    oxide, psd_end, nwell = mos_oxide(params)
    pitch = mos_pitch(params)
    width = fingers * pitch + 300
    low   = params.get("gate_side", "low") == "low"
    elements, pins = {}, {}

    elements["activ"] = box("Activ", 0, 0, width, w)

    # source and drain strips
    count, offset = fit(w, t.CONT, t.CONT_SPACE, t.CONT_ACTIV)
    first = offset
    last  = offset + count * t.CONT + (count - 1) * t.CONT_SPACE
    strip_y0, strip_y1 = first - t.METAL1_END, last + t.METAL1_END
    short = STRIP_MIN - (strip_y1 - strip_y0)
    if short > 0:
        strip_y0 -= on_grid(short // 2)
        strip_y1 = strip_y0 + STRIP_MIN
    for strip in range(fingers + 1):
        x = strip * pitch
        for row in range(count):
            y = first + row * (t.CONT + t.CONT_SPACE)
            elements[f"cont_{strip}_{row}"] = box("Cont", x + 70, y, x + 230, y + t.CONT)
        strip_box = [x + 40, strip_y0, x + 260, strip_y1]
        elements[f"strip_{strip}"] = box("Metal1", *strip_box)
        pins[f"sd{strip}"] = Pin(xy=[strip_box[:2], strip_box[2:]], layer=["Metal1", "pin"], netname=f"sd{strip}")

    # gates and the poly bar, gate contacts on the 10 nm grid beside the gate centres
    if low:
        bar_y0, bar_y1 = -GATE_BAR_GAP - GATE_BAR_HEIGHT, -GATE_BAR_GAP
        gate_y0, gate_y1 = bar_y0, w + t.GATE_END
    else:
        bar_y0, bar_y1 = w + GATE_BAR_GAP, w + GATE_BAR_GAP + GATE_BAR_HEIGHT
        gate_y0, gate_y1 = -t.GATE_END, bar_y1
    gate_x0s = [strip * pitch + 230 + t.CONT_GATE for strip in range(fingers)]
    contacts = [on_grid(x0 + length // 2 - t.CONT // 2) for x0 in gate_x0s]
    cont_y = (bar_y0 + bar_y1) // 2 - t.CONT // 2
    for index, (x0, cont_x) in enumerate(zip(gate_x0s, contacts)):
        elements[f"gate_{index}"] = box("GatPoly", x0, gate_y0, x0 + length, gate_y1)
        elements[f"gate_cont_{index}"] = box("Cont", cont_x, cont_y, cont_x + t.CONT, cont_y + t.CONT)
    elements["poly_bar"] = box("GatPoly", min(gate_x0s[0], contacts[0] - t.CONT_POLY), bar_y0,
                               max(gate_x0s[-1] + length, contacts[-1] + t.CONT + t.CONT_POLY), bar_y1)
    middle = (bar_y0 + bar_y1) // 2
    gate_box = [contacts[0] - t.METAL1_END, middle - 100, contacts[-1] + t.CONT + t.METAL1_END, middle + 100]
    elements["gate_metal"] = box("Metal1", *gate_box)
    pins["gate"] = Pin(xy=[gate_box[:2], gate_box[2:]], layer=["Metal1", "pin"], netname="gate")

    # implant and well of the PMOS
    if kind == "p":
        top    = w + psd_end if low else bar_y1 + t.CONT_POLY
        bottom = bar_y0 - t.CONT_POLY if low else -psd_end
        elements["psd"]   = box("pSD", -t.PSD_ACTIV, bottom, width + t.PSD_ACTIV, top)
        elements["nwell"] = box("NWell", -nwell, min(bottom, -nwell), width + nwell, max(top, w + nwell))

    # thick oxide over the diffusion and every gate on it
    if oxide == "thick":
        elements["oxide"] = box("ThickGateOx", -t.TGO_GATE, -t.TGO_GATE, width + t.TGO_GATE, w + t.TGO_GATE)
    return elements, pins


def mos_pins(params):
    return mos_shapes(params)[1]


def mos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    elements, pins = mos_shapes(params)
    prefix = "hvmos" if params.get("oxide", "thin") == "thick" else "mos"
    return virtual(name, f"{prefix}_{params['kind']}", elements, pins, mos_size(params), params)


MOS = UserDefinedTemplate(bbox_func=mos_bbox, pins_func=mos_pins, generate_func=mos_generate, name="mos")


# ------------------------------------------------------------------------------
# Substrate and well taps
# ------------------------------------------------------------------------------
def tap_bbox(params):
    return np.array([[0, 0], [params["length"], params["height"]]])


def tap_shapes(params):
    kind, length, height = params["kind"], params["length"], params["height"]
    elements, pins = {}, {}
    elements["activ"] = box("Activ", 0, 0, length, height)
    x0, y0, x1, y1 = cut_array(elements, "cont", "Cont", 0, 0, length, height,
                               t.CONT, t.CONT_SPACE, t.CONT_ACTIV)
    metal = [x0 - t.METAL1_END, y0 - t.METAL1_END, x1 + t.METAL1_END, y1 + t.METAL1_END]
    elements["metal"] = box("Metal1", *metal)
    pins["tap"] = Pin(xy=[metal[:2], metal[2:]], layer=["Metal1", "pin"], netname="tap")
    if kind == "p":
        elements["psd"] = box("pSD", -t.TAP_PSD, -t.TAP_PSD, length + t.TAP_PSD, height + t.TAP_PSD)
    else:
        elements["nwell"] = box("NWell", -t.NWELL_NTAP, -t.NWELL_NTAP,
                                length + t.NWELL_NTAP, height + t.NWELL_NTAP)
    return elements, pins


def tap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    elements, pins = tap_shapes(params)
    return virtual(name, f"tap_{params['kind']}", elements, pins,
                   [params["length"], params["height"]], params)


TAP = UserDefinedTemplate(bbox_func=tap_bbox, pins_func=lambda params: tap_shapes(params)[1],
                          generate_func=tap_generate, name="tap")


# ------------------------------------------------------------------------------
# cap_cmim unit: Metal5 bottom plate, MIM, Vmim, TopMetal1 top plate
# ------------------------------------------------------------------------------
def mim_offset(side):
    count = int((side - 2 * t.VMIM_MIM - t.VMIM) // t.VMIM_PITCH) + 1
    span  = (count - 1) * t.VMIM_PITCH + t.VMIM
    return count, on_grid((side - span) // 2)


def mim_bbox(params):
    side = params["side"]
    return np.array([[-t.MIM_METAL5, -t.MIM_METAL5], [side + t.MIM_METAL5, side + t.MIM_METAL5]])


def mim_shapes(params):
    side = params["side"]
    elements, pins = {}, {}
    count, offset = mim_offset(side)
    inset = offset - 420
    elements["mim"]    = box("MIM", 0, 0, side, side)
    elements["bottom"] = box("Metal5", -t.MIM_METAL5, -t.MIM_METAL5, side + t.MIM_METAL5, side + t.MIM_METAL5)
    elements["top"]    = box("TopMetal1", inset, inset, side - inset, side - inset)
    for column in range(count):
        for row in range(count):
            x = offset + column * t.VMIM_PITCH
            y = offset + row * t.VMIM_PITCH
            elements[f"vmim_{column}_{row}"] = box("Vmim", x, y, x + t.VMIM, y + t.VMIM)
    pins["top"]    = Pin(xy=[[inset, inset], [side - inset, side - inset]], layer=["TopMetal1", "pin"], netname="top")
    pins["bottom"] = Pin(xy=[[-t.MIM_METAL5] * 2, [side + t.MIM_METAL5] * 2], layer=["Metal5", "pin"], netname="bottom")
    return elements, pins


def mim_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    elements, pins = mim_shapes(params)
    size = params["side"] + 2 * t.MIM_METAL5
    return virtual(name, "mim_unit", elements, pins, [size, size], params)


MIM = UserDefinedTemplate(bbox_func=mim_bbox, pins_func=lambda params: mim_shapes(params)[1],
                          generate_func=mim_generate, name="mim")
