# ==============================================================================
# canvas.py    laygo2 design with via stacks and GDS writer
# ==============================================================================
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from . import primitives as p
from . import tech as t

VIA_RULES = {
    # via: (size, space, enclosure below, enclosure above)
    "Via1":    (t.VIA,    t.VIA_ARRAY,    t.VIA_ENCLOSURE, t.VIA_ENCLOSURE),
    "Via2":    (t.VIA,    t.VIA_ARRAY,    t.VIA_ENCLOSURE, t.VIA_ENCLOSURE),
    "Via3":    (t.VIA,    t.VIA_ARRAY,    t.VIA_ENCLOSURE, t.VIA_ENCLOSURE),
    "Via4":    (t.VIA,    t.VIA_ARRAY,    t.VIA_ENCLOSURE, t.VIA_ENCLOSURE),
    "TopVia1": (t.TOPVIA, t.TOPVIA_SPACE, t.TOPVIA_METAL5, t.TOPVIA_TOP),
}


class Canvas:
    def __init__(self, name):
        self.name   = name
        self.design = Design(name=name, libname="tarn")
        self.grid   = t.placement_grid()
        self.count  = 0

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------
    def place(self, template, params, x, y, name=None):
        if x % t.GRID_NM or y % t.GRID_NM:
            raise ValueError(f"{self.name}: placement at ({x}, {y}) is off the {t.GRID_NM} nm grid")
        self.count += 1
        instance = template.generate(name=name or f"i{self.count}", params=params)
        return self.design.place(instance, self.grid, mn=[x // t.GRID_NM, y // t.GRID_NM])

    @staticmethod
    def pin(instance, name):
        """Absolute box of an instance's pin (instances are placed unrotated)."""
        return np.asarray(instance.pins[name].xy)

    # --------------------------------------------------------------------------
    # Shapes
    # --------------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.count += 1
        self.design.append(Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]],
                                layer=[layer, "drawing"], name=f"r{self.count}"))

    def label(self, layer, x0, y0, x1, y1, net):
        self.design.append(Pin(xy=[[int(x0), int(y0)], [int(x1), int(y1)]],
                               layer=[layer, "pin"], netname=net, name=net))

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal pads on every level from lower to upper, joined by via arrays."""
        first, last = t.METALS.index(lower), t.METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(t.METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            via = t.VIAS[level]
            size, space, below, above = VIA_RULES[via]
            margin = max(below, above)
            columns, offset_x = p.fit(x1 - x0, size, space, margin)
            rows, offset_y    = p.fit(y1 - y0, size, space, margin)
            for column in range(columns):
                for row in range(rows):
                    x = x0 + offset_x + column * (size + space)
                    y = y0 + offset_y + row * (size + space)
                    self.rect(via, x, y, x + size, y + size)

    # --------------------------------------------------------------------------
    # GDS
    # --------------------------------------------------------------------------
    def shapes(self):
        """Every drawn box as (layer, purpose, x0, y0, x1, y1, net)."""
        result = []
        for rect in self.design.rects.values():
            (x0, y0), (x1, y1) = np.asarray(rect.xy)
            result.append((rect.layer[0], rect.layer[1], x0, y0, x1, y1, None))
        for pin in self.design.pins.values():
            (x0, y0), (x1, y1) = np.asarray(pin.xy)
            result.append((pin.layer[0], "pin", x0, y0, x1, y1, pin.netname))
        for instance in self.design.virtual_instances.values():
            if instance.transform != "R0":
                raise ValueError(f"{self.name}: instance {instance.name} is rotated")
            offset = np.asarray(instance.xy)
            for element in instance.native_elements.values():
                if not isinstance(element, Rect):
                    raise ValueError(f"{self.name}: {type(element).__name__} in {instance.name}")
                (x0, y0), (x1, y1) = np.asarray(element.xy) + offset
                result.append((element.layer[0], element.layer[1], x0, y0, x1, y1, None))
        return result

    def write(self, path):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for layer, purpose, x0, y0, x1, y1, net in self.shapes():
            if layer not in t.LAYERS:
                raise ValueError(f"{self.name}: layer {layer} is not in the layer map")
            number, datatype = t.LAYERS[layer]
            if purpose == "pin":
                index = layout.layer(number, t.PIN_DATATYPE)
                top.shapes(index).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
                top.shapes(index).insert(kdb.Text(net, kdb.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2))))
                continue
            index = layout.layer(number, datatype)
            top.shapes(index).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))

        # merge boxes per layer so that planes are single polygons
        for index in layout.layer_indexes():
            if layout.get_info(index).datatype == t.PIN_DATATYPE:
                continue
            region = kdb.Region(top.shapes(index))
            region.merge()
            top.shapes(index).clear()
            top.shapes(index).insert(region)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))
        return path
