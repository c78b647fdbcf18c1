# ==============================================================================
# capacitors.py    dlsar_capacitors layout: MIM row with shield planes
# ==============================================================================
from . import primitives as p
from . import tech as t
from .canvas import Canvas

# ------------------------------------------------------------------------------
# Floorplan (nm, relative to the lower left corner of a unit's MIM)
# ------------------------------------------------------------------------------
PLATE_GAP      = 3000
SHIELD_MARGIN  = 1000
NWELL_MARGIN   = 500
BUS_TOP        = -3000
BUS_HEIGHT     = 2000
TAP_INSET      = 300
STRIP_HEIGHT   = 1200
STACK_GAP      = 2000
STACK_HEIGHT   = 2000
TAB_WIDTH      = 4000
NECK_WIDTH     = 2000

# unit: name, top plate, bottom plate, plane under the bottom plate
UNITS = (
    ("dummy_left",  "avss", "avss", None),
    ("cra",         "vra",  "avss", "replica"),
    ("crb",         "vrbt", "vrbb", "shield"),
    ("cin",         "vcin", "avss", None),
    ("cix",         "vcix", "avss", None),
    ("dummy_right", "avss", "avss", None),
)


def draw(sizing):
    side = t.snap(sizing["capacitor"]["w_um"] * 1000)
    if side != t.snap(sizing["capacitor"]["l_um"] * 1000):
        raise ValueError("dlsar_capacitors: units are drawn square; w_um and l_um differ")
    canvas = Canvas("dlsar_capacitors")
    plate  = side + 2 * t.MIM_METAL5
    pitch  = plate + PLATE_GAP
    edge   = t.MIM_METAL5 + SHIELD_MARGIN + 1000
    bus_y0 = BUS_TOP - BUS_HEIGHT
    width  = 2 * edge + (len(UNITS) - 1) * pitch + side

    shield_y0 = -t.MIM_METAL5 - SHIELD_MARGIN
    shield_y1 = side + t.MIM_METAL5 + SHIELD_MARGIN
    strip_y1  = shield_y1 + STRIP_HEIGHT
    stack_y0  = strip_y1 + STACK_GAP
    stack_y1  = stack_y0 + STACK_HEIGHT

    # substrate tap and the avss bus on Metal5
    canvas.place(p.TAP, dict(kind="p", length=width - 2 * TAP_INSET, height=BUS_HEIGHT - 2 * TAP_INSET),
                 TAP_INSET, bus_y0 + TAP_INSET, "ptap")
    canvas.rect("Metal5", 0, bus_y0, width, BUS_TOP)
    canvas.label("Metal5", 0, bus_y0, 2000, BUS_TOP, "avss")

    stacks = {}
    for index, (name, top, bottom, plane) in enumerate(UNITS):
        x = edge + index * pitch
        unit = side
        if name == "cin":
            unit = t.snap(sizing["capacitor"]["cin_w_um"] * 1000)
            if unit != t.snap(sizing["capacitor"]["cin_l_um"] * 1000) or unit > side:
                raise ValueError("dlsar_capacitors: Cin is drawn square and no larger than the unit")
        canvas.place(p.MIM, dict(side=unit), x, 0, name)
        plate_x0, plate_x1 = x - t.MIM_METAL5, x + unit + t.MIM_METAL5
        middle = x + unit // 2
        inset  = p.mim_offset(unit)[1] - 420

        # bottom plate to the bus, with a tie down to the substrate tap
        if bottom == "avss":
            canvas.rect("Metal5", plate_x0, BUS_TOP - 1, plate_x1, -t.MIM_METAL5 + 1)
            canvas.stack("Metal1", "Metal5", middle - 2000, bus_y0 + TAP_INSET, middle + 2000, BUS_TOP - TAP_INSET)
        else:
            canvas.label("Metal5", plate_x0, -t.MIM_METAL5, plate_x0 + 2000, 1400, bottom)

        # top plate: dummies down to the bus, signals up to a port stack
        if top == "avss":
            canvas.rect("TopMetal1", x + inset, bus_y0, x + side - inset, inset + 1)
            canvas.stack("Metal5", "TopMetal1", x + inset, bus_y0, x + side - inset, BUS_TOP)
        else:
            tab_x0, tab_x1 = middle - TAB_WIDTH // 2, middle + TAB_WIDTH // 2
            canvas.rect("TopMetal1", tab_x0, unit - inset - 1, tab_x1, stack_y1)
            lowest = "Metal2" if top == "vcix" else "Metal3"
            canvas.stack(lowest, "TopMetal1", tab_x0, stack_y0, tab_x1, stack_y1)
            canvas.label("TopMetal1", tab_x0, stack_y0, tab_x1, stack_y1, top)
            stacks[top] = (tab_x0, tab_x1)

        # planes under the bottom plate
        if plane is None:
            continue
        shield = (plate_x0 - SHIELD_MARGIN, shield_y0, plate_x1 + SHIELD_MARGIN, shield_y1)
        if plane == "replica":
            trim = SHIELD_MARGIN - t.snap(sizing["capacitor"]["replica_margin_um"] * 1000)
            shield = (shield[0] + trim, shield[1] + trim, shield[2] - trim, shield[3] - trim)
        canvas.rect("Metal3", *shield)
        canvas.rect("Metal3", middle - NECK_WIDTH // 2, shield[3] - 1, middle + NECK_WIDTH // 2, stack_y0 + 1)
        if plane == "shield":
            poly = (shield[0], shield[1], shield[2], strip_y1)
            canvas.rect("GatPoly", *poly)
            canvas.rect("NWell", poly[0] - NWELL_MARGIN, poly[1] - NWELL_MARGIN,
                        poly[2] + NWELL_MARGIN, poly[3] + NWELL_MARGIN + t.NTAP_WIDTH + 2 * NWELL_MARGIN)
            contacts = (poly[0] + 500, shield_y1 + 200, poly[2] - 500, strip_y1 - 200)
            tap_y = strip_y1 + NWELL_MARGIN
            canvas.place(p.TAP, dict(kind="n", length=poly[2] - poly[0], height=t.NTAP_WIDTH),
                         poly[0], tap_y, "ntap")
            poly_contacts(canvas, *contacts)
            canvas.rect("Metal1", contacts[0], contacts[1], contacts[2], tap_y + t.NTAP_WIDTH - 100)
            vcix_from = contacts
        elif plane == "replica":
            poly = (shield[0], BUS_TOP + 300, shield[2], shield[3])
            canvas.rect("GatPoly", *poly)
            contacts = (poly[0] + 500, poly[1] + 100, poly[2] - 500, shield_y0 - 300)
            poly_contacts(canvas, *contacts)
            canvas.rect("Metal1", contacts[0], BUS_TOP - TAP_INSET - 200, contacts[2], contacts[3])

    # vcix: poly plane and well under Crb to the top plate of Cix on Metal2
    x0, y0, x1, y1 = vcix_from
    canvas.stack("Metal1", "Metal2", x1 - 2000, y0, x1, y1)
    tab_x0, tab_x1 = stacks["vcix"]
    canvas.rect("Metal2", x1 - 2000, y0, tab_x1, y1)
    canvas.rect("Metal2", tab_x0, y0, tab_x1, stack_y0 + 1)
    return canvas


def poly_contacts(canvas, x0, y0, x1, y1):
    """Contact array from a poly plane to Metal1 over the given box."""
    columns, offset_x = p.fit(x1 - x0, t.CONT, t.CONT_SPACE, t.CONT_POLY)
    rows, offset_y    = p.fit(y1 - y0, t.CONT, t.CONT_SPACE, t.CONT_POLY)
    for column in range(columns):
        for row in range(rows):
            cx = x0 + offset_x + column * (t.CONT + t.CONT_SPACE)
            cy = y0 + offset_y + row * (t.CONT + t.CONT_SPACE)
            canvas.rect("Cont", cx, cy, cx + t.CONT, cy + t.CONT)
    canvas.rect("Metal1", x0, y0, x1, y1)
