"""Signal detect and vctrl window: their decks, thresholds and the model's entry."""
import math
import re
import sys

import numpy as np

from model.spice import SpiceError, read_wrdata, subckt_text

SEEDS = tuple(range(1, 31))

# sigdet: a differential DC sweep around the CTLE's output common mode
SIGDET_SWEEP = 0.4          # volts either side of zero
SIGDET_STEP = 2e-3

# vwin: vctrl swept through each window
VWIN_TARGETS = {"low": 0.23, "high": 0.47}
VWIN_LIMITS = {"low": (0.21, 0.25), "high": (0.45, 0.49)}   # every seed's trip
VWIN_SWEEPS = {"low": (0.0, 0.40), "high": (0.30, 0.66)}   # to the slow supply
VWIN_STEP = 1e-3
VMID_SOURCE = 4.52e3        # the bias block's divider seen from vmid, scaled by rscale

# Devices whose gates close vwin's hysteresis loop (the low side's), with the net each gate sits
# on. A bench copy drives these gates from its own sources, so each DC sweep sees one state and
# never snaps.
VWIN_LOOP_GATES = {"Nltrip_p": "vlow", "Nlrelease_n": "vlow", "Nltrip_n": "low_b",
                   "Nlrelease_p": "low_b"}
VWIN_STATE_PORTS = {"vlow": "state_low", "low_b": "state_low_b"}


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


def window_outside(trips, window):
    """Seeds whose trip lies outside the window's limits; a seed that never trips (None) counts."""
    if window not in VWIN_LIMITS:
        raise DetectError(f"no window {window}")
    low, high = VWIN_LIMITS[window]
    count = 0
    for trip in trips:
        if trip is None:
            count += 1
            continue
        if not isinstance(trip, (int, float)) or not math.isfinite(trip):
            raise DetectError(f"a {window} trip that is not a number: {trip!r}")
        count += not low <= trip <= high
    return count


def worst_trips(lows, highs):
    """The highest vlow trip and the lowest vhigh trip over the seeds, the edges a held band
    must stay inside. A seed that never trips leaves no edge, so it fails here."""
    if not lows or not highs:
        raise DetectError("no seeds")
    for window, trips in (("low", lows), ("high", highs)):
        if any(t is None or not math.isfinite(t) for t in trips):
            raise DetectError(f"a seed's {window} trip is missing or not finite")
    return max(lows), min(highs)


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

def opened_loop(text):
    """A vwin copy, renamed NAME_open, whose hysteresis gates are driven through two more
    ports at the end (VWIN_STATE_PORTS, in order) instead of by its own outputs."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise DetectError(f"{len(heads)} subcircuits in the vwin copy, not one")
    head = heads[0]
    ports = lines[head].split()[2:]
    if "=" in " ".join(ports) or ports[-2:] != ["vdd", "vss"]:
        raise DetectError(f"unexpected vwin ports: {lines[head]}")
    found = set()
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens or tokens[0] not in VWIN_LOOP_GATES:
            continue
        if tokens[0] in found:
            raise DetectError(f"{tokens[0]} twice in the vwin copy")
        if len(tokens) < 6 or tokens[2] != VWIN_LOOP_GATES[tokens[0]]:
            raise DetectError(f"{tokens[0]} has no gate on {VWIN_LOOP_GATES[tokens[0]]}: {line}")
        tokens[2] = VWIN_STATE_PORTS[tokens[2]]
        lines[index] = " ".join(tokens)
        found.add(tokens[0])
    missing = sorted(set(VWIN_LOOP_GATES) - found)
    if missing:
        raise DetectError(f"no {', '.join(missing)} in the vwin copy")
    name = lines[head].split()[1]
    lines[head] = " ".join([".subckt", name + "_open", *ports, *VWIN_STATE_PORTS.values()])
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise DetectError(f"{len(ends)} .ends lines in the vwin copy, not one")
    lines[ends[0]] = f".ends {name}_open"
    return "\n".join(lines) + "\n"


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


def vwin_dc(runner, cell_text, vmid=None, name="vwin_dc", untripped=False, releases=True):
    """Trip and release points of one vwin copy (its subcircuit text) by DC sweeps of vctrl.

    Two instances with the hysteresis loops opened run side by side: one held in the state
    vctrl leaves the window from (vlow and vhigh low), which gives the trips, and one held in
    the tripped state, which gives the releases. Without vmid the corner's bias block drives
    vmid; with it, a source behind the divider's resistance does. With untripped, an output
    that holds one level over its whole sweep gives None instead of an error. Without
    releases only the first instance runs."""
    folder = runner.corner.folder
    opened = opened_loop(cell_text)
    cell = opened.split()[1]
    copy = folder / f"{name}_cell.sp"
    copy.write_text(opened)
    if vmid is None:
        source = ["vbiassupply vbias 0 {vdd}",
                  "xbias ib_ctle ib_cp vmid vbias 0 bias"]
    else:
        source = [f"vmidsource midsource 0 {vmid:.6g}",
                  f"rmid midsource vmid {{{VMID_SOURCE:g}*rscale}}"]
    states = ("trip", "release") if releases else ("trip",)
    release = ["vsupplyrelease vddrelease 0 {vdd}",
               f"xrelease vctrl vmid vlow_release vhigh_release vddrelease 0 vddrelease 0 {cell}"]

    def deck(shift):
        control = ["op", "let vmid_v = v(vmid)", "let current = -i(vsupply)",
                   'echo "vmid_v = $&vmid_v"', 'echo "current = $&current"']
        for window, (start, stop) in VWIN_SWEEPS.items():
            output = "vlow" if window == "low" else "vhigh"
            control += [f"dc vsweep {start + shift:g} {stop + shift:g} {VWIN_STEP:g}",
                        f"wrdata {name}_{window}.txt " + " ".join(f"v({output}_{s})" for s in states)]
        return "\n".join([
            f"* vwin DC sweeps, corner {runner.corner.name}",
            *_includes(runner, copy),
            "vsupply vdd 0 {vdd}",
            *source,
            "vsweep vctrl 0 0.35",
            f"xtrip vctrl vmid vlow_trip vhigh_trip vdd 0 0 vdd {cell}",
            *(release if releases else []),
            ".options rshunt=1e9",
            ".control", *control, ".endc", ".end", ""])

    # A sweep point next to a trip can defeat ngspice's Newton steps and fall through to its
    # transient operating point, which fails on this kit; the deck then runs once more with the
    # sweep moved by half a step, and a second failure stands.
    for shift in (0.0, VWIN_STEP / 2):
        for window in VWIN_SWEEPS:
            (folder / f"{name}_{window}.txt").unlink(missing_ok=True)
        try:
            log = runner.execute(name, deck(shift))
            break
        except SpiceError:
            if shift:
                raise
            print(f"vwin: {name} stopped at {runner.corner.name}; sweeping again half a step on",
                  file=sys.stderr)
    figures = _figures(log, ("vmid_v", "current"), name)
    result = {"vmid_v": figures["vmid_v"], "power_w": figures["current"] * runner.corner.vdd}
    for window, (start, stop) in VWIN_SWEEPS.items():
        output = "vlow" if window == "low" else "vhigh"
        data = read_wrdata(folder / f"{name}_{window}.txt", list(states))
        steps = int(round((stop - start) / VWIN_STEP)) + 1
        if len(data["time"]) != steps:
            raise SpiceError(f"{name}: {len(data['time'])} points in the {window} sweep, expected {steps}")
        for state in states:
            key = f"{window}_v" if state == "trip" else f"{window}_release_v"
            level = data[state] > runner.corner.vdd / 2
            if untripped and (level.all() or not level.any()):
                result[key] = None
                continue
            result[key] = window_threshold(data["time"], data[state], runner.corner.vdd,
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
    window = vwin_dc(runner, subckt_text(runner.corner.netlist.read_text(), "vwin"))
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
