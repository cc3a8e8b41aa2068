"""Receiver front end: the CTLE's measured response and limiting, and the chain from the far end."""
import re

import numpy as np

from model import channel
from model.spice import SpiceError, parse_figures, read_wrdata

# bench transmitter and pads, as the lane builds them
SOURCE_RESISTANCE = 50.0
TX_SWING = 0.3              # open-circuit volts a side, 600 mVppd into 100 ohm
TX_EDGE = 25e-12            # 0-100 % of a linear edge, 15 ps from 20 to 80 %
PAD = 200e-15

# boost code 11 (boost0, boost1), cal off
BOOST_CODE = (1, 1)
BOOST_FREQUENCY = 8e9
AC_POINTS = 50              # a decade
AC_DRIVE = 0.5
AC_START = 1e6
AC_STOP = 1e11
SWEEP_LIMIT = 0.8           # differential volts either side of zero
SWEEP_STEP = 5e-3


# decks

def _samplers():
    """Eight samplers held in precharge and the signal detect, as in the lane's front end."""
    lines = [f"xsampler{k} op on 0 0 0 0 0 0 0 q{k} qb{k} vdd 0 sampler" for k in range(8)]
    # The latches hold no state in precharge, so resistors pick one for the operating point.
    lines += [f"rq{k} q{k} 0 1meg" for k in range(8)]
    lines += [f"rqb{k} qb{k} vdd 1meg" for k in range(8)]
    lines += ["xsigdet op on sig vdd 0 sigdet", "csig sig 0 1f"]
    return "\n".join(lines)


def _bias():
    return "xbias ib_ctle ib_cp vmid vdd 0 bias"


def _boost(boost=BOOST_CODE):
    return " ".join("vdd" if bit else "0" for bit in boost)


def ac_deck(runner, name, boost=BOOST_CODE):
    """Far end 50 ohm a side and pads, term, CTLE and the samplers: op, then .ac."""
    waves = {}
    for key, node in (("tp", "v(tp)"), ("tn", "v(tn)"), ("mid", "v(xctle.mid_p,xctle.mid_n)"),
                      ("out", "v(op,on)")):
        waves[f"{key}_re"] = f"real({node})"
        waves[f"{key}_im"] = f"imag({node})"
    deck = "\n".join([
        f"* CTLE small signal, {name}, corner {runner.corner.name}",
        runner.includes(),
        "vsupply vdd 0 {vdd}",
        "* far end at the term's common mode",
        f"vtxp txp 0 dc {{0.7*vdd}} ac {AC_DRIVE:g}",
        f"vtxn txn 0 dc {{0.7*vdd}} ac {AC_DRIVE:g} 180",
        f"rtxp txp tp {SOURCE_RESISTANCE:g}",
        f"rtxn txn tn {SOURCE_RESISTANCE:g}",
        f"cpadp tp 0 {PAD:g}",
        f"cpadn tn 0 {PAD:g}",
        _bias(),
        "vbias ib_ctle ib_sense 0",
        "xterm tp tn vcm vdd 0 term",
        f"xctle tp tn vcm ib_sense 0 {_boost(boost)} op on vdd 0 ctle",
        _samplers(),
        ".options rshunt=1e9",
        ".control",
        "op",
        "let output_cm = (v(op) + v(on)) / 2",
        "let middle_cm = (v(xctle.mid_p) + v(xctle.mid_n)) / 2",
        "let input_cm = v(vcm)",
        "let bias = i(vbias) * 1e6",
        'echo "output_cm_v = $&output_cm"',
        'echo "mid_cm_v = $&middle_cm"',
        'echo "input_cm_v = $&input_cm"',
        'echo "bias_ua = $&bias"',
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        *[f"let {key} = {node}" for key, node in waves.items()],
        f"wrdata {name}.txt {' '.join(waves)}",
        ".endc",
        ".end",
        ""])
    return deck, list(waves)


def probe_subckt(netlist_text):
    """The netlist's ctle with its stage-2 gates brought out as ports, so a bench can drive them."""
    match = re.search(r"^\.subckt\s+ctle\s+(.*?)$(.*?)^\.ends\b[^\n]*", netlist_text,
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SpiceError("no subckt ctle in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    if re.match(r"\s*\+", body):
        raise SpiceError("continued .subckt line of ctle")
    for node in ("mid_p", "mid_n"):
        if not re.search(rf"\s{node}\s", body):
            raise SpiceError(f"ctle has no node {node}")
    return "\n".join([f".subckt ctle_probe {' '.join(ports)} mid_p mid_n", body.strip("\n"),
                      ".ends ctle_probe"])


def dc_deck(runner, name, stage, middle_cm, boost=BOOST_CODE):
    """Large-signal transfer of one stage: stage 1 from the pads to mid, stage 2 from mid to out."""
    sweep = f"dc vdiff {-SWEEP_LIMIT:g} {SWEEP_LIMIT:g} {SWEEP_STEP:g}"
    common = ["vsupply vdd 0 {vdd}", "vdiff diff 0 0", _bias()]
    if stage == 1:
        circuit = ["etp tp cm diff 0 0.5", "etn tn cm diff 0 -0.5", "vcm cm 0 {0.7*vdd}",
                   "xterm tp tn vcm vdd 0 term",
                   f"xctle tp tn vcm ib_ctle 0 {_boost(boost)} op on vdd 0 ctle"]
        measured = "v(xctle.mid_p,xctle.mid_n)"
    else:
        circuit = [probe_subckt(runner.corner.netlist.read_text()),
                   "vcm cm 0 {0.7*vdd}", f"vmid mcm 0 {middle_cm:.6g}",
                   "emp mp mcm diff 0 0.5", "emn mn mcm diff 0 -0.5",
                   f"xctle cm cm cm ib_ctle 0 {_boost(boost)} op on vdd 0 mp mn ctle_probe"]
        measured = "v(op,on)"
    deck = "\n".join([f"* CTLE stage {stage} transfer, {name}, corner {runner.corner.name}",
                      runner.includes(), *common, *circuit, ".options rshunt=1e9", ".control",
                      sweep, f"let transfer = {measured}", f"wrdata {name}.txt transfer", ".endc",
                      ".end", ""])
    return deck


# measurements

def _complex(data, key):
    return data[f"{key}_re"] + 1j * data[f"{key}_im"]


def _suffix(boost):
    return "" if tuple(boost) == BOOST_CODE else "_boost" + "".join(str(bit) for bit in reversed(boost))


def small_signal(runner, boost=BOOST_CODE):
    """Response of the CTLE and of each stage, the load on the pads, and the operating point."""
    name = "ctle_ac" + _suffix(boost)
    deck, waves = ac_deck(runner, name, boost)
    output = runner.corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    figures = parse_figures(runner.execute(name, deck))
    for key in ("output_cm_v", "mid_cm_v", "input_cm_v", "bias_ua"):
        if key not in figures:
            raise SpiceError(f"{name}: no {key} in the log")
    data = read_wrdata(output, waves)
    frequency = data["time"]
    if len(frequency) < AC_POINTS * 4 or frequency[-1] < 0.999 * AC_STOP:
        raise SpiceError(f"{name}: .ac stopped at {frequency[-1]:.4g} Hz")
    positive, negative = _complex(data, "tp"), _complex(data, "tn")
    pads = positive - negative
    middle, out = _complex(data, "mid"), _complex(data, "out")

    # Each side of the far end is a 0.5 V ac source behind 50 ohm, so the current into the pad
    # node gives the admittance of pad, term and CTLE together; the pad is taken off.
    load = (AC_DRIVE - positive) / (SOURCE_RESISTANCE * positive) - 2j * np.pi * frequency * PAD

    response = out / pads
    gain_db = 20 * np.log10(np.abs(response))
    dc_gain_db = float(gain_db[0])
    boost_db = float(np.interp(np.log(BOOST_FREQUENCY), np.log(frequency), gain_db)) - dc_gain_db
    return {
        "freq_hz": frequency.tolist(),
        "h_re": response.real.tolist(), "h_im": response.imag.tolist(),
        "boost_db": boost_db, "dc_gain_db": dc_gain_db,
        "output_cm_v": figures["output_cm_v"], "mid_cm_v": figures["mid_cm_v"],
        "input_cm_v": figures["input_cm_v"], "bias_ua": figures["bias_ua"],
        "stage1_re": (middle / pads).real.tolist(), "stage1_im": (middle / pads).imag.tolist(),
        "stage2_re": (out / middle).real.tolist(), "stage2_im": (out / middle).imag.tolist(),
        "load_re": load.real.tolist(), "load_im": load.imag.tolist(),
    }


def transfer(runner, stage, middle_cm, boost=BOOST_CODE):
    """Differential DC transfer of one stage over +-SWEEP_LIMIT."""
    name = f"ctle_dc{stage}" + _suffix(boost)
    output = runner.corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    runner.execute(name, dc_deck(runner, name, stage, middle_cm, boost))
    data = read_wrdata(output, ["transfer"])
    steps = int(round(2 * SWEEP_LIMIT / SWEEP_STEP)) + 1
    if len(data["time"]) != steps:
        raise SpiceError(f"{name}: {len(data['time'])} sweep points, expected {steps}")
    if np.any(np.diff(data["transfer"]) <= 0):
        raise SpiceError(f"{name}: the transfer does not rise steadily with the input")
    return {"in_v": data["time"].tolist(), "out_v": data["transfer"].tolist()}


def measure(runner, boost=BOOST_CODE):
    """The "ctle" entry of the block parameters at the runner's corner, at a boost code."""
    result = small_signal(runner, boost)
    result["limit1"] = transfer(runner, 1, result["mid_cm_v"], boost)
    result["limit2"] = transfer(runner, 2, result["mid_cm_v"], boost)
    return result


# the chain from the far end to the sampler input

def _spread(values, frequency, grid, fade=True):
    """Complex samples on a log grid spread onto grid by magnitude and phase.

    A raised cosine takes the response to zero over the top octave of the measured range: a
    brick wall at the last point would ring for tens of picoseconds after each limited edge."""
    values = np.asarray(values)
    magnitude = np.log(np.abs(values))
    phase = np.unwrap(np.angle(values))
    where = np.log(np.clip(grid, frequency[0], frequency[-1]))
    spread = np.exp(np.interp(where, np.log(frequency), magnitude)
                    + 1j * np.interp(where, np.log(frequency), phase))
    spread[grid < frequency[0]] = np.abs(values[0]) * np.sign(values[0].real)
    if not fade:
        return spread
    top = frequency[-1]
    share = np.clip((grid - top / 2) / (top / 2), 0.0, 1.0)
    return spread * (1 + np.cos(np.pi * share)) / 2


class Limiter:
    """A stage's measured DC transfer, held at its end values beyond the sweep."""

    def __init__(self, table):
        self.inputs = np.asarray(table["in_v"], dtype=float)
        self.outputs = np.asarray(table["out_v"], dtype=float)
        if self.inputs.shape != self.outputs.shape or len(self.inputs) < 5:
            raise ValueError("limiter table of mismatched or too few points")
        if not (np.all(np.isfinite(self.inputs)) and np.all(np.isfinite(self.outputs))):
            raise ValueError("limiter table with values that are not finite")
        if np.any(np.diff(self.inputs) <= 0) or np.any(np.diff(self.outputs) <= 0):
            raise ValueError("limiter table that does not rise steadily")
        if not self.inputs[0] < 0 < self.inputs[-1]:
            raise ValueError("limiter table that does not span zero")
        self.slope = float(np.interp(0.0, self.inputs[1:] / 2 + self.inputs[:-1] / 2,
                                     np.diff(self.outputs) / np.diff(self.inputs)))

    def __call__(self, value):
        return np.interp(value, self.inputs, self.outputs)


class FrontEnd:
    """Far end to the sampler input: y = f2(L2 * f1(L1 * G * x)).

    x is the transmitter's differential open-circuit voltage. G = Vrx / Vs is the linear path
    through 50 ohm, the near pad, the line, the far pad and the term and CTLE input admittance
    Yl, from the ABCD chain as Vrx / Vs = 1 / (A + B Yl). Stage k of the CTLE is its measured
    response Hk = fk'(0) Lk, with Lk(0) = 1 ahead of its measured DC transfer fk (a Wiener stage),
    so for small signals y = H1 H2 G x."""

    def __init__(self, ctle, length=channel.LENGTH):
        self.length = length
        try:
            self.frequency = np.asarray(ctle["freq_hz"], dtype=float)
            self.stage1 = np.asarray(ctle["stage1_re"]) + 1j * np.asarray(ctle["stage1_im"])
            self.stage2 = np.asarray(ctle["stage2_re"]) + 1j * np.asarray(ctle["stage2_im"])
            self.load = np.asarray(ctle["load_re"]) + 1j * np.asarray(ctle["load_im"])
            self.limit1 = Limiter(ctle["limit1"])
            self.limit2 = Limiter(ctle["limit2"])
        except KeyError as missing:
            raise ValueError(f"ctle parameters without {missing.args[0]}") from None
        count = len(self.frequency)
        if count < 10 or any(len(v) != count for v in (self.stage1, self.stage2, self.load)):
            raise ValueError("ctle responses of unequal or too few points")
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise ValueError("ctle frequencies that do not rise from above zero")
        for values in (self.stage1, self.stage2, self.load):
            if not np.all(np.isfinite(values)) or np.any(values == 0):
                raise ValueError("ctle responses with values that are zero or not finite")

    def to_pads(self, grid):
        """G = Vrx / Vs, one side (and differentially)."""
        omega = 2 * np.pi * grid
        one, zero = np.ones_like(omega, dtype=complex), np.zeros_like(omega, dtype=complex)
        pad = (one, zero, 1j * omega * PAD, one)
        chain = _cascade((one, SOURCE_RESISTANCE * one, zero, one), pad)
        chain = _cascade(chain, channel.abcd_line(grid, self.length))
        chain = _cascade(chain, pad)
        load = _spread(self.load, self.frequency, grid, fade=False)
        return 1 / (chain[0] + chain[1] * load)

    def output(self, source, step):
        """Sampler-input waveform for a transmitter waveform sampled every step.

        The source rests at its first value before the record starts; the record should end
        with a stretch at least as long as the responses take to settle."""
        source = np.asarray(source, dtype=float)
        count = 2 * len(source)
        grid = np.fft.rfftfreq(count, step)
        first = self.to_pads(grid)
        first *= _spread(self.stage1, self.frequency, grid) / self.limit1.slope
        middle = self.limit1(_filter(source, first, count))
        second = _spread(self.stage2, self.frequency, grid) / self.limit2.slope
        return self.limit2(_filter(middle, second, count))


def _cascade(first, second):
    a, b, c, d = first
    e, f, g, h = second
    return a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h


def _filter(wave, response, count):
    """wave through response, with the wave's first value carried at DC."""
    rest = wave[0]
    shaped = np.fft.irfft(np.fft.rfft(wave - rest, count) * response, count)[:len(wave)]
    return shaped + rest * response[0].real


def transmitter(bits, unit, step, start=0.0, tail=3e-9):
    """Differential open-circuit voltage of the bench transmitter, sampled every step.

    The line rests at a zero until bit 0 starts at `start`; each change of level is a linear
    edge of TX_EDGE from the bit boundary, as the lane's PWL source makes it."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a sequence of zeros and ones")
    time = np.arange(0, start + len(bits) * unit + tail, step)
    levels = np.concatenate([[-1.0], np.where(bits == 1, 1.0, -1.0)])
    wave = np.full_like(time, -1.0)
    for index in np.nonzero(np.diff(levels))[0]:
        edge = start + index * unit
        ramp = np.clip((time - edge) / TX_EDGE, 0.0, 1.0)
        wave += (levels[index + 1] - levels[index]) * ramp
    return time, 2 * TX_SWING * wave
