# ==============================================================================
# delay_line.py    dlsar_delay_line layout: comparator enable with soft start
# ==============================================================================
from . import logic
from .rows import Device, drawn

PORTS = ("phi1_late", "phi2_late", "vcom", "en_b", "avdd", "avss")


def plan(sizing):
    """Phase inverters on the left, then the pull-up and pull-down of ce, inverter C with S9a and S9b last."""
    size = {key: drawn(value) for key, value in sizing["delay_line"].items()}
    thin, gate_n, gate_p = size["l_um"], size["gate_nmos_um"], size["gate_pmos_um"]
    series_w, series_l, pull = size["series_w_um"], size["series_l_um"], size["pull_w_um"]
    s9_w, s9_l = size["s9_w_um"], size["s9_l_um"]
    groups = [
        # phase inverters
        ([Device("xi1n", "n", gate_n, thin, ["avss", "phi1_b"], "phi1_late")],
         [Device("xi1p", "p", gate_p, thin, ["avdd", "phi1_b"], "phi1_late")]),
        ([Device("xi2n", "n", gate_n, thin, ["avss", "phi2_b"], "phi2_late")],
         [Device("xi2p", "p", gate_p, thin, ["avdd", "phi2_b"], "phi2_late")]),

        # ce: series pull-ups of both phases about their common drain, pull-down beneath
        ([Device("xn1",  "n", pull, thin, ["ce", "sn"], "phi1_b"),
          Device("xn2a", "n", pull, thin, ["sn", "avss"], "phi2_b"),
          Device("xn2b", "n", pull, thin, ["avss", "sn"], "vcom")],
         [Device("xp1a", "p", series_w, series_l, ["avdd", "s1"], "phi1_b"),
          Device("xp1b", "p", series_w, series_l, ["s1", "ce"], "phi1_b"),
          Device("xp2b", "p", series_w, series_l, ["ce", "s2"], "vcom"),
          Device("xp2a", "p", series_w, series_l, ["s2", "avdd"], "phi2_b")]),

        # inverter C, S9a and S9b across it
        ([Device("xcn", "n", size["c_nmos_um"], size["c_l_um"], ["avss", "en_b"], "ce")],
         [Device("xcp",  "p", size["c_pmos_um"], thin, ["avdd", "en_b"], "ce"),
          Device("xs9a", "p", s9_w, s9_l, ["en_b", "ce"], "phi1_b"),
          Device("xs9b", "p", s9_w, s9_l, ["ce", "en_b"], "phi2_b")]),
    ]
    return logic.Plan("dlsar_delay_line", PORTS, groups)


def draw(sizing):
    return logic.draw(plan(sizing))
