"""Phase-domain model of the lane's clock loop and bang-bang CDR, one reference cycle a step."""
import bisect
import hashlib
import json
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.linalg import expm

from model import frontend

ROOT = Path(__file__).resolve().parent.parent
FILTER_NETLIST = ROOT / "circuits" / "lf.sp"

REFERENCE_PERIOD = 8e-9
DIVIDE = 32
UNIT = 62.5e-12
TARGET_HZ = DIVIDE / REFERENCE_PERIOD
SUBSTEPS = 32
BANDS = 16
BOLTZMANN = 1.380649e-23

# div32 takes div_rst on the first phi0 rise after the ref edge and first raises fb 32 VCO cycles
# after that rise, its two synchroniser cycles among them. Its ripple delays fb by about 180 ps
# at tt, 145 ps at fast and 245 ps at slow (benches/divider.py).
DIVIDER_DELAY = 180e-12

# bench transmitter
FAR_END_RANDOM_JITTER = 0.3e-12

# sampler-input waveform, points a UI
WAVE_POINTS = 64

NOISE_SOURCES = ("ring", "resistor", "far_end", "decision")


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


# loop filter

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
            "t": 1e12}


@dataclass(frozen=True)
class Filter:
    """R1 in series with C1, C2 on vctrl in every mode, and C2b joined to vctrl while sel_bb = 0,
    before rscale and cscale."""
    r1: float
    c1: float
    c2: float
    c2b: float

    @classmethod
    def from_netlist(cls, text):
        """The filter's values as the lf subcircuit writes them."""
        match = re.search(r"^\.subckt\s+lf\b.*?$(.*?)^\.ends\b", text,
                          flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise ParameterError("no subckt lf in the filter netlist")
        body = match.group(1)
        expected = {"r1": ("vctrl", "zero", "rscale"), "c1": ("zero", "vss", "cscale"),
                    "c2": ("vctrl", "vss", "cscale"), "c2b": ("c2b", "vss", "cscale")}
        values = {}
        for name, (plus, minus, scale) in expected.items():
            lines = re.findall(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s*$", body,
                               flags=re.IGNORECASE | re.MULTILINE)
            if len(lines) != 1:
                raise ParameterError(f"lf: {len(lines)} lines for {name.upper()}, expected one")
            nodes, value = lines[0][:2], lines[0][2]
            if tuple(node.lower() for node in nodes) != (plus, minus):
                raise ParameterError(f"lf: {name.upper()} between {nodes}, expected {plus} and {minus}")
            number = re.fullmatch(rf"\{{([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt]?)\*{scale}\}}", value,
                                  flags=re.IGNORECASE)
            if not number:
                raise ParameterError(f"lf: can't read {name.upper()} = {value}")
            values[name] = float(number.group(1)) * SUFFIXES.get(number.group(2).lower(), 1.0)
            if not math.isfinite(values[name]) or values[name] <= 0:
                raise ParameterError(f"lf: {name.upper()} is not a positive value")
        return cls(**values)

    @classmethod
    def read(cls, path=FILTER_NETLIST):
        try:
            return cls.from_netlist(Path(path).read_text())
        except OSError as problem:
            raise ParameterError(f"can't read the filter netlist {path}: {problem}") from None


def filter_equations(values, hold_ohm, switch_ohm, joined, hold):
    """State equations of (vctrl, vzero, vc2b): x' = A x + B (Icp, vmid) + G vn.

    vn is R1's thermal noise voltage in series with R1. C2b follows vctrl through the switch
    while joined and floats otherwise; the hold resistance pulls vctrl to vmid while held."""
    r1, c1, c2, c2b = values.r1, values.c1, values.c2, values.c2b
    join = 1.0 / switch_ohm if joined else 0.0
    pull = 1.0 / hold_ohm if hold else 0.0
    a = np.array([[-(1 / r1 + join + pull) / c2, 1 / (r1 * c2), join / c2],
                  [1 / (r1 * c1), -1 / (r1 * c1), 0.0],
                  [join / c2b, 0.0, -join / c2b]])
    b = np.array([[1 / c2, pull / c2], [0.0, 0.0], [0.0, 0.0]])
    g = np.array([[-1 / (r1 * c2)], [1 / (r1 * c1)], [0.0]])
    return a, b, g


def discretise(a, b, g, intensity, dt):
    """Exact zero-order-hold step and the covariance of the noise gathered over dt.

    The covariance is the integral of e^(A t) G q G' e^(A' t) over the step, for a white source
    of two-sided density q; the step adds L z with L L' equal to it and z unit normals."""
    states, inputs = a.shape[0], b.shape[1]
    block = np.zeros((states + inputs, states + inputs))
    block[:states, :states] = a
    block[:states, states:] = b
    exact = expm(block * dt)

    # Van Loan's exponential holds e^(-A h), which overflows for the switch's fast pole over a
    # whole reference cycle, so it is taken over a short step and doubled up to dt.
    halvings = max(int(math.ceil(math.log2(max(np.abs(a).sum(axis=1).max() * dt, 1.0)))), 0)
    short = dt / 2 ** halvings
    loan = np.zeros((2 * states, 2 * states))
    loan[:states, :states] = -a
    loan[:states, states:] = intensity * g @ g.T
    loan[states:, states:] = a.T
    gathered = expm(loan * short)
    covariance = gathered[states:, states:].T @ gathered[:states, states:]
    step = expm(a * short)
    for _ in range(halvings):
        covariance = covariance + step @ covariance @ step.T
        step = step @ step
    covariance = (covariance + covariance.T) / 2
    spread, axes = np.linalg.eigh(covariance)
    root = axes * np.sqrt(np.clip(spread, 0.0, None))
    return exact[:states, :states], exact[:states, states:], root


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
PATTERNS = {"prbs7": PRBS7, "traffic": TRAFFIC}


def assumptions():
    """What the model still takes as given: {name: (value or None, why)}."""
    return {
        "far_end_rj_ps": (FAR_END_RANDOM_JITTER * 1e12,
                          "random jitter of the bench transmitter's edges, a test condition that the "
                          "specification does not give, at a figure a lab pattern generator meets"),
        "divider_delay_ps": (DIVIDER_DELAY * 1e12,
                             "fb's delay after the VCO edge, from the divider bench at tt; the block runs "
                             "do not write it"),
        "sampler_instant": (None,
                            "each sampler takes the level at one instant, the aperture position after "
                            "its clock; the aperture width and sensitivity stay in the margins"),
        "rj_per_sample": (None,
                          "the far end's random jitter is drawn afresh for each sample, the spread of "
                          "an edge's jitter without its correlation between neighbouring samples"),
        "edge_offset_as_threshold": (None,
                                     "an edge sampler decides one above its measured offset, as the data "
                                     "samplers' thresholds are read"),
        "no_ctle_offset": (None,
                           "the CTLE's own offset is left out of the levels; the data samplers' trim "
                           "takes it out, but the untrimmed edge samplers would see it beside their own"),
        "ring_walk_white": (None,
                            "the ring's phase walks with white frequency noise at the measured "
                            "diffusion; flicker of the ring, of the pump and of the bias is left out"),
        "decision_noise_white": (None,
                                 "each decision draws its noise afresh, although the CTLE's noise is "
                                 "partly correlated between samples 31 ps apart"),
        "waveform_periodic": (None,
                              "the sampler input is the pattern's steady state through the project "
                              "channel and the CTLE at its block-run boost code, at the nominal UI"),
        "vote_charge_scaled": (None,
                               "the vote charges hold at the BB code and vmid, and move with the pump's "
                               "measured current at other codes and vctrl; a cycle with up and down "
                               "votes takes the sum of the two measured charges"),
        "switch_noiseless": (None,
                             "R1 is the only noisy part of the filter; C2b floats without leakage "
                             "while its switch is open"),
    }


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


def _positive(value, where):
    number = _number(value, where)
    if number <= 0:
        raise ParameterError(f"{where}: not positive")
    return number


def _code(value, where):
    code = str(value)
    if len(code) != 3 or set(code) - {"0", "1"}:
        raise ParameterError(f"{where}: {code!r} is not three bits")
    return int(code, 2)


def decode_trim(bits):
    """Sign-and-magnitude trim code (bit 5 the sign, 1 = negative) as ('+' or '-', magnitude)."""
    return ("-" if bits & 0x20 else "+"), bits & 0x1F


@dataclass
class Blocks:
    """Block parameters of one corner, as the block runs write them, and the loop filter's values."""
    corner: str
    vdd: float
    temperature: float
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
    diffusion: float
    noise_rms: float
    edge_offsets: np.ndarray
    vote_charges: dict
    idle_charge: float
    bb_code: int
    pfd_reset: float
    hold_ohm: float
    switch_ohm: float
    ctle: dict
    filter: Filter
    noisy: bool = True

    @classmethod
    def load(cls, path, netlist=FILTER_NETLIST):
        try:
            text = Path(path).read_text()
        except OSError as problem:
            raise ParameterError(f"can't read block parameters {path}: {problem}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as problem:
            raise ParameterError(f"garbled block parameters {path}: {problem}") from None
        return cls.from_dict(data, Filter.read(netlist))

    @classmethod
    def from_dict(cls, data, values=None):
        """Blocks from a parameter table; the filter's values from circuits/lf.sp unless given."""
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
            pumps[_code(_key(table, "code", f"cp.{mode}"), f"cp.{mode}.code")] = (volts, up, down)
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

        # A file without noise runs gives a quiet loop, like the lane deck: no ring walk, no
        # decision noise and edge samplers without offsets.
        noisy = _key(data, "noise_runs", "parameters")
        if not isinstance(noisy, bool):
            raise ParameterError("noise_runs: not true or false")
        if noisy:
            ring = _key(data, "ring", "parameters")
            noise = _key(data, "noise", "parameters")
            diffusion = _positive(_key(ring, "diffusion_s", "ring"), "ring.diffusion_s")
            noise_rms = _positive(_key(noise, "total_rms_v", "noise"), "noise.total_rms_v")
            edge_offsets = _series(_key(noise, "edge_offsets_v", "noise"), "noise.edge_offsets_v", 4)
        else:
            diffusion, noise_rms, edge_offsets = 0.0, 0.0, np.zeros(4)
        bb = _key(data, "bb", "parameters")
        charges = _key(bb, "charge_c", "bb")
        vote_charges = {direction: _series(_key(charges, direction, "bb.charge_c"), f"bb.charge_c.{direction}", 4)
                        for direction in ("up", "down")}
        # Both lists are charge into the filter, as measured. A pump whose votes are crossed is
        # simulated as it is, so that its loop shows it in its errors.
        idle_charge = _number(_key(bb, "idle_charge_c", "bb"), "bb.idle_charge_c")
        bb_code = _code(_key(bb, "code", "bb"), "bb.code")
        if bb_code not in pumps:
            raise ParameterError("bb.code: a pump code the cp runs did not measure")
        pfd = _key(data, "pfd", "parameters")
        lf = _key(data, "lf", "parameters")
        values = Filter.read() if values is None else values
        rscale = _number(_key(params, "rscale", "params"), "params.rscale")
        cscale = _number(_key(params, "cscale", "params"), "params.cscale")
        # The capacitance on vctrl in each mode is the block run's, which carries the wiring, the
        # junctions and a C2b switch that does not open; R1 and C1 are the netlist's.
        tracking = _positive(_key(lf, "track_c_f", "lf"), "lf.track_c_f")
        joined = _positive(_key(lf, "pfd_c_f", "lf"), "lf.pfd_c_f")
        # A C2b switch that never opens leaves nothing to join in PFD mode; a thousandth of the
        # tracking capacitance keeps C2b's state equation regular there.
        values = replace(values, c2=tracking / cscale,
                         c2b=max(joined - tracking, 1e-3 * tracking) / cscale)
        ctle = _key(data, "ctle", "parameters")
        if not isinstance(ctle, dict):
            raise ParameterError("ctle: expected a table")

        window = _key(data, "vwin", "parameters")
        return cls(corner=str(_key(data, "corner", "parameters")),
                   vdd=_number(_key(data, "vdd", "parameters"), "vdd"),
                   temperature=_number(_key(data, "temp", "parameters"), "temp"),
                   tx_ppm=_number(_key(data, "tx_ppm", "parameters"), "tx_ppm"),
                   vmid=_number(_key(data, "vmid_v", "parameters"), "vmid_v"),
                   vco_vmid=_number(_key(vco, "vmid_v", "vco"), "vco.vmid_v"),
                   bands=bands, curves=curves, spacing_error=spacing, pumps=pumps,
                   thresholds={sign: (np.array(sorted(table)), np.array([table[m] for m in sorted(table)]))
                               for sign, table in thresholds.items()},
                   aperture=_number(_key(sampler, "aperture_s", "sampler"), "sampler.aperture_s"),
                   rscale=rscale, cscale=cscale,
                   vlow=_number(_key(window, "low_v", "vwin"), "vwin.low_v"),
                   vhigh=_number(_key(window, "high_v", "vwin"), "vwin.high_v"),
                   diffusion=diffusion, noise_rms=noise_rms, edge_offsets=edge_offsets, noisy=noisy,
                   vote_charges=vote_charges, idle_charge=idle_charge, bb_code=bb_code,
                   pfd_reset=_positive(_key(pfd, "reset_s", "pfd"), "pfd.reset_s"),
                   hold_ohm=_positive(_key(lf, "hold_ohm", "lf"), "lf.hold_ohm"),
                   switch_ohm=_positive(_key(lf, "switch_ohm", "lf"), "lf.switch_ohm"),
                   ctle=ctle, filter=values)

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
        self.vote_currents = self.pump(self.bb_code, self.vmid)

    def vco_frequency(self, band, vctrl):
        """Ring frequency at a band and vctrl, extended linearly beyond the measured points."""
        v = min(max(vctrl, 0.0), self.vdd)
        return max(self.tables[band](v), 0.1 * self.bands[0])

    def kvco(self, band, vctrl, step=1e-3):
        return (self.vco_frequency(band, vctrl + step) - self.vco_frequency(band, vctrl - step)) / (2 * step)

    # charge pump
    def pump(self, code, vctrl):
        """(up, dn) currents at a pump code.

        icp2 picks the range and icp1 icp0 switch on one to four equal legs, so a code that the
        block runs did not measure scales the measured code of its range by the legs."""
        if code in self.pumps:
            volts, up, down = self.pumps[code]
            return float(np.interp(vctrl, volts, up)), float(np.interp(vctrl, volts, down))
        measured = [known for known in self.pumps if known >> 2 == code >> 2]
        if not measured:
            raise ParameterError(f"cp: no code measured in the range of code {code:03b}")
        up, down = self.pump(measured[0], vctrl)
        legs = ((code & 3) + 1) / ((measured[0] & 3) + 1)
        return up * legs, down * legs

    def votes(self, up, down):
        """Charge into the filter in one 4 GHz cycle under the pump's up and dn currents: for 0 to
        4 up voting pairs, for 0 to 4 down voting pairs, and in every cycle whether it votes or not.

        The measured charges hold at the BB code and vmid; other currents scale them by their
        ratio to the currents there. A cycle with votes both ways takes the sum."""
        measured_up, measured_down = self.vote_currents
        up_scale, down_scale = abs(up / measured_up), abs(down / measured_down)
        return ([0.0] + (self.vote_charges["up"] * up_scale).tolist(),
                [0.0] + (self.vote_charges["down"] * down_scale).tolist(),
                self.idle_charge * (up_scale + down_scale) / 2)

    # sampler
    def threshold(self, bits):
        """Measured threshold at a trim code, interpolated in magnitude within its sign."""
        sign, magnitude = decode_trim(bits)
        magnitudes, levels = self.thresholds[sign]
        return float(np.interp(magnitude, magnitudes, levels))

    def one_probability(self, bits, offset=0.0, signal=0.0):
        level = self.threshold(bits) + offset
        if not self.noisy:
            return 0.5 * (1 + np.sign(signal - level))
        return 0.5 * math.erfc((level - signal) / (self.noise_rms * math.sqrt(2)))

    # loop filter
    def filter_steps(self, dt):
        """Exact steps of the filter and its R1 noise over dt, by (C2b joined, hold on): the 3 x 3
        state step, the 3 x 2 input step (Icp, vmid) and the 3 x 3 noise root, flattened by rows."""
        values = replace(self.filter, r1=self.filter.r1 * self.rscale, c1=self.filter.c1 * self.cscale,
                         c2=self.filter.c2 * self.cscale, c2b=self.filter.c2b * self.cscale)
        # 4kTR one-sided is a white source of two-sided density 2kTR
        intensity = 2 * BOLTZMANN * (self.temperature + 273.15) * values.r1
        steps = {}
        for joined in (False, True):
            for hold in (False, True):
                a, b, g = filter_equations(values, self.hold_ohm, self.switch_ohm, joined, hold)
                exact, inputs, root = discretise(a, b, g, intensity, dt)
                steps[joined, hold] = tuple(np.concatenate([exact.ravel(), inputs.ravel(), root.ravel()]).tolist())
        return steps


def load(path):
    return Blocks.load(path)


# sampler-input waveform

def transmitter_period(bits, points):
    """One period of the bench transmitter's differential voltage for a repeating pattern,
    with the linear edges of frontend.transmitter, sampled points times a UI."""
    bits = np.asarray(bits)
    unit = UNIT
    step = unit / points
    position = np.arange(len(bits) * points)
    index = position // points
    within = (position % points) * step
    now = np.where(bits[index] == 1, 1.0, -1.0)
    before = np.where(bits[index - 1] == 1, 1.0, -1.0)
    ramp = np.clip(within / frontend.TX_EDGE, 0.0, 1.0)
    return 2 * frontend.TX_SWING * (before + (now - before) * ramp)


def periodic_output(front_end, source, step):
    """The front end's steady-state output for a source that repeats with its record's length.

    The same chain as FrontEnd.output, with each linear part taken as a circular convolution at
    the pattern's harmonics."""
    count = len(source)
    grid = np.fft.rfftfreq(count, step)
    first = front_end.to_pads(grid) * frontend._spread(front_end.stage1, front_end.frequency, grid)
    first /= front_end.limit1.slope
    middle = front_end.limit1(np.fft.irfft(np.fft.rfft(source) * first, count))
    second = frontend._spread(front_end.stage2, front_end.frequency, grid) / front_end.limit2.slope
    return front_end.limit2(np.fft.irfft(np.fft.rfft(middle) * second, count))


class Waveform:
    """The sampler input for a repeating pattern against the position in the far end's bits.

    Position p (UI) lies in bit floor(p) of the pattern, 0 at the mean crossing that starts
    bit 0, and the level there is the periodic wave at p x points + shift samples."""

    def __init__(self, values, bits, points, shift):
        values = np.asarray(values, dtype=float)
        self.bits = np.asarray(bits, dtype=np.int8)
        self.points = int(points)
        if values.ndim != 1 or len(values) != len(self.bits) * self.points:
            raise ParameterError("waveform: needs points samples for every bit of its pattern")
        if not np.all(np.isfinite(values)):
            raise ParameterError("waveform: values that are not finite")
        self.values = values
        self.shift = float(shift) % len(values)
        self.samples = np.append(values, values[0]).tolist()
        self.pattern = self.bits.tolist()
        self.centre = self.best_position()

    @classmethod
    def from_front_end(cls, front_end, bits, points=WAVE_POINTS):
        """The pattern through the front end, limiting included, aligned to its bits."""
        bits = np.asarray(bits, dtype=np.int8)
        values = periodic_output(front_end, transmitter_period(bits, points), UNIT / points)

        # mean crossing within the UI
        sign = values > 0
        rises = np.nonzero(sign != np.roll(sign, -1))[0]
        if len(rises) < 4:
            raise ParameterError("waveform: the pattern barely crosses zero at the sampler")
        following = values[(rises + 1) % len(values)]
        crossings = rises + values[rises] / (values[rises] - following)
        angle = 2 * np.pi * (crossings % points) / points
        crossing = (np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) % (2 * np.pi)) / (2 * np.pi) * points

        # the whole-bit delay that lines the decisions up with the pattern
        centres = np.interp((np.arange(len(bits)) + 0.5) * points + crossing, np.arange(len(values) + 1),
                            np.append(values, values[0]), period=len(values))
        sent = np.where(bits == 1, 1.0, -1.0)
        score = np.fft.irfft(np.conj(np.fft.rfft(sent)) * np.fft.rfft(np.sign(centres)), len(bits))
        delay = int(np.argmax(score))
        return cls(values, bits, points, crossing + delay * points)

    @classmethod
    def from_levels(cls, bits, one, zero, points=WAVE_POINTS):
        """A pattern with square bits at two levels, for known answers."""
        bits = np.asarray(bits, dtype=np.int8)
        return cls(np.repeat(np.where(bits == 1, one, zero), points), bits, points, 0.0)

    def level(self, bit, position):
        """Level at a position (UI) within a bit of the pattern; both may be arrays."""
        where = (np.asarray(bit) + np.asarray(position)) * self.points + self.shift
        return np.interp(where % len(self.values), np.arange(len(self.values) + 1),
                         np.append(self.values, self.values[0]))

    def best_position(self, bins=None):
        """Position within the bit (UI) half way across the pattern's eye at 0 V.

        The limiting CTLE flattens the eye's top, so its tallest point says little about where
        a bang-bang loop settles; the middle of its width does."""
        bins = self.points if bins is None else bins
        phase = (np.arange(bins) + 0.5) / bins
        levels = self.level(np.arange(len(self.bits))[:, None], phase[None, :])
        ones, zeros = levels[self.bits == 1], levels[self.bits == 0]
        if not len(ones) or not len(zeros):
            return 0.5
        height = ones.min(axis=0) - zeros.max(axis=0)
        best = int(np.argmax(height))
        if height[best] <= 0:
            return float(phase[best])
        low = best
        while low > 0 and height[low - 1] > 0:
            low -= 1
        high = best
        while high < bins - 1 and height[high + 1] > 0:
            high += 1
        left = phase[low] - (height[low] / (height[low] - height[low - 1]) / bins if low > 0 else 0.0)
        right = phase[high] + (height[high] / (height[high] - height[high + 1]) / bins
                               if high < bins - 1 else 0.0)
        return float((left + right) / 2)


_waveforms = {}


def waveform(ctle, name):
    """The sampler-input waveform of a far-end pattern through a corner's front end, kept for reuse."""
    key = (hashlib.sha1(json.dumps(ctle, sort_keys=True).encode()).hexdigest(), name)
    if key not in _waveforms:
        try:
            front_end = frontend.FrontEnd(ctle)
        except ValueError as problem:
            raise ParameterError(f"ctle: {problem}") from None
        _waveforms[key] = Waveform.from_front_end(front_end, PATTERNS[name])
    return _waveforms[key]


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

    def __init__(self, blocks, tx_ppm, seed=1, offsets=(0.0, 0.0, 0.0, 0.0), waveforms=None):
        self.blocks = blocks
        self.tx_ppm = tx_ppm
        self.offsets = list(offsets)
        self.waveforms = dict(waveforms or {})
        self.random = np.random.default_rng(seed)
        streams = np.random.SeedSequence(seed).spawn(len(NOISE_SOURCES))
        self.streams = {name: np.random.default_rng(stream) for name, stream in zip(NOISE_SOURCES, streams)}
        self.noise = set(NOISE_SOURCES) if blocks.noisy else set()
        self.far_end = "prbs7"
        self.drift = 0.0
        self.counting = False
        self.controls = None
        self.dt = REFERENCE_PERIOD / SUBSTEPS
        self.substep_filter = blocks.filter_steps(self.dt)
        self.cycle_filter = blocks.filter_steps(REFERENCE_PERIOD)
        self.sample_offsets = (blocks.spacing_error + blocks.aperture).tolist()
        self.sampler_cache = {}
        self.edge_thresholds = blocks.edge_offsets.tolist()
        self.reset()
        self.set_far_end_jitter()

    @classmethod
    def tracking(cls, blocks, tx_ppm, band, vctrl=None, icp=None, trim=0, seed=1, far_end="prbs7",
                 offsets=(0.0, 0.0, 0.0, 0.0), waveforms=None):
        """A loop already locked in BB mode: the data samplers in the middle of the pattern's eye,
        vctrl where the band meets the far end's rate unless given, the BB code unless icp is."""
        model = cls(blocks, tx_ppm, seed=seed, offsets=offsets, waveforms=waveforms)
        model.far_end = far_end
        if vctrl is None:
            vctrl = blocks.tables[band].control_for(1 / (4 * model.unit_tx))
        model.vctrl = model.vzero = model.vc2b = vctrl
        model.tx_start = model.sample_offsets[0] - model.waveform().centre * model.unit_tx
        model.controls = Controls(band=band, hold_mid=False, sel_bb=True,
                                  icp=blocks.bb_code if icp is None else icp, cal=False, trim=trim,
                                  div_rst=False)
        return model

    def run(self, cycles, controls=None):
        """Step a number of reference cycles under fixed controls (those of tracking() unless given)."""
        controls = controls or self.controls
        return [self.step(controls) for _ in range(cycles)]

    def reset(self):
        self.time = 0.0
        self.vctrl = self.vzero = self.vc2b = self.blocks.vmid
        self.phase = 0.0
        self.divider_start = self.fb_count = None
        self.up = self.down = False
        self.reset_at = None
        self.tx_start = 0.0
        self.rx_samples = None
        self.tx_bits = None
        self.last_data = None
        self.last_edge = None
        self.last_sample = None
        self.votes_up = self.votes_down = 0
        self.bits = 0
        self.errors = 0
        self.edge_phases = []
        self.data_record = []
        self.edge_record = []
        self.cycle_record = []

    def set_far_end_jitter(self, sj_ui_pp=0.0, sj_hz=0.0, rj_s=FAR_END_RANDOM_JITTER):
        """The far end's sinusoidal jitter (UI peak to peak, a later edge positive, zero phase
        now) and its random jitter (s rms); either may change between steps."""
        if sj_ui_pp < 0 or sj_hz < 0 or rj_s < 0:
            raise ValueError("far-end jitter amplitudes and frequency are not negative")
        self.sj_amplitude = sj_ui_pp / 2
        self.sj_omega = 2 * math.pi * sj_hz
        self.sj_start = self.time
        self.rj = rj_s

    def set_far_end_rate(self, tx_ppm):
        """Move the far end's rate between steps, its bit grid going on from where it stands."""
        sent = (self.time - self.tx_start) / self.unit_tx
        self.tx_ppm = tx_ppm
        self.tx_start = self.time - sent * self.unit_tx

    def far_end_jitter(self, time):
        """The far end's sinusoidal jitter at a time, in UI, later positive."""
        return self.sj_amplitude * math.sin(self.sj_omega * (time - self.sj_start))

    def waveform(self, far_end=None):
        name = far_end or self.far_end
        if name not in self.waveforms:
            self.waveforms[name] = waveform(self.blocks.ctle, name)
        return self.waveforms[name]

    @property
    def unit_tx(self):
        return UNIT / (1 + self.tx_ppm * 1e-6)

    def frequency(self, band):
        return self.blocks.vco_frequency(band, self.vctrl) * (1 + self.drift)

    def kick(self, band, fraction):
        """Move the filter's voltages by the step that shifts the VCO by a fraction."""
        step = fraction * self.blocks.vco_frequency(band, self.vctrl) / self.blocks.kvco(band, self.vctrl)
        self.vctrl += step
        self.vzero += step
        self.vc2b += step

    def draws(self, name, count, scale=1.0):
        """Normals of one noise source with a spread, or zeros while it is off."""
        if name in self.noise:
            return (scale * self.streams[name].standard_normal(count)).tolist()
        return [0.0] * count

    def sampler_levels(self, trim):
        """The data samplers' thresholds at the trim codes, planted offsets included, and their
        chances of reading a one at a zero input."""
        key = (trim, tuple(self.offsets))
        if key not in self.sampler_cache:
            codes = [(trim >> (6 * i)) & 0x3F for i in range(4)]
            self.sampler_cache[key] = (
                [self.blocks.threshold(code) + offset for code, offset in zip(codes, self.offsets)],
                [self.blocks.one_probability(code, offset) for code, offset in zip(codes, self.offsets)])
        return self.sampler_cache[key]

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
                    self.reset_at = moment + self.blocks.pfd_reset
        if self.up:
            up_time += stop - now
        if self.down:
            down_time += stop - now
        return up_time, down_time

    # samplers and bbpd
    def bang_bang(self, start, phase_start, frequency, charges):
        """Data and edge decisions of one substep, and the charge of the 4 GHz cycles it ends.

        Each sampler takes the level at its instant, moved by the far end's jitter, and decides
        against its threshold with the decision noise added. Pair i votes up when d(i) differs
        from e(i) and down when e(i) differs from d(i+1); the cycle's pair counts choose the
        measured charges."""
        up_charges, down_charges, idle_charge = charges
        charge = 0.0
        errors = bits = 0
        # The walk can carry the phase back or past a sample's boundary, so count on from the
        # last sample taken rather than from the phase.
        first = math.floor(phase_start * 8) + 1 if self.last_sample is None else self.last_sample + 1
        last = math.floor((phase_start + frequency * self.dt) * 8)
        if last < first:
            return charge, errors
        self.last_sample = last
        offsets = self.sample_offsets
        unit_tx = self.unit_tx
        tx_start = self.tx_start
        origin = start - phase_start / frequency - tx_start
        spacing = 1 / (8 * frequency)
        idle = self.far_end == "idle"
        if not idle:
            wave = self.waveform()
            samples, pattern, points, shift = wave.samples, wave.pattern, wave.points, wave.shift
            count, length = len(samples) - 1, len(pattern)
        thresholds = self.thresholds
        edge_thresholds = self.edge_thresholds
        sj_amplitude, sj_omega, sj_start = self.sj_amplitude, self.sj_omega, self.sj_start
        noise, jitter = self.noise_draws, self.jitter_draws
        draw = self.draw_index
        counting = self.counting
        data_record, edge_record, edge_phases = self.data_record, self.edge_record, self.edge_phases
        last_data, last_edge = self.last_data, self.last_edge
        votes_up, votes_down = self.votes_up, self.votes_down
        for sample in range(first, last + 1):
            k = sample & 7
            moment = origin + sample * spacing + offsets[k]
            ideal = moment / unit_tx
            position = ideal - jitter[draw]
            if sj_amplitude:
                position -= sj_amplitude * math.sin(sj_omega * (moment + tx_start - sj_start))
            if k & 1:
                if k == 1:
                    edge_phases.append((ideal - round(ideal)) * unit_tx)
                if idle:
                    last_edge = 0
                else:
                    x = position * points + shift
                    left = math.floor(x)
                    fraction = x - left
                    left %= count
                    level = samples[left] + fraction * (samples[left + 1] - samples[left])
                    last_edge = 1 if level + noise[draw] > edge_thresholds[k >> 1] else 0
                    if counting:
                        edge_record.append(position - round(position))
                draw += 1
                continue
            if idle:
                value = int(self.random.integers(2))
            else:
                x = position * points + shift
                left = math.floor(x)
                fraction = x - left
                left %= count
                level = samples[left] + fraction * (samples[left + 1] - samples[left])
                threshold = thresholds[k >> 1]
                value = 1 if level + noise[draw] > threshold else 0
                index = math.floor(position)
                sent = pattern[index % length]
                if value != sent:
                    errors += 1
                if counting:
                    bits += 1
                    data_record.append((moment + tx_start, position - index, level if sent else -level,
                                        threshold, sent, value, k >> 1, index % length))
            draw += 1
            if last_data is not None and last_edge is not None:
                votes_up += last_data != last_edge
                votes_down += last_edge != value
            last_data = value
            if k == 0:
                charge += up_charges[votes_up] + down_charges[votes_down] + idle_charge
                votes_up = votes_down = 0
        self.draw_index = draw
        self.last_data, self.last_edge = last_data, last_edge
        self.votes_up, self.votes_down = votes_up, votes_down
        if counting:
            self.bits += bits
            self.errors += errors
        return charge, errors

    def filter(self, current, step, draws):
        """One exact step of the loop filter under a constant pump current, with R1's noise."""
        a, b, c, d, e, f, g, h, i, ja, jb, ka, kb, la, lb, ma, mb, mc, na, nb, nc, oa, ob, oc = step
        x, y, z = self.vctrl, self.vzero, self.vc2b
        vmid = self.blocks.vmid
        p, q, r = draws
        vdd = self.blocks.vdd
        self.vctrl = min(max(a * x + b * y + c * z + ja * current + jb * vmid + ma * p + mb * q + mc * r, 0.0), vdd)
        self.vzero = min(max(d * x + e * y + f * z + ka * current + kb * vmid + na * p + nb * q + nc * r, 0.0), vdd)
        self.vc2b = min(max(g * x + h * y + i * z + la * current + lb * vmid + oa * p + ob * q + oc * r, 0.0), vdd)

    def step(self, controls):
        """Advance one reference cycle under the logic's outputs; the cycle starts on a ref edge."""
        blocks = self.blocks
        band = int(controls.band)
        hold = bool(controls.hold_mid)
        joined = not controls.sel_bb
        bang_bang = bool(controls.sel_bb) and not hold
        if controls.div_rst:
            self.divider_start = self.fb_count = None
        elif self.divider_start is None:
            self.divider_start = math.floor(self.phase) + 1 + DIVIDER_DELAY * self.frequency(band)
        if hold:
            self.up = self.down = False
            self.reset_at = None
        if not bang_bang:
            self.last_data = self.last_edge = self.last_sample = None
            self.votes_up = self.votes_down = 0

        cycle_start = self.time
        phase_start = self.phase
        # pump currents move little with vctrl within one cycle
        up_current, down_current = blocks.pump(int(controls.icp), self.vctrl)
        errors = 0
        walk = math.sqrt(blocks.diffusion * self.dt)
        steps = 1 if hold else SUBSTEPS
        ring = self.draws("ring", steps)
        resistor = self.draws("resistor", 3 * steps)
        if bang_bang:
            charges = blocks.votes(up_current, down_current)
            self.thresholds = self.sampler_levels(controls.trim)[0]
            samples = int(8 * REFERENCE_PERIOD * self.frequency(band) * 1.5) + 64
            self.noise_draws = self.draws("decision", samples, blocks.noise_rms)
            self.jitter_draws = self.draws("far_end", samples, self.rj / self.unit_tx)
            self.draw_index = 0
        if hold:
            # The pump is off and the PFD in reset, so one exact step serves the whole cycle.
            frequency = self.frequency(band)
            self.filter(0.0, self.cycle_filter[joined, True], resistor)
            self.phase += (0.5 * (frequency + self.frequency(band)) * REFERENCE_PERIOD
                           + ring[0] * frequency * math.sqrt(blocks.diffusion * REFERENCE_PERIOD))
        for substep in range(0 if hold else SUBSTEPS):
            start = cycle_start + substep * self.dt
            stop = start + self.dt
            frequency = self.frequency(band)
            phase_stop = self.phase + frequency * self.dt

            if bang_bang:
                charge, wrong = self.bang_bang(start, self.phase, frequency, charges)
                errors += wrong
            else:
                ref_edge = start if substep == 0 else None
                fb_edge = None
                if self.divider_start is not None:
                    # The walk can carry the phase back over an fb edge already given, or past
                    # one at a substep's boundary, so the edges are counted off one by one.
                    if self.fb_count is None:
                        count = max(math.floor((self.phase - self.divider_start) / DIVIDE), 0)
                    else:
                        count = self.fb_count
                    edge_phase = self.divider_start + (count + 1) * DIVIDE
                    if edge_phase <= phase_stop:
                        fb_edge = start + max(edge_phase - self.phase, 0.0) / frequency
                        self.fb_count = count + 1
                up_time, down_time = self.pfd_on_times(start, stop, ref_edge, fb_edge)
                charge = up_current * up_time - down_current * down_time

            self.filter(charge / self.dt, self.substep_filter[joined, False], resistor[3 * substep:3 * substep + 3])
            self.phase = phase_stop + ring[substep] * walk * frequency
        self.time = cycle_start + REFERENCE_PERIOD

        # bits the far end sent against those the lane took, for the harness
        slips = 0
        if controls.div_rst or controls.cal or self.far_end == "idle":
            self.rx_samples = self.tx_bits = None
        else:
            # The bit is read at data sampler 0's decision instant: its clock edge alone can sit
            # on a bit boundary when the aperture is long, and the count would flicker.
            rx_samples = math.floor(self.phase * 4)
            last_sample = (self.time - (self.phase - rx_samples / 4) / self.frequency(band)
                           + self.sample_offsets[0])
            tx_bits = math.floor((last_sample - self.tx_start) / self.unit_tx)
            if self.rx_samples is not None:
                slips = (tx_bits - self.tx_bits) - (rx_samples - self.rx_samples)
            self.rx_samples, self.tx_bits = rx_samples, tx_bits
        if self.counting:
            self.cycle_record.append((self.time, (self.time - self.tx_start) / self.unit_tx - 4 * self.phase,
                                      self.far_end_jitter(self.time)))

        sending = self.far_end != "idle"
        probabilities = self.sampler_levels(controls.trim)[1]
        return Cycle(vco_period=REFERENCE_PERIOD / (self.phase - phase_start),
                     vctrl=self.vctrl, slips=slips, errors=errors, bits=self.bits,
                     sig=sending and not controls.cal,
                     vlow=self.vctrl < blocks.vlow, vhigh=self.vctrl > blocks.vhigh,
                     one_probability=probabilities)

    # results
    def records(self):
        """What the counted bits left, as arrays.

        Data decisions: time_s, position_ui (within the far end's jittered bit, 0 at its
        crossing), level_v (the sampled level toward the sent bit, before threshold and noise),
        threshold_v, margin_v (level less threshold, toward the sent bit), sent, decided,
        sampler and bit (its index in the pattern). Edge samples: edge_position_ui against the
        nearest crossing. Reference cycles: cycle_time_s, clock_phase_ui (the recovered clock's
        delay against the far end's nominal bit grid) and sj_phase_ui (the far end's SJ)."""
        data = np.array(self.data_record, dtype=float).reshape(-1, 8)
        cycles = np.array(self.cycle_record, dtype=float).reshape(-1, 3)
        sent = data[:, 4].astype(np.int8)
        toward = np.where(sent == 1, 1.0, -1.0)
        return {"time_s": data[:, 0], "position_ui": data[:, 1], "level_v": data[:, 2],
                "threshold_v": data[:, 3], "margin_v": data[:, 2] - toward * data[:, 3],
                "sent": sent, "decided": data[:, 5].astype(np.int8),
                "sampler": data[:, 6].astype(np.int8), "bit": data[:, 7].astype(np.int64),
                "edge_position_ui": np.array(self.edge_record, dtype=float),
                "cycle_time_s": cycles[:, 0], "clock_phase_ui": cycles[:, 1], "sj_phase_ui": cycles[:, 2]}

    def sampling_phase(self, count=4096):
        """Mean data sampling position of the last samples against the eye's middle, in seconds."""
        if not self.data_record or self.far_end == "idle":
            return float("nan")
        # circular mean, since a loop parked at the crossing samples either side of it
        angle = 2 * np.pi * (np.array([row[1] for row in self.data_record[-count:]]) - self.waveform().centre)
        return float(np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi) * UNIT)

    def sampling_position(self):
        """Circular mean of the counted data sampling positions, in UI from the mean crossing."""
        if not self.data_record:
            return float("nan")
        angle = 2 * np.pi * np.array([row[1] for row in self.data_record])
        return float(np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi) % 1.0)

    def sampling_spread(self):
        """rms of the counted data sampling positions, in seconds."""
        if not self.data_record:
            return float("nan")
        return float(np.std([row[1] for row in self.data_record]) * UNIT)

    def dither(self, count=4096):
        """Peak-to-peak of the edge sampler's phase against the data crossing, in seconds."""
        recent = np.array(self.edge_phases[-count:])
        return float(recent.max() - recent.min()) if len(recent) else float("nan")
