# ==============================================================================
# discharge_driver.py    dlsar_discharge_driver layout: S6, its driver and acceleration
# ==============================================================================
from . import logic
from .rows import Device, drawn

PORTS = ("out", "en_b", "phi2", "accelerate", "vcix", "vcom", "avdd", "avss")


def plan(sizing):
    """Inverters and inverter A on the left, the break next, S7a's gate drive, then S6, S7a and S7b on vcix."""
    size = {key: drawn(value) for key, value in sizing["discharge_driver"].items()}
    thin, gate_n, gate_p = size["l_um"], size["gate_nmos_um"], size["gate_pmos_um"]
    a_p, switch_l, s7_w = size["a_pmos_um"], size["s6_l_um"], size["s7_w_um"]
    groups = [
        # phase and acceleration inverters
        ([Device("xi2n", "n", gate_n, thin, ["avss", "phi2_b"], "phi2")],
         [Device("xi2p", "p", gate_p, thin, ["avdd", "phi2_b"], "phi2")]),
        ([Device("xian", "n", gate_n, thin, ["avss", "accelerate_b"], "accelerate")],
         [Device("xiap", "p", gate_p, thin, ["avdd", "accelerate_b"], "accelerate")]),

        # inverter A and the break on vcom
        ([Device("xan",  "n", size["a_nmos_um"], thin, ["avss", "vcom"], "out"),
          Device("xaq",  "n", gate_n, thin, ["vcom", "avss"], "phi2_b"),
          Device("xs8a", "n", size["s8_w_um"], thin, ["vcom", "s8"], "en_b"),
          Device("xs8b", "n", size["s8_w_um"], thin, ["s8", "avss"], "accelerate_b")],
         [Device("xap", "p", a_p, thin, ["avdd", "sa"], "out"),
          Device("xae", "p", a_p, thin, ["sa", "sb"], "phi2_b"),
          Device("xab", "p", a_p, thin, ["sb", "vcom"], "en_b"),
          Device("xac", "p", a_p, thin, ["vcom", "sb"], "accelerate_b")]),

        # S7a's gate: vcom delayed through M0, then inverted again
        ([Device("xdn", "n", gate_n, thin, ["avss", "delayed"], "vcom"),
          Device("xgn", "n", gate_n, thin, ["g7", "avss"], "delayed")],
         [Device("xm0", "p", size["m0_w_um"], size["m0_l_um"], ["avdd", "delayed"], "vcom"),
          Device("xgp", "p", gate_p, thin, ["g7", "avdd"], "delayed")]),

        # S6, S7a and S7b on vcix
        ([Device("xs6",  "n", size["s6_w_um"], switch_l, ["avss", "vcix"], "vcom"),
          Device("xs7a", "n", s7_w, switch_l, ["vcix", "s7"], "g7"),
          Device("xs7b", "n", s7_w, switch_l, ["s7", "avss"], "accelerate")],
         []),
    ]
    return logic.Plan("dlsar_discharge_driver", PORTS, groups)


def draw(sizing):
    return logic.draw(plan(sizing))
