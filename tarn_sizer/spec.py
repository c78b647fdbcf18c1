# ==============================================================================
# spec.py    converter specification, read once
# ==============================================================================
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT

SPEC     = ROOT / "design" / "dlsar.toml"
KELVIN   = 273.15
SWITCHES = ("s0", "s1")
BOOST    = ("hv_l_um", "lv_l_um", "charge_w_um", "pass_w_um", "pull_w_um", "first_nmos_um", "first_pmos_um",
            "second_nmos_um", "second_pmos_um", "top_devices_ff", "top_wiring_ff", "gate_devices_ff",
            "gate_wiring_ff", "gate_overlap_ff_per_um", "level_margin_v", "delay_ns",
            "cap_min_um",
            "cap_max_um")


def number(table, section, key, integer=False):
    """A number of the specification; missing or not a number is an error."""
    name = f"[{section}] {key}"
    part = table.get(section) if isinstance(table, dict) else None
    if not isinstance(part, dict):
        raise ValueError(f"specification: table [{section}] is missing")
    if key not in part:
        raise ValueError(f"specification: {name} is missing")
    value = part[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"specification: {name} must be a number, not {value!r}")
    if integer and value != int(value):
        raise ValueError(f"specification: {name} must be a whole number, not {value!r}")
    return int(value) if integer else float(value)


def positive(table, section, key, integer=False):
    value = number(table, section, key, integer)
    if value <= 0:
        raise ValueError(f"specification: [{section}] {key} must be positive, not {value!r}")
    return value


def length(table, section, key):
    value = number(table, section, key)
    if value < 0:
        raise ValueError(f"specification: [{section}] {key} must be a length of 0 or more, not {value!r}")
    return value


def dummy_ratios(table, common):
    """Dummy width over switch width, for each switch; [switch.NAME] may set its own."""
    ratios = {}
    for name in SWITCHES:
        entry = table["switch"][name]
        ratio = common
        if "dummy_ratio" in entry:
            ratio = number({"switch": entry}, "switch", "dummy_ratio")
        if not 0 < ratio <= 1:
            raise ValueError(f"specification: dummy_ratio of {name} must lie in (0, 1], not {ratio!r}")
        ratios[name] = ratio
    return ratios


def dummy_sides(table):
    switch = table.get("switch")
    if not isinstance(switch, dict):
        raise ValueError("specification: table [switch] is missing")
    sides = {}
    for name in SWITCHES:
        entry = switch.get(name)
        if not isinstance(entry, dict) or not isinstance(entry.get("dummies_on"), list):
            raise ValueError(f"specification: [switch.{name}] dummies_on is missing")
        sides[name] = list(entry["dummies_on"])
    return sides


def lengths(table, section, key):
    part = table.get(section) if isinstance(table, dict) else None
    values = part.get(key) if isinstance(part, dict) else None
    if not isinstance(values, list) or not values:
        raise ValueError(f"specification: [{section}] {key} must be a list of lengths")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"specification: [{section}] {key} holds {value!r}, not a length")
    return tuple(float(value) for value in values)


COMPARATOR_TIMES = ("reset_ns", "enable_ns", "span_mv", "overdrive_lsb", "loop_ns", "energy_overdrive_mv", "load_ff")
COMPARATOR_COUNTS = ("majority", "halvings")


def comparator_bench(table):
    """The [comparator] bench settings, each a positive number or a list of levels."""
    section = table.get("comparator")
    if not isinstance(section, dict):
        raise ValueError("specification: no [comparator] table")
    bench = {key: positive(table, "comparator", key) for key in COMPARATOR_TIMES}
    bench |= {key: positive(table, "comparator", key, integer=True) for key in COMPARATOR_COUNTS}
    bench["search_level_v"] = number(table, "comparator", "search_level_v")
    bench["energy_level_v"] = number(table, "comparator", "energy_level_v")
    values = section.get("levels_v")
    if not isinstance(values, list) or not values or any(
            isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 for value in values):
        raise ValueError(f"specification: [comparator] levels_v must be a list of levels of 0 V or more, not {values!r}")
    bench["levels_v"] = tuple(float(value) for value in values)
    if bench["majority"] % 2 == 0:
        raise ValueError(f"specification: [comparator] majority must be odd, not {bench['majority']}")
    return bench


CELL_COUNTS = ("mirror_fingers", "tail_fingers")


def comparator_cells(table):
    """The comparator's fixed device sizes and sizing targets, each a positive number."""
    section = table.get("comparator_cells")
    if not isinstance(section, dict):
        raise ValueError("specification: no [comparator_cells] table")
    return {key: positive(table, "comparator_cells", key, integer=key in CELL_COUNTS) for key in section}


LOOP_NUMBERS = ("time_ns", "enob_b", "dnl_lsb", "inl_lsb", "power_uw", "other_uw", "outside_ns", "s6_w_um",
                "s6_l_um", "timeout_margin", "node_v", "vds_v", "edge_share", "s6_vth_v")
LOOP_LISTS   = ("fractions", "strengths", "thresholds", "cycles_ns", "noise_mv", "memory_mv")


def loop_design(table):
    """The lines and candidates of the loop design, or None where the table has no [loop]."""
    section = table.get("loop")
    if section is None:
        return None
    if not isinstance(section, dict):
        raise ValueError("specification: [loop] must be a table")
    unknown = sorted(set(section) - set(LOOP_NUMBERS) - set(LOOP_LISTS))
    if unknown:
        raise ValueError(f"specification: [loop] has no key {unknown[0]}")
    loop = {key: positive(table, "loop", key) for key in LOOP_NUMBERS}
    for key in LOOP_LISTS:
        values = section.get(key)
        if not isinstance(values, list) or not values or any(
                isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value < 0 for value in values):
            raise ValueError(f"specification: [loop] {key} must be a list of numbers of 0 or more, not {values!r}")
        loop[key] = tuple(float(value) for value in values)
    if any(value != int(value) for value in loop["thresholds"]):
        raise ValueError("specification: [loop] thresholds are whole loop cycles")
    loop["thresholds"] = tuple(int(value) for value in loop["thresholds"])
    if any(value < 1 for value in loop["strengths"]):
        raise ValueError("specification: [loop] strengths must be 1 or more")
    if loop["timeout_margin"] < 1:
        raise ValueError("specification: [loop] timeout_margin must be 1 or more")
    return loop


LOOP_CELL_NUMBERS = ("gate_nmos_um", "gate_pmos_um", "l_um", "series_w_um", "series_l_um", "pull_w_um", "c_nmos_um",
                     "c_l_um", "c_pmos_um", "s9_w_um", "s9_l_um", "a_pmos_um", "a_nmos_um", "break_ratio",
                     "m0_w_um", "m0_l_um", "on_ns", "accelerated_on_ns", "s6_least_w_um",
                     "cycle_energy_fj", "cycle_ns")


def loop_cells(table):
    """The drawn choices of the delay line and the S6 driver, or None where the table has
    no [loop_cells]."""
    section = table.get("loop_cells")
    if section is None:
        return None
    if not isinstance(section, dict):
        raise ValueError("specification: [loop_cells] must be a table")
    unknown = sorted(set(section) - set(LOOP_CELL_NUMBERS))
    if unknown:
        raise ValueError(f"specification: [loop_cells] has no key {unknown[0]}")
    return {key: positive(table, "loop_cells", key) for key in LOOP_CELL_NUMBERS}


@dataclass(frozen=True)
class Specification:
    """The converter's targets and the sizer's budgets, each checked once."""

    kit:               str
    bits:              int
    vref:              float
    vdd:               float
    vdd_min:           float
    input_min:         float
    input_max:         float
    sample_ns:         float
    conversion_ns:     float
    clock_mhz:         float
    cold:              float
    hot:               float
    unit_pf:           float
    counts:            float
    halving_share:     float
    settle_lsb:        float
    dnl_ratio_lsb:     float
    injection_lsb:     float
    offset_lsb:        float
    leakage_lsb:       float
    switch_l_um:       float
    finger_um:         float
    pmos_ratio:        float
    sample_share:      float
    dummy_ratio:       float
    lv_lengths:        tuple
    hv_l_um:           float
    max_fingers:       int
    settle_margin:     float
    dummies_on:        dict = field(hash=False)
    dummy_ratios:      dict = field(hash=False)
    boost:             dict = field(hash=False)
    cin_shrink_um:     float
    replica_margin_um: float
    comparator:        dict = field(hash=False)
    comparator_cells:  dict = field(hash=False)
    source:            str = "specification"
    loop:              dict = field(default=None, hash=False)
    loop_cells:        dict = field(default=None, hash=False)

    # derived figures
    @property
    def comparator_limit_mv(self):
        """The residual offset allowed after trim, the budget's share of an LSB."""
        return self.offset_lsb * self.lsb * 1e3

    @property
    def lsb(self):
        return self.vref / 2 ** self.bits

    @property
    def tolerance(self):
        return self.settle_lsb * self.lsb

    @property
    def halving_s(self):
        return self.counts / (self.clock_mhz * 1e6) * self.halving_share

    @property
    def sample_s(self):
        return self.sample_ns * 1e-9 * self.sample_share

    @property
    def hold_s(self):
        return self.conversion_ns * 1e-9

    @classmethod
    def from_table(cls, table, source="specification"):
        if not isinstance(table, dict):
            raise ValueError(f"{source}: not a specification table")
        kit = table.get("kit", "ihp-sg13g2")
        if not isinstance(kit, str):
            raise ValueError(f"specification: kit must be a name, not {kit!r}")
        spec = cls(
            kit               = kit,
            bits              = positive(table, "converter", "bits", integer=True),
            vref              = positive(table, "converter", "vref_v"),
            vdd               = positive(table, "converter", "vdd_v"),
            vdd_min           = positive(table, "converter", "vdd_min_v"),
            input_min         = number(table, "converter", "input_min_v"),
            input_max         = number(table, "converter", "input_max_v"),
            sample_ns         = positive(table, "converter", "sample_ns"),
            conversion_ns     = positive(table, "converter", "conversion_ns"),
            clock_mhz         = positive(table, "converter", "fast_clock_mhz"),
            cold              = number(table, "converter", "temp_min_c"),
            hot               = number(table, "converter", "temp_max_c"),
            unit_pf           = positive(table, "capacitor", "unit_pf"),
            counts            = positive(table, "budget", "phase_one_counts"),
            halving_share     = positive(table, "budget", "halving_share"),
            settle_lsb        = positive(table, "budget", "settle_lsb"),
            dnl_ratio_lsb     = positive(table, "budget", "dnl_ratio_lsb"),
            injection_lsb     = positive(table, "budget", "dnl_injection_lsb"),
            offset_lsb        = positive(table, "budget", "dnl_offset_lsb"),
            leakage_lsb       = positive(table, "budget", "dnl_leakage_lsb"),
            switch_l_um       = positive(table, "switch", "l_um"),
            finger_um         = positive(table, "switch", "finger_um"),
            pmos_ratio        = positive(table, "switch", "pmos_ratio"),
            sample_share      = positive(table, "switch", "sample_share"),
            dummy_ratio       = length(table, "switch", "dummy_ratio"),
            lv_lengths        = lengths(table, "switch", "lv_lengths_um"),
            hv_l_um           = positive(table, "switch", "hv_l_um"),
            max_fingers       = positive(table, "switch", "max_fingers", integer=True),
            settle_margin     = positive(table, "switch", "settle_margin"),
            dummies_on        = dummy_sides(table),
            dummy_ratios      = dummy_ratios(table, length(table, "switch", "dummy_ratio")),
            boost             = {key: positive(table, "boost", key) for key in BOOST},
            cin_shrink_um     = length(table, "trim", "cin_shrink_um"),
            replica_margin_um = length(table, "trim", "replica_margin_um"),
            comparator        = comparator_bench(table),
            comparator_cells  = comparator_cells(table),
            loop              = loop_design(table),
            loop_cells        = loop_cells(table),
            source            = str(source),
        )
        spec.check()
        return spec

    def check(self):
        if not 1 < self.bits <= 16:
            raise ValueError(f"specification: [converter] bits must lie between 2 and 16, not {self.bits}")
        for name, value in (("temp_min_c", self.cold), ("temp_max_c", self.hot)):
            if value + KELVIN <= 0:
                raise ValueError(f"specification: [converter] {name} lies below absolute zero, {value!r}")
        if self.cold >= self.hot:
            raise ValueError("specification: temp_min_c must lie below temp_max_c")
        if not self.input_min < self.input_max <= self.vdd:
            raise ValueError("specification: the input range must lie within the supply")
        if not 0 < self.settle_margin <= 1:
            raise ValueError(f"specification: [switch] settle_margin must lie in (0, 1], not {self.settle_margin!r}")
        if not self.vdd_min <= self.vdd:
            raise ValueError("specification: vdd_min_v must not lie above vdd_v")
        if not self.boost["cap_min_um"] < self.boost["cap_max_um"]:
            raise ValueError("specification: [boost] cap_min_um must lie below cap_max_um")
        if not 0 < self.dummy_ratio <= 1:
            raise ValueError(f"specification: [switch] dummy_ratio must lie in (0, 1], not {self.dummy_ratio!r}")


def read(path=SPEC):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no specification file") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not a readable specification: {error}") from None
    return Specification.from_table(table, str(path))
