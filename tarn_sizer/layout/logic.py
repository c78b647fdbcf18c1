# ==============================================================================
# logic.py    gate cells: NMOS and PMOS rows between two rails
# ==============================================================================
from . import primitives as p
from . import tech as t
from .rows import EDGE, Rail, Row, bounds, draw_cell, pack, tap_box, width
from .switch import up

# ------------------------------------------------------------------------------
# Floorplan (nm)
# ------------------------------------------------------------------------------
GROUP_GAP = 600     # diffusions of neighbouring groups


# ------------------------------------------------------------------------------
# Rows and groups
# ------------------------------------------------------------------------------
class Plan:
    """Rows bottom to top: avss tap, NMOS with their strips down, PMOS with their strips up, avdd tap.

    Groups stand side by side, each an (NMOS, PMOS) pair of device lists centred one over the other, so that the
    gates that an inverter shares meet on a short column.
    """

    def __init__(self, name, ports, groups):
        self.name, self.groups = name, groups
        self.port_names = list(ports)
        self.nmos = Row("down", [device for nmos, _ in groups for device in nmos])
        self.pmos = Row("up", [device for _, pmos in groups for device in pmos])
        self.place_x()
        self.stack = [
            Rail("avss_tap", "avss", "p", EDGE, self.x1),
            self.nmos,
            self.pmos,
            Rail("avdd_tap", "avdd", "n", EDGE, self.x1),
        ]

    def ports(self):
        return self.port_names

    def place_x(self):
        x = EDGE
        for group in self.groups:
            span = max(width(devices) for devices in group)
            for devices in group:
                pack(devices, x + p.on_grid((span - width(devices)) // 2))
            x += span + GROUP_GAP
        devices = self.nmos.devices + self.pmos.devices
        self.x1 = up(max(device.x + device.width for device in devices) + t.NWELL_PACTIV)
        self.axis = p.on_grid((EDGE + self.x1) // 2)


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
def wells(canvas, plan, taps):
    # avdd well over the PMOS row and its tap
    canvas.rect("NWell", *bounds([device.box("NWell") for device in plan.pmos.devices] +
                                 [tap_box(taps["avdd_tap"], "NWell")]))

    # pSD across the PMOS row, so that no gap between devices is left under pSD.b
    canvas.rect("pSD", *bounds(device.box("pSD") for device in plan.pmos.devices))


def draw(plan):
    return draw_cell(plan.name, plan, wells)
