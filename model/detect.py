"""Signal detect and vctrl window: their decks, thresholds and the model's entry."""
import math
import re

import numpy as np

from model.spice import SpiceError, read_wrdata

SEEDS = tuple(range(1, 31))

# sigdet: a differential DC sweep around the CTLE's output common mode
SIGDET_SWEEP = 0.4          # volts either side of zero
SIGDET_STEP = 2e-3

# vwin: vctrl swept through each window
VWIN_TARGETS = {"low": 0.23, "high": 0.47}
VWIN_SWEEPS = {"low": (0.0, 0.40), "high": (0.30, 0.66)}   # to the slow supply
VWIN_STEP = 1e-3
VMID_SOURCE = 4.52e3        # the bias block's divider seen from vmid, scaled by rscale


class DetectError(ValueError):
    pass


# measurements

def crossings(x, y, level):
    """Where y passes level, as (x, rising) pairs with x linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise DetectError("a sweep needs two equal columns of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise DetectError("a sweep holds values that are not finite")
    if np.any(np.diff(x) <= 0):
        raise DetectError("the swept values do not rise")
    above = y > level
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        y0, y1 = y[index], y[index + 1]
        at = x[index] + (level - y0) * (x[index + 1] - x[index]) / (y1 - y0)
        found.append((float(at), bool(y1 > y0)))
    return found


def sigdet_thresholds(differential, sig, vdd):
    """Trip amplitudes of sig for each input sign, (negative, positive), as positive volts.

    The sweep runs from a negative to a positive differential. sig must be high at both ends;
    the crossings nearest zero on each side are the trip points, and a detector already high at
    zero trips at zero."""
    differential = np.asarray(differential, dtype=float)
    sig = np.asarray(sig, dtype=float)
    points = crossings(differential, sig, vdd / 2)
    if differential[0] >= 0 or differential[-1] <= 0:
        raise DetectError("the sweep does not run from a negative to a positive input")
    if sig[0] <= vdd / 2 or sig[-1] <= vdd / 2:
        raise DetectError("sig does not assert at the ends of the sweep")
    zero = float(np.interp(0.0, differential, sig))
    if zero > vdd / 2:
        return 0.0, 0.0
    falling = [at for at, rising in points if not rising and at < 0]
    rising = [at for at, rising in points if rising and at > 0]
    if not falling or not rising:
        raise DetectError("sig does not switch on both sides of zero")
    return -max(falling), min(rising)


def window_threshold(vctrl, output, vdd, below):
    """The one vctrl at which a window output switches.

    A below output (vlow) is high at the low end of the sweep and low at the top, an above
    output (vhigh) the other way round; anything else is refused."""
    output = np.asarray(output, dtype=float)
    points = crossings(vctrl, output, vdd / 2)
    expected = [(output[0] > vdd / 2) == below, (output[-1] > vdd / 2) != below]
    if not all(expected):
        raise DetectError(f"{'vlow' if below else 'vhigh'} does not switch across the sweep")
    if len(points) != 1:
        raise DetectError(f"{'vlow' if below else 'vhigh'} switches {len(points)} times in the sweep")
    return points[0][0]


def spread(values):
    """Lowest, highest and standard deviation of a list of finite numbers."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise DetectError("no values to spread")
    if not np.all(np.isfinite(values)):
        raise DetectError("values that are not finite")
    return float(values.min()), float(values.max()), float(values.std())


def held_high(time, wave, vdd, start, stop):
    """True when wave stays above vdd/2 from start to stop."""
    return _window(time, wave, start, stop).min() > vdd / 2


def ever_high(time, wave, vdd, start, stop):
    """True when wave is above vdd/2 anywhere from start to stop."""
    return _window(time, wave, start, stop).max() > vdd / 2


def _window(time, wave, start, stop):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2 or not np.all(np.isfinite(wave)):
        raise DetectError("a garbled waveform")
    if not start < stop or time[0] > start or time[-1] < stop:
        raise DetectError(f"the waveform does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise DetectError("no sample inside the window")
    return np.concatenate([[np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]])


# netlist text

def subckt_text(netlist, name):
    """One subcircuit of a netlist, from .subckt to its .ends."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist,
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SpiceError(f"no subckt {name} in the netlist")
    return match.group(0) + "\n"


# decks

def _includes(runner, extra):
    lines = [f".include {runner.corner.header}", f".include {runner.corner.netlist}"]
    if extra is not None:
        lines.append(f".include {extra}")
    return lines


def sigdet_dc(runner, cell, cm, idle, extra=None, name="sigdet_dc"):
    """Trip points of one sigdet copy by a DC sweep around cm; its sig and supply current when
    op and on sit at the idle values. A seed's copy comes from the extra include."""
    folder = runner.corner.folder
    deck = "\n".join([
        f"* sigdet DC sweep, corner {runner.corner.name}",
        *_includes(runner, extra),
        "vsupply vdd 0 {vdd}",
        f"vidlep op_idle 0 {idle[0]:.6g}",
        f"vidlen on_idle 0 {idle[1]:.6g}",
        "xidle op_idle on_idle sig_idle vdd 0 " + cell,
        "vsweepsupply vsweep 0 {vdd}",
        f"vcm cm 0 {cm:.6g}",
        "vdiff diff 0 0",
        "ep op cm diff 0 0.5",
        "en on cm diff 0 -0.5",
        "xsweep op on sig vsweep 0 " + cell,
        ".options rshunt=1e9",
        ".control",
        "op",
        "let idle_sig = v(sig_idle)",
        "let idle_current = -i(vsupply)",
        'echo "idle_sig = $&idle_sig"',
        'echo "idle_current = $&idle_current"',
        f"dc vdiff {-SIGDET_SWEEP:g} {SIGDET_SWEEP:g} {SIGDET_STEP:g}",
        f"wrdata {name}.txt v(sig)",
        ".endc", ".end", ""])
    out = folder / f"{name}.txt"
    out.unlink(missing_ok=True)
    log = runner.execute(name, deck)
    figures = _figures(log, ("idle_sig", "idle_current"), name)
    data = read_wrdata(out, ["sig"])
    steps = int(round(2 * SIGDET_SWEEP / SIGDET_STEP)) + 1
    if len(data["time"]) != steps:
        raise SpiceError(f"{name}: {len(data['time'])} sweep points, expected {steps}")
    negative, positive = sigdet_thresholds(data["time"], data["sig"], runner.corner.vdd)
    return {"negative_v": negative, "positive_v": positive,
            "idle_high": figures["idle_sig"] > runner.corner.vdd / 2,
            "power_w": figures["idle_current"] * runner.corner.vdd}


def vwin_dc(runner, cell, vmid=None, extra=None, name="vwin_dc", untripped=False):
    """Both window thresholds of one vwin copy by DC sweeps of vctrl.

    Without vmid the corner's bias block drives vmid; with it, a source behind the divider's
    resistance does. With untripped, an output that holds one level over its whole sweep gives
    None instead of an error."""
    folder = runner.corner.folder
    if vmid is None:
        source = ["vbiassupply vbias 0 {vdd}",
                  "xbias ib_ctle ib_cp ib_trim0 ib_trim1 ib_trim2 ib_trim3 vmid vbias 0 bias"]
    else:
        source = [f"vmidsource midsource 0 {vmid:.6g}",
                  f"rmid midsource vmid {{{VMID_SOURCE:g}*rscale}}"]
    control = ["op", "let vmid_v = v(vmid)", "let current = -i(vsupply)",
               'echo "vmid_v = $&vmid_v"', 'echo "current = $&current"']
    for window, (start, stop) in VWIN_SWEEPS.items():
        output = "vlow" if window == "low" else "vhigh"
        control += [f"dc vsweep {start:g} {stop:g} {VWIN_STEP:g}", f"wrdata {name}_{window}.txt v({output})"]
    deck = "\n".join([
        f"* vwin DC sweeps, corner {runner.corner.name}",
        *_includes(runner, extra),
        "vsupply vdd 0 {vdd}",
        *source,
        "vsweep vctrl 0 0.35",
        "xvwin vctrl vmid vlow vhigh vdd 0 " + cell,
        ".options rshunt=1e9",
        ".control", *control, ".endc", ".end", ""])
    for window in VWIN_SWEEPS:
        (folder / f"{name}_{window}.txt").unlink(missing_ok=True)
    log = runner.execute(name, deck)
    figures = _figures(log, ("vmid_v", "current"), name)
    result = {"vmid_v": figures["vmid_v"], "power_w": figures["current"] * runner.corner.vdd}
    for window, (start, stop) in VWIN_SWEEPS.items():
        output = "vlow" if window == "low" else "vhigh"
        data = read_wrdata(folder / f"{name}_{window}.txt", [output])
        steps = int(round((stop - start) / VWIN_STEP)) + 1
        if len(data["time"]) != steps:
            raise SpiceError(f"{name}: {len(data['time'])} points in the {window} sweep, expected {steps}")
        level = data[output] > runner.corner.vdd / 2
        if untripped and (level.all() or not level.any()):
            result[f"{window}_v"] = None
            continue
        result[f"{window}_v"] = window_threshold(data["time"], data[output], runner.corner.vdd,
                                                 below=(window == "low"))
    return result


def _figures(log, keys, name):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in keys:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{name}: garbled line {line.strip()}") from None
    missing = [k for k in keys if k not in found or not math.isfinite(found[k])]
    if missing:
        raise SpiceError(f"{name}: no {', '.join(missing)} in the log")
    return found


# the model's entry

def measure(runner, output_cm=None):
    """The clean sigdet threshold and vwin thresholds at the runner's corner."""
    from model import blocks
    if output_cm is None:
        output_cm = blocks.operating_point(runner)["sampler_cm_v"]
    sigdet = sigdet_dc(runner, "sigdet", output_cm, idle=(output_cm, output_cm))
    window = vwin_dc(runner, "vwin")
    return {"sigdet": {"threshold_mv": min(sigdet["negative_v"], sigdet["positive_v"]) * 1e3,
                       "source": "schematic"},
            "vwin": {"low_v": window["low_v"], "high_v": window["high_v"], "source": "schematic"}}


def high_fraction(time, wave, vdd, start, stop):
    """Share of the time from start to stop that wave spends above vdd/2."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    _window(time, wave, start, stop)
    grid = np.linspace(start, stop, 4001)
    level = np.interp(grid, time, wave)
    return float(np.mean(level > vdd / 2))
