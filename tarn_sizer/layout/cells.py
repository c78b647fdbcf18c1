# ==============================================================================
# cells.py    draws every cell into build/gds
# ==============================================================================
from pathlib import Path

from ..render import read_sizing
from . import capacitors, comparator, delay_line, discharge_driver, switch

CELLS = {
    "dlsar_capacitors":       capacitors.draw,
    "dlsar_comparator":       comparator.draw,
    "dlsar_delay_line":       delay_line.draw,
    "dlsar_discharge_driver": discharge_driver.draw,
    "dlsar_switch":           switch.draw,
}


def main(sizing_path, out, names):
    sizing = read_sizing(sizing_path)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise ValueError(f"no layout generator for {', '.join(unknown)}")
    for name in names or CELLS:
        path = Path(out) / f"{name}.gds"
        CELLS[name](sizing).write(path)
        print(f"layout {path}")
