"""Phase-domain model of the lane's clock loop and bang-bang CDR, one reference cycle a step."""
import bisect
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm

REFERENCE_PERIOD = 8e-9
DIVIDE = 32
UNIT = 62.5e-12
TARGET_HZ = DIVIDE / REFERENCE_PERIOD
SUBSTEPS = 32
BANDS = 16

class Curve:
    """A band's frequency against vctrl: a monotone cubic through the measured points, extended
    along the end slopes beyond them. The ring's curve bends strongly (its slope halves across
    0.26 to 0.44 V), so straight segments between three points read up to 0.5 % off. The block
    runs measure 0.20 to 0.50 V, so the straight ends serve only beyond the control range."""

    def __init__(self, volts, freqs):
        volts = np.asarray(volts, dtype=float)
        freqs = np.asarray(freqs, dtype=float)
        if len(volts) < 2 or len(volts) != len(freqs) or np.any(np.diff(volts) <= 0):
            raise ValueError("a curve needs two or more points at rising vctrl")
        if np.any(np.diff(freqs) <= 0):
            raise ValueError("the frequency does not rise with vctrl")
        spline = PchipInterpolator(volts, freqs)
        self.volts = volts.tolist()
        self.freqs = freqs.tolist()
        self.coefficients = spline.c.T.tolist()
        slope = spline.derivative()
        self.end_slopes = (float(slope(volts[0])), float(slope(volts[-1])))

    def __call__(self, vctrl):
        volts = self.volts
        if vctrl <= volts[0]:
            return self.freqs[0] + (vctrl - volts[0]) * self.end_slopes[0]
        if vctrl >= volts[-1]:
            return self.freqs[-1] + (vctrl - volts[-1]) * self.end_slopes[1]
        segment = bisect.bisect(volts, vctrl) - 1
        a, b, c, d = self.coefficients[segment]
        x = vctrl - volts[segment]
        return ((a * x + b) * x + c) * x + d

    def control_for(self, target_hz):
        """vctrl at which the curve meets the target."""
        volts, freqs = self.volts, self.freqs
        if target_hz <= freqs[0]:
            return volts[0] + (target_hz - freqs[0]) / self.end_slopes[0]
        if target_hz >= freqs[-1]:
            return volts[-1] + (target_hz - freqs[-1]) / self.end_slopes[1]
        low, high = volts[0], volts[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self(middle) < target_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# loop filter before rscale and cscale
R1 = 3.3e3
C1 = 27e-12
C2 = 2.7e-12

# The block runs give no PFD reset width or hold impedance yet, so these are the
# design's own figures: the reset pulse of the tri-state PFD, and the vmid source
# with the hold switch in series.
PFD_RESET = 50e-12
HOLD_RESISTANCE = 2.5e3

# div32 takes div_rst on the first phi0 rise after the ref edge and first raises fb 32 VCO cycles
# after that rise, its two synchroniser cycles among them. Its ripple delays fb by about 180 ps
# at tt, 145 ps at fast and 245 ps at slow (benches/divider.py).
DIVIDER_DELAY = 180e-12

BB_PULSE = 125e-12
SAMPLER_NOISE = 1e-3

# assumed budget at the sampler input (per half eye) and random jitter
RESIDUAL_OFFSET = 10e-3
NOISE_SIGMAS = 7
SENSITIVITY = 3e-3
RANDOM_JITTER = 0.5e-12


class ParameterError(ValueError):
    pass


def prbs(count, taps, length, seed=0x7F):
    """Fibonacci LFSR bits, x^length + x^taps + 1, as the bench transmitter sends PRBS7 (7, 6)."""
    state = seed & ((1 << length) - 1)
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        new = ((state >> (length - 1)) ^ (state >> (taps - 1))) & 1
        state = ((state << 1) | new) & ((1 << length) - 1)
        bits[index] = new
    return bits


PRBS7 = prbs(127, 6, 7)
TRAFFIC = prbs(32767, 14, 15)
PRBS7_LIST = PRBS7.tolist()
TRAFFIC_LIST = TRAFFIC.tolist()
JITTER_MASK = 1023
EYE_BINS = 4096


def assumptions():
    """The noise and jitter behind every error count of the model."""
    return {"residual_offset_mv": RESIDUAL_OFFSET * 1e3, "noise_rms_mv": SAMPLER_NOISE * 1e3,
            "noise_sigmas": NOISE_SIGMAS, "sensitivity_mv": SENSITIVITY * 1e3,
            "random_jitter_ps": RANDOM_JITTER * 1e12}


# parameters

def _number(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ParameterError(f"{where}: not finite")
    return number


def _series(value, where, length=None):
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{where}: expected a list of numbers")
    numbers = np.array([_number(item, where) for item in value])
    if length is not None and len(numbers) != length:
        raise ParameterError(f"{where}: {len(numbers)} values, expected {length}")
    return numbers


def _key(table, name, where):
    if not isinstance(table, dict) or name not in table:
        raise ParameterError(f"{where}: no {name}")
    return table[name]


def decode_trim(bits):
    """Sign-and-magnitude trim code (bit 5 the sign, 1 = negative) as ('+' or '-', magnitude)."""
    return ("-" if bits & 0x20 else "+"), bits & 0x1F


@dataclass
class Blocks:
    """Block parameters of one corner, as the block runs write them."""
    corner: str
    vdd: float
    tx_ppm: float
    vmid: float
    vco_vmid: float
    bands: np.ndarray
    curves: dict
    spacing_error: np.ndarray
    pumps: dict
    thresholds: dict
    aperture: float
    rscale: float
    cscale: float
    vlow: float
    vhigh: float

    @classmethod
    def load(cls, path):
        try:
            text = Path(path).read_text()
        except OSError as problem:
            raise ParameterError(f"can't read block parameters {path}: {problem}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as problem:
            raise ParameterError(f"garbled block parameters {path}: {problem}") from None
        return cls.from_dict(data)

    @classmethod
    def from_dict(cls, data):
        params = _key(data, "params", "parameters")
        vco = _key(data, "vco", "parameters")
        bands = _series(_key(vco, "bands_hz", "vco"), "vco.bands_hz", BANDS)
        if np.any(bands <= 0):
            raise ParameterError("vco.bands_hz: a band at or below 0 Hz")
        curves = {}
        for name, curve in _key(vco, "curves", "vco").items():
            band = int(name)
            if not 0 <= band < BANDS:
                raise ParameterError(f"vco.curves: no band {name}")
            volts = _series(_key(curve, "vctrl_v", f"vco.curves.{name}"), f"vco.curves.{name}.vctrl_v")
            freqs = _series(_key(curve, "freq_hz", f"vco.curves.{name}"), f"vco.curves.{name}.freq_hz",
                            len(volts))
            if len(volts) < 2 or np.any(np.diff(volts) <= 0) or np.any(freqs <= 0):
                raise ParameterError(f"vco.curves.{name}: needs rising vctrl and positive frequencies")
            if np.any(np.diff(freqs) <= 0):
                raise ParameterError(f"vco.curves.{name}: the frequency does not rise with vctrl")
            curves[band] = (volts, freqs)
        if not curves:
            raise ParameterError("vco.curves: no band has a curve")

        clock = _key(data, "clock", "parameters")
        spacing = _series(_key(clock, "spacing_error_s", "clock"), "clock.spacing_error_s", 8)

        cp = _key(data, "cp", "parameters")
        pumps = {}
        for mode in ("pfd", "bb"):
            table = _key(cp, mode, "cp")
            volts = _series(_key(table, "vctrl_v", f"cp.{mode}"), f"cp.{mode}.vctrl_v")
            if len(volts) > 1 and np.any(np.diff(volts) <= 0):
                raise ParameterError(f"cp.{mode}.vctrl_v: not rising")
            up = _series(_key(table, "up_a", f"cp.{mode}"), f"cp.{mode}.up_a", len(volts))
            down = _series(_key(table, "dn_a", f"cp.{mode}"), f"cp.{mode}.dn_a", len(volts))
            code = str(_key(table, "code", f"cp.{mode}"))
            if len(code) != 3 or set(code) - {"0", "1"}:
                raise ParameterError(f"cp.{mode}.code: {code!r} is not three bits")
            pumps[int(code, 2)] = (volts, up, down)
        if len(pumps) != 2:
            raise ParameterError("cp: the PFD and BB codes are the same")

        sampler = _key(data, "sampler", "parameters")
        codes = [str(code) for code in _key(sampler, "codes", "sampler")]
        levels = _series(_key(sampler, "threshold_v", "sampler"), "sampler.threshold_v", len(codes))
        thresholds = {"+": {}, "-": {}}
        for code, level in zip(codes, levels):
            sign = "-" if code.startswith("-") else "+"
            thresholds[sign][abs(int(code))] = level
        for sign in "+-":
            if 0 not in thresholds[sign] or 31 not in thresholds[sign]:
                raise ParameterError(f"sampler.codes: no {sign}0 or {sign}31")

        window = _key(data, "vwin", "parameters")
        return cls(corner=str(_key(data, "corner", "parameters")),
                   vdd=_number(_key(data, "vdd", "parameters"), "vdd"),
                   tx_ppm=_number(_key(data, "tx_ppm", "parameters"), "tx_ppm"),
                   vmid=_number(_key(data, "vmid_v", "parameters"), "vmid_v"),
                   vco_vmid=_number(_key(vco, "vmid_v", "vco"), "vco.vmid_v"),
                   bands=bands, curves=curves, spacing_error=spacing, pumps=pumps,
                   thresholds={sign: (np.array(sorted(table)), np.array([table[m] for m in sorted(table)]))
                               for sign, table in thresholds.items()},
                   aperture=_number(_key(sampler, "aperture_s", "sampler"), "sampler.aperture_s"),
                   rscale=_number(_key(params, "rscale", "params"), "params.rscale"),
                   cscale=_number(_key(params, "cscale", "params"), "params.cscale"),
                   vlow=_number(_key(window, "low_v", "vwin"), "vwin.low_v"),
                   vhigh=_number(_key(window, "high_v", "vwin"), "vwin.high_v"))

    # vco
    def nearest_curve(self, band):
        return min(self.curves, key=lambda measured: (abs(measured - band), measured))

    def __post_init__(self):
        self.tables = []
        for band in range(BANDS):
            volts, freqs = self.curves[self.nearest_curve(band)]
            if band not in self.curves:
                freqs = freqs * self.bands[band] / float(np.interp(self.vco_vmid, volts, freqs))
            self.tables.append(Curve(volts, freqs))

    def vco_frequency(self, band, vctrl):
        """Ring frequency at a band and vctrl, extended linearly beyond the measured points."""
        v = min(max(vctrl, 0.0), self.vdd)
        return max(self.tables[band](v), 0.1 * self.bands[0])

    def kvco(self, band, vctrl, step=1e-3):
        return (self.vco_frequency(band, vctrl + step) - self.vco_frequency(band, vctrl - step)) / (2 * step)

    # charge pump
    def pump(self, code, vctrl):
        """(up, dn) currents at a pump code; codes between the measured two are geometric."""
        if code in self.pumps:
            volts, up, down = self.pumps[code]
            return float(np.interp(vctrl, volts, up)), float(np.interp(vctrl, volts, down))
        low, high = sorted(self.pumps, key=lambda known: np.mean(np.abs(self.pumps[known][1])))
        fraction = (code - low) / (high - low)
        up_low, down_low = self.pump(low, vctrl)
        up_high, down_high = self.pump(high, vctrl)
        ratio = (abs(up_high) + abs(down_high)) / (abs(up_low) + abs(down_low))
        scale = ratio ** fraction
        return up_low * scale, down_low * scale

    # sampler
    def threshold(self, bits):
        """Measured threshold at a trim code, interpolated in magnitude within its sign."""
        sign, magnitude = decode_trim(bits)
        magnitudes, levels = self.thresholds[sign]
        return float(np.interp(magnitude, magnitudes, levels))

    def one_probability(self, bits, offset=0.0, signal=0.0):
        level = self.threshold(bits) + offset
        return 0.5 * math.erfc((level - signal) / (SAMPLER_NOISE * math.sqrt(2)))

    # loop filter
    def filter_steps(self, dt):
        """Exact zero-order-hold steps of R1 + C1 || C2, without and with the hold to vmid."""
        r1, c1, c2 = R1 * self.rscale, C1 * self.cscale, C2 * self.cscale
        steps = []
        for hold in (0.0, 1.0):
            a = np.array([[-1 / (r1 * c2) - hold / (HOLD_RESISTANCE * c2), 1 / (r1 * c2)],
                          [1 / (r1 * c1), -1 / (r1 * c1)]])
            b = np.array([[1 / c2, hold / (HOLD_RESISTANCE * c2)], [0.0, 0.0]])
            block = np.zeros((4, 4))
            block[:2, :2] = a
            block[:2, 2:] = b
            exact = expm(block * dt)
            steps.append((tuple(exact[:2, :2].ravel().tolist()), tuple(exact[:2, 2:].ravel().tolist())))
        return steps


def load(path):
    return Blocks.load(path)


# eye against phase

@dataclass
class Eye:
    """Eye height against the sampling position in UI, 0 at the data crossing the edge samplers see."""
    phase_ui: np.ndarray
    height_v: np.ndarray

    def __post_init__(self):
        self.phase_ui = np.asarray(self.phase_ui, dtype=float)
        self.height_v = np.asarray(self.height_v, dtype=float)
        if (self.phase_ui.ndim != 1 or len(self.phase_ui) < 3 or len(self.height_v) != len(self.phase_ui)
                or np.any(np.diff(self.phase_ui) <= 0) or not np.all(np.isfinite(self.height_v))):
            raise ParameterError("eye: needs rising phases and one finite height each")

        positions = (np.arange(EYE_BINS) + 0.5) / EYE_BINS
        self.closed = (self.margin(positions) <= 0).tolist()

    @property
    def centre(self):
        return float(self.phase_ui[np.argmax(self.height_v)])

    def margin(self, position):
        """Half the opening less the voltage budget, at a position within the bit (UI)."""
        height = np.interp(position % 1.0, self.phase_ui, self.height_v, left=0.0, right=0.0)
        return height / 2 - (RESIDUAL_OFFSET + NOISE_SIGMAS * SAMPLER_NOISE + SENSITIVITY)

    @classmethod
    def from_phases(cls, phase_s, opening_v, crossing_s, unit=UNIT):
        """One UI of a peak-distortion eye against time, from the data crossing on."""
        phase_s = np.asarray(phase_s, dtype=float)
        opening_v = np.asarray(opening_v, dtype=float)
        best = phase_s[np.argmax(opening_v)]
        crossing = crossing_s + math.floor((best - crossing_s) / unit) * unit
        position = (phase_s - crossing) / unit
        inside = (position >= 0) & (position < 1)
        return cls(position[inside], np.clip(opening_v[inside], 0.0, None))

    def save(self, path):
        Path(path).write_text(json.dumps({"phase_ui": self.phase_ui.tolist(),
                                          "height_v": self.height_v.tolist()}) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            return cls(data["phase_ui"], data["height_v"])
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as problem:
            raise ParameterError(f"can't read eye {path}: {problem}") from None


def triangle_eye(width=0.8, height=0.3, centre=0.5, points=101):
    phase = np.linspace(0.0, 1.0, points)
    return Eye(phase, np.clip(height * (1 - np.abs(phase - centre) / (width / 2)), 0.0, None))


# loop

@dataclass
class Controls:
    """The logic's outputs to the lane, read once a reference cycle."""
    band: int = 0
    hold_mid: bool = True
    sel_bb: bool = False
    icp: int = 7
    cal: bool = False
    trim: int = 0
    div_rst: bool = True


@dataclass
class Cycle:
    """What the lane gives the logic and the harness over one reference cycle."""
    vco_period: float
    vctrl: float
    slips: int
    errors: int
    bits: int
    sig: bool
    vlow: bool
    vhigh: bool
    one_probability: list = field(default_factory=list)


class Loop:
    """The lane's loops around the logic: VCO, divider, PFD, pump, filter, samplers and bbpd."""

    def __init__(self, blocks, eye, tx_ppm, seed=1, offsets=(0.0, 0.0, 0.0, 0.0)):
        self.blocks = blocks
        self.eye = eye
        self.tx_ppm = tx_ppm
        self.offsets = list(offsets)
        self.random = np.random.default_rng(seed)
        self.far_end = "prbs7"
        self.drift = 0.0
        self.counting = False
        self.dt = REFERENCE_PERIOD / SUBSTEPS
        self.free_substep = blocks.filter_steps(self.dt)[0]
        self.hold_cycle = blocks.filter_steps(REFERENCE_PERIOD)[1]
        self.sample_offsets = (blocks.spacing_error + blocks.aperture).tolist()
        self.reset()

    def reset(self):
        self.time = 0.0
        self.vctrl = self.blocks.vmid
        self.vzero = self.blocks.vmid
        self.phase = 0.0
        self.divider_start = None
        self.up = self.down = False
        self.reset_at = None
        self.tx_start = 0.0
        self.rx_samples = None
        self.tx_bits = None
        self.last_data = None
        self.last_edge = None
        self.cycle_early = self.cycle_late = False
        self.bits = 0
        self.errors = 0
        self.edge_phases = []
        self.data_positions = []

    @property
    def unit_tx(self):
        return UNIT / (1 + self.tx_ppm * 1e-6)

    def frequency(self, band):
        return self.blocks.vco_frequency(band, self.vctrl) * (1 + self.drift)

    def kick(self, band, fraction):
        """Move vctrl (and C1 with it) by the voltage that shifts the VCO by a fraction."""
        step = fraction * self.blocks.vco_frequency(band, self.vctrl) / self.blocks.kvco(band, self.vctrl)
        self.vctrl += step
        self.vzero += step

    # pfd
    def pfd_on_times(self, start, stop, ref_edge, fb_edge):
        """Seconds of up and dn within [start, stop] of the tri-state PFD with its reset pulse."""
        events = []
        if ref_edge is not None:
            events.append((ref_edge, "ref"))
        if fb_edge is not None:
            events.append((fb_edge, "fb"))
        up_time = down_time = 0.0
        now = start
        while True:
            pending = [e for e in events if e[0] <= stop]
            if self.reset_at is not None and self.reset_at <= stop:
                pending.append((self.reset_at, "clear"))
            if not pending:
                break
            moment, kind = min(pending, key=lambda e: (e[0], e[1] != "clear"))
            if self.up:
                up_time += moment - now
            if self.down:
                down_time += moment - now
            now = moment
            if kind == "clear":
                self.up = self.down = False
                self.reset_at = None
            else:
                events.remove((moment, kind))
                if kind == "ref":
                    self.up = True
                else:
                    self.down = True
                if self.up and self.down and self.reset_at is None:
                    self.reset_at = moment + PFD_RESET
        if self.up:
            up_time += stop - now
        if self.down:
            down_time += stop - now
        return up_time, down_time

    # bbpd
    def bang_bang(self, start, phase_start, frequency):
        """Data and edge samples of one substep, Alexander votes, and the BB pulses they fire."""
        pulses_up = pulses_down = 0
        errors = 0
        first = math.floor(phase_start * 8) + 1
        last = math.floor((phase_start + frequency * self.dt) * 8)
        offsets = self.sample_offsets
        unit_tx = self.unit_tx
        origin = start - phase_start / frequency - self.tx_start
        idle = self.far_end == "idle"
        pattern = TRAFFIC_LIST if self.far_end == "traffic" else PRBS7_LIST
        length = len(pattern)
        closed = self.eye.closed
        bins = len(closed)
        jitter = self.jitter
        for sample in range(first, last + 1):
            k = sample & 7
            ideal = (origin + sample / (8 * frequency) + offsets[k]) / unit_tx
            position = ideal + jitter[self.jitter_index & JITTER_MASK]
            self.jitter_index += 1
            index = math.floor(position)
            if k & 1:
                self.last_edge = 0 if idle else pattern[index % length]
                if k == 1:
                    self.edge_phases.append((ideal - round(ideal)) * unit_tx)
                continue
            if idle:
                value = int(self.random.integers(2))
            else:
                value = pattern[index % length]
                fraction = position - index
                if closed[int(fraction * bins)]:
                    errors += 1
                    value ^= 1
                if self.counting:
                    self.bits += 1
                    self.data_positions.append(fraction)
            if self.last_data is not None and self.last_edge is not None:
                self.cycle_early |= self.last_data != self.last_edge
                self.cycle_late |= self.last_edge != value
            self.last_data = value
            if k == 0:
                pulses_up += self.cycle_early
                pulses_down += self.cycle_late
                self.cycle_early = self.cycle_late = False
        if self.counting:
            self.errors += errors
        return pulses_up, pulses_down, errors

    def filter(self, current, exact):
        """One zero-order-hold step of the loop filter under a constant pump current."""
        (a, b, c, d), (e, f, g, h) = exact
        vmid = self.blocks.vmid
        vctrl = a * self.vctrl + b * self.vzero + e * current + f * vmid
        vzero = c * self.vctrl + d * self.vzero + g * current + h * vmid
        self.vctrl = min(max(vctrl, 0.0), self.blocks.vdd)
        self.vzero = min(max(vzero, 0.0), self.blocks.vdd)

    def step(self, controls):
        """Advance one reference cycle under the logic's outputs; the cycle starts on a ref edge."""
        blocks = self.blocks
        band = int(controls.band)
        hold = bool(controls.hold_mid)
        bang_bang = bool(controls.sel_bb) and not hold
        if controls.div_rst:
            self.divider_start = None
        elif self.divider_start is None:
            self.divider_start = math.floor(self.phase) + 1 + DIVIDER_DELAY * self.frequency(band)
        if hold:
            self.up = self.down = False
            self.reset_at = None
        if not bang_bang:
            self.last_data = self.last_edge = None
            self.cycle_early = self.cycle_late = False

        cycle_start = self.time
        phase_start = self.phase
        # pump currents move little with vctrl within one cycle
        up_current, down_current = blocks.pump(int(controls.icp), self.vctrl)
        errors = 0
        if bang_bang:
            self.jitter = self.random.normal(0.0, RANDOM_JITTER / self.unit_tx, JITTER_MASK + 1).tolist()
            self.jitter_index = 0
        if hold:
            # The pump is off and the PFD in reset, so one exact step serves the whole cycle.
            frequency = self.frequency(band)
            self.filter(0.0, self.hold_cycle)
            self.phase += 0.5 * (frequency + self.frequency(band)) * REFERENCE_PERIOD
        for substep in range(0 if hold else SUBSTEPS):
            start = cycle_start + substep * self.dt
            stop = start + self.dt
            frequency = self.frequency(band)
            phase_stop = self.phase + frequency * self.dt

            if bang_bang:
                pulses_up, pulses_down, wrong = self.bang_bang(start, self.phase, frequency)
                errors += wrong
                charge = (up_current * pulses_up - down_current * pulses_down) * BB_PULSE
            else:
                ref_edge = start if substep == 0 else None
                fb_edge = None
                if self.divider_start is not None:
                    count = max(math.floor((self.phase - self.divider_start) / DIVIDE), 0)
                    edge_phase = self.divider_start + (count + 1) * DIVIDE
                    if edge_phase <= phase_stop:
                        fb_edge = start + (edge_phase - self.phase) / frequency
                up_time, down_time = self.pfd_on_times(start, stop, ref_edge, fb_edge)
                charge = up_current * up_time - down_current * down_time

            self.filter(charge / self.dt, self.free_substep)
            self.phase = phase_stop
        self.time = cycle_start + REFERENCE_PERIOD

        # bits the far end sent against those the lane took, for the harness
        slips = 0
        if controls.div_rst or controls.cal or self.far_end == "idle":
            self.rx_samples = self.tx_bits = None
        else:
            rx_samples = math.floor(self.phase * 4)
            last_sample = self.time - (self.phase - rx_samples / 4) / self.frequency(band)
            tx_bits = math.floor((last_sample - self.tx_start) / self.unit_tx)
            if self.rx_samples is not None:
                slips = (tx_bits - self.tx_bits) - (rx_samples - self.rx_samples)
            self.rx_samples, self.tx_bits = rx_samples, tx_bits

        sending = self.far_end != "idle"
        probabilities = [blocks.one_probability((controls.trim >> (6 * i)) & 0x3F, self.offsets[i])
                         for i in range(4)]
        return Cycle(vco_period=REFERENCE_PERIOD / (self.phase - phase_start),
                     vctrl=self.vctrl, slips=slips, errors=errors, bits=self.bits,
                     sig=sending and not controls.cal,
                     vlow=self.vctrl < blocks.vlow, vhigh=self.vctrl > blocks.vhigh,
                     one_probability=probabilities)

    # results
    def sampling_phase(self, count=4096):
        """Mean data sampling position of the last samples against the eye's centre, in seconds."""
        if not self.data_positions:
            return float("nan")
        recent = np.array(self.data_positions[-count:])
        return float((recent.mean() - self.eye.centre) * UNIT)

    def dither(self, count=4096):
        """Peak-to-peak of the edge sampler's phase against the data crossing, in seconds."""
        recent = np.array(self.edge_phases[-count:])
        return float(recent.max() - recent.min()) if len(recent) else float("nan")
