# ==============================================================================
# search.py    DLSAR conversion by halving, subtraction and decisions
# ==============================================================================
import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np

STEPS = 8


class ModelError(ValueError):
    pass


def _finite(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, not {value!r}")


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Array:
    """Capacitances in F. cra and crb are the halving pair, each node to all but the
    other. In phase two cin and cp (the bottom plate of Crb) form one node, and crb_closed
    couples it to the node of cpt (the top plate of Crb) and cix."""
    cra:        float
    crb:        float
    cin:        float
    cp:         float
    crb_closed: float
    cpt:        float
    cix:        float

    def __post_init__(self):
        for name in ("cra", "crb", "cin", "crb_closed", "cix"):
            value = getattr(self, name)
            _finite(**{name: value})
            if value <= 0:
                raise ModelError(f"capacitance {name} must be positive, not {value!r}")
        for name in ("cp", "cpt"):
            value = getattr(self, name)
            _finite(**{name: value})
            if value < 0:
                raise ModelError(f"parasitic {name} must not be negative, not {value!r}")

    @classmethod
    def ideal(cls, unit=1e-12):
        return cls(unit, unit, unit, 0.0, unit, 0.0, unit)

    def drawn(self, cin=1.0, cra=1.0, crb=1.0, cix=1.0):
        """The array with each plate scaled by its own factor, as a mismatch sample draws it."""
        return dataclasses.replace(self, cra=self.cra * cra, crb=self.crb * crb, cin=self.cin * cin,
                                   crb_closed=self.crb_closed * crb, cix=self.cix * cix)


@dataclass(frozen=True)
class Comparator:
    """Balance point of inp - inn (V) against the common level (V), the noise of one
    decision (V rms), and the memory (V): a decision of the other sign than the one
    before it needs that much more input, so a negative memory eases a flip."""
    levels:  tuple = (0.0, 1.2)
    balance: tuple = (0.0, 0.0)
    noise:   float = 0.0
    memory:  float = 0.0

    def __post_init__(self):
        levels, balance = np.asarray(self.levels, dtype=float), np.asarray(self.balance, dtype=float)
        if levels.ndim != 1 or levels.shape != balance.shape or len(levels) < 1:
            raise ModelError("the comparator's curve needs one balance point a level")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(balance))):
            raise ModelError("the comparator's curve holds a value that is not a number")
        if np.any(np.diff(levels) <= 0):
            raise ModelError("the comparator's levels must rise")
        _finite(noise=self.noise, memory=self.memory)
        if self.noise < 0:
            raise ModelError(f"the comparator's noise must not be negative, not {self.noise!r}")

    @classmethod
    def constant(cls, offset=0.0, noise=0.0, memory=0.0):
        """A comparator with offset Voff at every level: it balances at -Voff."""
        return cls((0.0, 1.2), (-offset, -offset), noise, memory)

    def balance_at(self, level):
        """Balance at each level; beyond the measured levels the nearest end holds."""
        return np.interp(level, self.levels, self.balance)


@dataclass(frozen=True)
class Hold:
    """Steps of the held node when S0 and S1 open (V, at two held levels each) and the
    droop of each over hold_ns with vref across the open switch (V)."""
    s0_levels: tuple = (0.0, 1.2)
    s0_steps:  tuple = (0.0, 0.0)
    s1_levels: tuple = (0.0, 0.6)
    s1_steps:  tuple = (0.0, 0.0)
    s0_droop:  float = 0.0
    s1_droop:  float = 0.0
    hold_ns:   float = 900.0
    vref:      float = 1.2

    def __post_init__(self):
        for name in ("s0_levels", "s0_steps", "s1_levels", "s1_steps"):
            values = getattr(self, name)
            if len(values) != 2 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                           for value in values):
                raise ModelError(f"hold {name} must be two numbers, not {values!r}")
        for name in ("s0_levels", "s1_levels"):
            low, high = getattr(self, name)
            if not low < high:
                raise ModelError(f"hold {name} must rise")
        _finite(s0_droop=self.s0_droop, s1_droop=self.s1_droop, hold_ns=self.hold_ns, vref=self.vref)
        if self.hold_ns <= 0 or self.vref <= 0:
            raise ModelError("the hold time and vref must be positive")

    def s0_step(self, level):
        return np.interp(level, self.s0_levels, self.s0_steps)

    def s1_step(self, level):
        return np.interp(level, self.s1_levels, self.s1_steps)

    def leak(self, droop, held, far, time_ns):
        """The held node moved towards its far side over time_ns."""
        rate = abs(droop) / (self.vref * self.hold_ns)
        return held + rate * (far - held) * time_ns


@dataclass(frozen=True)
class Loop:
    """The discharge law and timing of phase two. fraction is the step of Vcin a pulse as
    a share of Vcin + Vcrb (eq. 15), raised strength[k] times once step k has run
    threshold[k] loop cycles; timeout[k] loop cycles end step k as an overrun. With
    brake off the pulse in flight when the comparator stops the subtraction still runs."""
    cycle_ns:     float = 1.4
    fraction:     float = 0.0035
    strength:     tuple = (1.0,) * STEPS
    threshold:    tuple = (0,) * STEPS
    timeout:      tuple = (4000,) * STEPS
    brake:        bool  = True
    exact:        bool  = False
    halving_ns:   float = 12.5
    phase_one_ns: float = 15.6
    passive_ns:   float = 7.8
    discharge_ns: float = 7.8

    def __post_init__(self):
        _finite(cycle_ns=self.cycle_ns, fraction=self.fraction, halving_ns=self.halving_ns,
                phase_one_ns=self.phase_one_ns, passive_ns=self.passive_ns, discharge_ns=self.discharge_ns)
        if self.cycle_ns <= 0:
            raise ModelError(f"the loop cycle must be positive, not {self.cycle_ns!r}")
        if not 0 < self.fraction < 0.5:
            raise ModelError(f"the discharge fraction must lie in (0, 0.5), not {self.fraction!r}")
        for name in ("strength", "threshold", "timeout"):
            values = getattr(self, name)
            if len(values) != STEPS:
                raise ModelError(f"loop {name} needs {STEPS} values, one a step, not {len(values)}")
        if any(not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 1)
               or value * self.fraction >= 0.5 for value in self.strength):
            raise ModelError(f"acceleration strengths must lie from 1 to {0.5 / self.fraction:.4g}")
        if any(not isinstance(value, int) or value < 0 for value in self.threshold):
            raise ModelError("acceleration thresholds are whole loop cycles, 0 or more")
        if any(not isinstance(value, int) or value < 1 for value in self.timeout):
            raise ModelError("time-outs are whole loop cycles, 1 or more")

    @staticmethod
    def fraction_of(on_ns, tau_in_ns, tau_ix_ns):
        """Eq. 15: the step a pulse of on_ns through S6 takes, 0.5 dt^2 / (tau1 tau2)."""
        _finite(on_ns=on_ns, tau_in_ns=tau_in_ns, tau_ix_ns=tau_ix_ns)
        if on_ns <= 0 or tau_in_ns <= 0 or tau_ix_ns <= 0:
            raise ModelError("the on-time and both time constants must be positive")
        return 0.5 * on_ns ** 2 / (tau_in_ns * tau_ix_ns)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------
def halving(array, vra, vrb):
    """Cra and Crb joined: the reference of the step."""
    return (array.cra * vra + array.crb * vrb) / (array.cra + array.crb)


def passive(array, vcin, vr):
    """Eq. 11 on unequal plates: Cin with Cp at 0 V joined to the bottom of Crb, whose
    top with Cpt at vr is joined to the empty Cix. Returns Vcin and the voltage across Crb."""
    ga, gb, cc = array.cin + array.cp, array.cix + array.cpt, array.crb_closed
    first = array.cin * vcin - cc * vr
    second = (cc + array.cpt) * vr
    determinant = (ga + cc) * (gb + cc) - cc * cc
    node_in = (first * (gb + cc) + cc * second) / determinant
    node_ix = ((ga + cc) * second + cc * first) / determinant
    return node_in, node_ix - node_in


def decide(comparator, difference, level, previous, rng):
    """High where inp - inn with its noise lies above the balance at the level, moved
    by the memory against a change of sign."""
    balance = comparator.balance_at(level) - comparator.memory * previous
    if comparator.noise > 0:
        difference = difference + comparator.noise * rng.standard_normal(np.shape(difference))
    return difference > balance


@dataclass
class Subtraction:
    vcin:      np.ndarray
    vcrb:      np.ndarray
    pulses:    np.ndarray
    decisions: np.ndarray
    overrun:   np.ndarray
    previous:  np.ndarray


def active(array, comparator, loop, step, vcin, vcrb, previous, rng):
    """Pulses of S6 until the comparator sees Crb at its balance, a decision before each
    pulse. Each pulse takes charge fraction (Vcin + Vcrb) Cin-node from Cin through Crb."""
    vcin, vcrb, previous = np.array(vcin, dtype=float), np.array(vcrb, dtype=float), np.array(previous, dtype=float)
    count = vcin.shape[0]
    pulses = np.zeros(count, dtype=int)
    decisions = np.zeros(count, dtype=int)
    overrun = np.zeros(count, dtype=bool)
    ratio = (array.cin + array.cp) / array.crb_closed

    if loop.exact:
        # the stop exactly at the balance, noise-free: two passes settle its level
        target = vcrb
        for _ in range(2):
            final_in = vcin - (vcrb - target) / ratio
            target = comparator.memory * previous - comparator.balance_at(final_in + target / 2)
        return Subtraction(vcin - (vcrb - target) / ratio, target, pulses, decisions + 1, overrun, np.ones(count))

    running = np.arange(count)
    while running.size:
        # decision: the comparator sees -Vcrb at the level of both inputs
        level = vcin[running] + vcrb[running] / 2
        stop = decide(comparator, -vcrb[running], level, previous[running], rng)
        decisions[running] += 1
        previous[running] = np.where(stop, 1.0, -1.0)

        stopped, going = running[stop], running[~stop]
        if not loop.brake and stopped.size:
            _pulse(array, loop, step, vcin, vcrb, pulses, stopped, ratio)

        late = going[pulses[going] >= loop.timeout[step]]
        overrun[late] = True
        going = going[pulses[going] < loop.timeout[step]]
        _pulse(array, loop, step, vcin, vcrb, pulses, going, ratio)
        running = going
    return Subtraction(vcin, vcrb, pulses, decisions, overrun, previous)


def _pulse(array, loop, step, vcin, vcrb, pulses, which, ratio):
    fraction = np.where(pulses[which] >= loop.threshold[step], loop.fraction * loop.strength[step], loop.fraction)
    drop = fraction * (vcin[which] + vcrb[which])
    vcin[which] -= drop
    vcrb[which] -= drop * ratio
    pulses[which] += 1


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
@dataclass
class Result:
    vin:       np.ndarray
    codes:     np.ndarray
    overrun:   np.ndarray
    pulses:    np.ndarray
    decisions: np.ndarray
    time_ns:   np.ndarray
    reference: np.ndarray = field(default=None)
    residue:   np.ndarray = field(default=None)
    left:      np.ndarray = field(default=None)


def convert(vin, array, comparator, hold, loop, rng, bits=STEPS, vref=1.2, input_noise=0.0):
    """Codes of the inputs vin (V), one conversion each; an overrun gives code -1."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    if vin.ndim != 1 or not np.all(np.isfinite(vin)):
        raise ModelError("the inputs must be a row of finite voltages")
    if bits != STEPS:
        raise ModelError(f"the model converts {STEPS} bits, not {bits}")
    _finite(vref=vref, input_noise=input_noise)
    count = vin.size

    # sampling: S0 opens on Cin, Cra takes vref, Crb starts empty
    sampled = vin + (input_noise * rng.standard_normal(count) if input_noise > 0 else 0.0)
    vcin = sampled + hold.s0_step(sampled)
    vra = np.full(count, float(vref))
    vrb = np.zeros(count)
    previous = np.zeros(count)

    codes = np.zeros(count, dtype=int)
    overrun = np.zeros(count, dtype=bool)
    pulses = np.zeros((count, bits), dtype=int)
    decisions = np.zeros(count, dtype=int)
    time_ns = np.zeros(count)
    reference, residue, left = (np.zeros((count, bits)) for _ in range(3))

    for step in range(bits):
        # phase one: halving, then the decision of the bit
        vr = halving(array, vra, vrb)
        high = decide(comparator, vcin - vr, (vcin + vr) / 2, previous, rng)
        decisions += 1
        previous = np.where(high, 1.0, -1.0)
        vra = vr + hold.s1_step(vr)
        reference[:, step] = vr
        step_ns = np.full(count, loop.halving_ns + loop.phase_one_ns)

        # phase two: subtraction where the bit is one, Crb emptied where it is zero
        vrb = np.zeros(count)
        ones = np.flatnonzero(high & ~overrun)
        if ones.size:
            start_in, start_rb = passive(array, vcin[ones], vr[ones])
            done = active(array, comparator, loop, step, start_in, start_rb, previous[ones], rng)
            vcin[ones], vrb[ones], previous[ones] = done.vcin, done.vcrb, done.previous
            pulses[ones, step] = done.pulses
            decisions[ones] += done.decisions
            overrun[ones] |= done.overrun
            step_ns[ones] += loop.passive_ns + done.decisions * loop.cycle_ns
        zeros = np.flatnonzero(~high)
        step_ns[zeros] += loop.discharge_ns
        codes += high.astype(int) << (bits - 1 - step)

        # hold: Cin leaks towards the input, Cra towards the top of Crb
        vcin = hold.leak(hold.s0_droop, vcin, sampled, step_ns)
        vra = hold.leak(hold.s1_droop, vra, np.where(high, vcin + vrb, 0.0), step_ns)
        time_ns += step_ns
        residue[:, step] = vcin
        left[:, step] = vrb

    codes[overrun] = -1
    return Result(vin, codes, overrun, pulses, decisions, time_ns, reference, residue, left)
