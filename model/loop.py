"""Reuvix loop plant in the z domain, one step per reference cycle, for ctrl's testbench."""

import math
from dataclasses import dataclass, field

import numpy as np

from model import amplitude_code

PS = 1e-12
RATIO = 16


@dataclass(frozen=True)
class Corner:
    """One corner's block figures, from the runs named in CORNERS."""

    name: str
    vdd: float
    beta: float
    range_low: float
    range_high: float
    overlap: float
    fine_step: float
    track_step: float
    coarse_delay: float
    fine_delay: float
    detector_offset: float
    divider_delay: float
    pre_settle: float

    # Eight bands of equal width w and spacing s fill the range: 7 s + w = high - low with
    # s = (1 - overlap) w, each tuned over the pump's compliance, vmid +- (vdd / 2 - 0.3 V).
    # The varactor is steepest at vmid, so each band follows a tanh of vctl with the knee KNEE.
    @property
    def band_width(self):
        return (self.range_high - self.range_low) / (7 * (1 - self.overlap) + 1)

    @property
    def band_spacing(self):
        return (1 - self.overlap) * self.band_width

    @property
    def span(self):
        return self.vdd / 2 - COMPLIANCE

    @property
    def gain(self):
        """df/dvctl at vmid."""
        return self.band_width / 2 / (KNEE * math.tanh(self.span / KNEE))

    @property
    def vmid(self):
        return self.vdd / 2

    def frequency(self, band, vctl):
        """f(band, vctl): a higher band code is lower, and vctl raises it."""
        top = self.range_high - self.band_width / 2
        tuning = self.band_width / 2 * math.tanh((vctl - self.vmid) / KNEE) / math.tanh(self.span / KNEE)
        return top - band * self.band_spacing + tuning


# A knee of 0.145 V gives 520 MHz/V at vmid on the typical band, as the whole IP showed at tt
# (523 MHz/V, doc/notes/loop-sign-run-start.md), against 243 MHz/V averaged over the band.
KNEE = 0.145
COMPLIANCE = 0.3

# Every value is from the schematic, at the corner named.
#   vdd                       the corner's supply
#   beta                      injection bench, beta (make bench runs, README bench table)
#   range_low, range_high     osc_tune, range_low and range_high (signoff run, README results)
#   overlap                   osc_tune, band_overlap (same run)
#   fine_step, track_step     cp, step_fine_up_mv and step_track_up_mv (doc/notes/cp-fine-step.md)
#   coarse_delay, fine_delay  refdel_range, coarse and fine step (README bench table)
#   detector_offset           bbpd, bbpd_offset_ps (README bench table)
#   divider_delay             dividers, tank edge to div16 (README bench table)
#   pre_settle                cp_window, PRE_SETTLE below

# Precharge to within 5 mV of vmid, the slower of the starts from 0.3 V and from vdd - 0.3 V
# (cp_window, pre_settle_ns and pre_settle_high_ns, schematic, runs /work/runs/cp/final_cp_window_tt
# and likewise for each corner). sc from the high end is the slowest, and ctrl's slow-precharge case
# takes it.
PRE_SETTLE = {"tt": 194e-9, "ss": 262e-9, "sc": 309e-9, "ff": 156e-9, "fh": 163e-9}

CORNERS = {
    "tt": Corner("tt", 1.20, 0.27, 2.965e9, 3.503e9, 0.615, 0.345e-3, 5.127e-3, 69 * PS, 0.74 * PS,
                 -5 * PS, 786 * PS, PRE_SETTLE["tt"]),
    "ss": Corner("ss", 1.14, 0.19, 2.880e9, 3.389e9, 0.541, 0.354e-3, 5.164e-3, 96 * PS, 0.93 * PS,
                 -8 * PS, 1072 * PS, PRE_SETTLE["ss"]),
    "ff": Corner("ff", 1.26, 0.37, 3.025e9, 3.595e9, 0.680, 0.356e-3, 5.285e-3, 50 * PS, 0.58 * PS,
                 -2 * PS, 579 * PS, PRE_SETTLE["ff"]),
}

# No bench measures these yet. cp's proportional resistor (XRZ) is sized for a kick of about
# three integral steps in track, so the kick is taken as the phase that three track steps
# gather in one reference cycle. The detector's random noise is a guess at the latch's input
# noise over div16's slew plus the reference's jitter.
PROP_STEPS = 3
DETECTOR_NOISE = 0.1 * PS

WINDOW = 0.1
EDGE_MARGIN = 0.05

# The tank's swing settles within 2 % this long after a step of the tail current (design review
# D1, a fixed current into the tail mirror at fh band 0 and sc band 7).
SWING_SETTLE = 50e-9


def swing(corner, band, code):
    """Settled swing a side (V) at an amplitude code, linear in code through the corner's points
    of model/amplitude_code.py, extended beyond them along the end segments and 0 below the start."""
    points = _swing_points(corner, band)
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 63:
        raise ValueError(f"amplitude code must be an integer 0 to 63, not {code!r}")
    codes = [point[0] for point in points]
    index = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(points) - 2))
    (code_a, swing_a), (code_b, swing_b) = points[index], points[index + 1]
    value = swing_a + (swing_b - swing_a) * (code - code_a) / (code_b - code_a)
    return max(value, 0.0)


def _swing_points(corner, band):
    table = amplitude_code.SWING.get(corner)
    if table is None:
        raise KeyError(f"no swing table for corner {corner!r}; known: {', '.join(amplitude_code.SWING)}")
    if isinstance(band, bool) or band not in table:
        raise KeyError(f"no swing points for band {band!r} at {corner}")
    points = tuple(table[band])
    if len(points) < 2:
        raise ValueError(f"{corner} band {band}: need two swing points, got {len(points)}")
    for point in points:
        if len(point) != 2 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in point):
            raise ValueError(f"{corner} band {band}: bad swing point {point!r}")
    codes = [point[0] for point in points]
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ValueError(f"{corner} band {band}: codes not rising ({codes})")
    return points


def swing_run(corner, band=None):
    """The runs that the corner's codes and swings came from (the band's own where they are named
    by band), as one line."""
    if corner not in amplitude_code.RUNS:
        raise KeyError(f"no runs named for corner {corner!r}")
    runs = amplitude_code.RUNS[corner]
    if isinstance(runs, str):
        names = [runs]
    elif isinstance(runs, dict) and band is None:
        names = sorted(set(map(str, runs.values())))
    elif isinstance(runs, dict):
        names = [str(runs[band])] if band in runs else []
    else:
        names = list(map(str, runs))
    text = ", ".join(names) or "no run named"
    provisional = getattr(amplitude_code, "PROVISIONAL", {}).get(corner)
    if provisional and (band is None or band in provisional):
        text += "; provisional" if band is not None else f"; bands {', '.join(map(str, provisional))} provisional"
    return text


# Where no stress run is named, the swing that puts the limit across a tank device is taken as
# the limit less the corner's supply, since vdd + swing reaches a drain against a grounded
# terminal.
STRESS_LIMIT = 1.5
SUPPLY = {"tt": 1.20, "ss": 1.14, "sc": 1.14, "ff": 1.26, "fh": 1.26}


def stress_swing(corner):
    """Swing a side (V) that puts the stress limit across a tank device at the corner, and its source.

    A stress code from osc_op (the lowest code over the limit in band 0) gives the swing of the
    code below it, the highest one known to be safe, and None there means no code reaches it."""
    if corner in getattr(amplitude_code, "STRESS_SWING", {}):
        return amplitude_code.STRESS_SWING[corner], "STRESS_SWING"
    stress_codes = getattr(amplitude_code, "STRESS_CODE", {})
    if corner in stress_codes:
        code = stress_codes[corner]
        if code is None:
            return math.inf, "no code over the stress limit"
        if isinstance(code, bool) or not isinstance(code, int) or not 1 <= code <= 63:
            raise ValueError(f"stress code {code!r} at {corner}")
        return swing(corner, 0, code - 1), f"band 0 below the stress code {code}"
    if corner not in SUPPLY:
        raise KeyError(f"no stress figure for corner {corner!r}")
    return STRESS_LIMIT - SUPPLY[corner], "estimate from the supply, no stress run"


def swing_flags(value):
    """swing_lo, swing_mid and swing_hi for a swing a side."""
    low, middle, high = amplitude_code.WINDOW_V
    if not low < middle < high:
        raise ValueError(f"window not rising: {amplitude_code.WINDOW_V}")
    return int(value < low), int(value > middle), int(value > high)


@dataclass
class Controls:
    """ctrl's outputs as the analog side captures them on the falling reference edge."""

    band: int = 4
    coarse: int = 3
    fine: int = 64
    inj_en: bool = False
    pump_en: bool = False
    track: bool = False
    ifine: bool = True
    prop: bool = False
    pre: bool = True
    en: bool = True
    amp_code: int = amplitude_code.RESET_CODE


@dataclass
class Cycle:
    """One reference edge: the detector's outputs and flags after it, and div32's edges up to the next.

    error is e- at this edge and drift the D that follows it. swing is the tank's swing a side
    after the edge and swing_lo, swing_mid, swing_hi its comparators. div32 holds (time after
    the edge, level) pairs.
    """

    dec: int
    dec_prev: int
    win_lo: int
    win_hi: int
    edge: int
    error: float
    drift: float
    pumped: bool
    swing: float = 0.0
    swing_lo: int = 1
    swing_mid: int = 0
    swing_hi: int = 0
    div32: list = field(default_factory=list)


def wrap(value, period):
    """value folded into [-period / 2, period / 2)."""
    return value - period * math.floor(value / period + 0.5)


class Plant:
    """The oscillator, injection, refdel, detector and pump as ctrl sees them.

    e is div16's lateness against its ideal edge. Between reference edges it grows by
    D = 16 / f - Tref, injection takes beta of its distance to the nearest lock point (they
    repeat every half tank period), and the detector decides on e less refd's delay, folded
    into one reference period because it samples a clock.
    """

    def __init__(self, corner, fref=200e6, scale=1.0, pull=0.0, lock_phase=40 * PS, vctl=None,
                 noise=DETECTOR_NOISE, prop_steps=PROP_STEPS, seed=1, swing_corner=None):
        self.corner = corner
        self.swing_corner = corner.name if swing_corner is None else swing_corner
        swing_run(self.swing_corner)
        self.swing = 0.0
        self.swing_scale = 1.0
        self.dead = False
        self.period = 1 / fref
        self.scale = scale
        self.pull = pull
        self.lock_phase = lock_phase
        self.noise = noise
        self.prop_kick = prop_steps * self.period * corner.track_step * corner.gain / (RATIO * fref)
        self.random = np.random.default_rng(seed)
        self.vctl = corner.vmid if vctl is None else vctl
        self.detune = 0.0
        self.error = 0.0
        self.phase = 0.0
        self.dec = 0
        self.dec_prev = 0
        self.armed = False
        self.injected = False

    def frequency(self, band):
        return self.corner.frequency(band, self.vctl) * self.scale + self.detune

    def threshold(self, coarse, fine):
        """refd's delay against that of the code (3, 64), plus the detector's offset."""
        corner = self.corner
        return (coarse - 3) * corner.coarse_delay + (fine - 64) * corner.fine_delay + corner.detector_offset

    def step(self, controls):
        corner = self.corner
        error = self.error

        # dec = 1 when div16 leads refd
        seen = error - self.threshold(controls.coarse, controls.fine) - (self.pull if self.injected else 0.0)
        seen += self.noise * self.random.standard_normal()
        self.dec_prev, self.dec = self.dec, int(wrap(seen, self.period) < 0)

        # pump: every decision with track, else the first after pump_en
        pumped = controls.track or (controls.pump_en and not self.armed)
        self.armed = controls.pump_en
        kick = 0.0
        if pumped:
            direction = -1 if self.dec else 1
            self.vctl += direction * (corner.fine_step if controls.ifine else corner.track_step)
            if controls.prop:
                kick = -direction * self.prop_kick
        if controls.pre:
            self.vctl += (corner.vmid - self.vctl) * (1 - math.exp(-3 * self.period / corner.pre_settle))
        self.vctl = min(max(self.vctl, COMPLIANCE), corner.vdd - COMPLIANCE)

        # injection, e+ = e- - beta (e- less the nearest lock point)
        frequency = self.frequency(controls.band)
        moved = error + kick
        if controls.inj_en:
            self.injected = True
            moved -= corner.beta * wrap(moved - self.lock_phase, self.period / RATIO / 2)
        self.phase -= (moved - error) * frequency

        # free run to the next edge; div32 toggles every 16 tank cycles, late by the divider
        drift = RATIO / frequency - self.period
        edges = []
        count = math.floor(self.phase / RATIO) + 1
        while count * RATIO <= self.phase + frequency * self.period:
            edges.append(((count * RATIO - self.phase) / frequency + corner.divider_delay, (count + 1) % 2))
            count += 1
        self.phase += frequency * self.period
        self.error = moved + drift

        # swing, first order toward the code's settled value
        settled = 0.0
        if controls.en and not self.dead:
            settled = self.swing_scale * swing(self.swing_corner, controls.band, controls.amp_code)
        self.swing += (settled - self.swing) * (1 - math.exp(-4 * self.period / SWING_SETTLE))
        swing_lo, swing_mid, swing_hi = swing_flags(self.swing)

        vmid = corner.vmid
        return Cycle(dec=self.dec, dec_prev=self.dec_prev, win_lo=int(self.vctl < vmid - WINDOW),
                     win_hi=int(self.vctl > vmid + WINDOW),
                     edge=int(not COMPLIANCE + EDGE_MARGIN <= self.vctl <= corner.vdd - COMPLIANCE - EDGE_MARGIN),
                     error=error, drift=drift, pumped=pumped, swing=self.swing, swing_lo=swing_lo,
                     swing_mid=swing_mid, swing_hi=swing_hi, div32=edges)


def mean_drift(drifts, window):
    """Mean D over the last window cycles, the detune the loop settles at."""
    values = _last(drifts, window)
    return float(np.mean(values))


def _last(drifts, window):
    values = np.asarray(drifts, dtype=float)
    if window < 1 or values.size < window:
        raise ValueError(f"need {window} cycles of drift, got {values.size}")
    values = values[-window:]
    if not np.all(np.isfinite(values)):
        raise ValueError("drift is not finite")
    return values


def worst_drift(drifts, window):
    """Largest |D| over the last window cycles."""
    return float(np.max(np.abs(_last(drifts, window))))
