"""Phase noise, supply pushing and supply ripple jitter of the loaded ring."""
import math
import re
import sys

import numpy as np

from model.spice import SpiceError, rising_edges, side_by_side

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SEED = 1515

# noise sources
# Breakpoints every 8 ps cost nothing over the ring's own steps, where every 2 ps took 2.5 times
# the time points. The straight-line joins roll the density off as sinc^4, to 0.993 at 4 GHz and
# 0.94 at 12 GHz.
SAMPLE = 8e-12
# Every source runs at ten times its amplitude and the variances are divided by 100, so that the
# jitter of the two runs' step patterns stays far below the noise's. A tenth of that power gave
# the same period jitter within 1.4 %.
SCALE = 10.0
WHITE_HZ = 1e9
FLICKER_HZ = 1e4
HOLD_F = 1.0

# noise runs
# The runs start from the picked band's settled state at vmid, which the band table leaves. The
# settling that is left cancels between the clean and noisy runs, and the first half nanosecond
# is left out.
SETTLE = 0.5e-9
RUN = 8.5e-9
FIT_PERIODS = 2
ACCUMULATED_PERIODS = (0.125, 0.25, 0.5, 1, 2, 4)
OFFSET_HZ = 1e6

# supply
PUSH_STEP = 10e-3
PUSH_SETTLE = 0.8e-9
PUSH_CYCLES = 4
RIPPLE_V = 1e-3
RIPPLE_HZ = {"125e6": 125e6, "500e6": 500e6}
# Five eighths of a 125 MHz period after the settling, fitted with an offset and a drift, gave
# the whole period's peak-to-peak within 0.3 % at tt, slow and fast.
RIPPLE_RUN = 5.75e-9
SUPPLY_LINE = "vsupply vdd 0 {vdd}"

# known answer, 4kT/R into R parallel C
CHECK_R = 1e3
CHECK_C = 50e-15
CHECK_RUN = 60e-9
CHECK_SKIP = 1e-9
CHECK_SEGMENT = 2048
CHECK_TOLERANCE = {"variance_ratio": 0.10, "density_ratio": 0.25}


def log(text):
    print(f"ringnoise: {text}", file=sys.stderr, flush=True)


# generator

def white_samples(density, period, count, rng):
    """Samples whose linear interpolation has the one-sided density `density` at low frequency."""
    if not (density >= 0 and period > 0 and math.isfinite(density)):
        raise ValueError(f"noise density {density} or sample period {period} out of range")
    return rng.standard_normal(count) * math.sqrt(density / (2 * period))


def interpolated_density(density, period, freq):
    """One-sided density of white samples joined by straight lines, at freq."""
    return density * np.sinc(np.asarray(freq) * period) ** 4


def rc_variance(density, period, resistance, capacitance):
    """Variance of the voltage that the interpolated current noise drives into R parallel C."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    freq = np.linspace(0, 400 / period, 400001)
    response = resistance ** 2 / (1 + (freq / corner) ** 2)
    return float(np.trapezoid(interpolated_density(density, period, freq) * response, freq))


def pwl_source(name, plus, minus, values, period):
    """A current source driving the values, joined by straight lines, from plus through it to minus."""
    points = [f"{k * period:.6g} {value:.5g}" for k, value in enumerate(values)]
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return f"{name} {plus} {minus} pwl(" + "\n+ ".join(rows) + ")"


def sample_count(stop, period):
    return int(math.ceil(stop / period)) + 2


# known answer

def known_answer(runner, rng_seed=SEED):
    """Voltage variance and low-frequency density of the generator's 4kT/R into R parallel C.

    Fails the run where either is off its known answer by more than its CHECK_TOLERANCE, three to
    four times its spread over seeds."""
    kelvin = runner.corner.temp + KELVIN
    density = 4 * BOLTZMANN * kelvin / CHECK_R
    rng = np.random.default_rng(rng_seed)
    values = white_samples(density * SCALE ** 2, SAMPLE, sample_count(CHECK_RUN, SAMPLE), rng)
    body = "\n".join([pwl_source("inoise", "0", "out", values, SAMPLE),
                      f"rload out 0 {CHECK_R:g}", f"cload out 0 {CHECK_C:g}", ".ic v(out)=0"])
    data = runner.tran("ring_noise_check", body, {"out": "v(out)"}, CHECK_RUN, step=SAMPLE / 4,
                       options="method=gear")
    variance, low = rc_statistics(data["time"], data["out"], SAMPLE / 4)
    variance /= SCALE ** 2
    low /= SCALE ** 2
    expected = rc_variance(density, SAMPLE, CHECK_R, CHECK_C)
    thermal = BOLTZMANN * kelvin / CHECK_C
    result = {"variance_ratio": variance / expected, "density_ratio": low / (density * CHECK_R ** 2),
              "thermal_ratio": variance / thermal}
    for key, tolerance in CHECK_TOLERANCE.items():
        if not abs(result[key] - 1) <= tolerance:
            raise SpiceError(f"ring_noise_check: {key} {result[key]:.3f}, known answer 1 within "
                             f"{tolerance:.2f}")
    return result


def rc_statistics(time, volts, step, period=SAMPLE):
    """Variance, and the density up to three times the RC corner with the RC's response and the
    interpolation's roll-off divided out."""
    grid = np.arange(CHECK_SKIP, time[-1], step)
    wave = np.interp(grid, time, volts)
    variance = float(np.var(wave))
    segments = len(wave) // CHECK_SEGMENT
    if segments < 4:
        raise SpiceError(f"ring_noise_check: {segments} segments for the density")
    window = np.hanning(CHECK_SEGMENT)
    blocks = wave[:segments * CHECK_SEGMENT].reshape(segments, CHECK_SEGMENT)
    blocks = (blocks - blocks.mean(axis=1, keepdims=True)) * window
    power = np.mean(np.abs(np.fft.rfft(blocks, axis=1)) ** 2, axis=0)
    density = 2 * power * step / np.sum(window ** 2)
    freq = np.fft.rfftfreq(CHECK_SEGMENT, step)
    corner = 1 / (2 * math.pi * CHECK_R * CHECK_C)
    band = (freq > 2 / (CHECK_SEGMENT * step)) & (freq < 3 * corner)
    flat = density[band] * (1 + (freq[band] / corner) ** 2) / interpolated_density(1.0, period, freq[band])
    return variance, float(np.mean(flat))


# source densities

def vco_rails_subckt(netlist_text):
    """The vco subcircuit without its stages and phase pins, foot and head brought out as pins."""
    match = re.search(r"^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", netlist_text, flags=re.M | re.S | re.I)
    if not match:
        raise SpiceError("no vco subcircuit in the netlist")
    pins = " ".join(pin for pin in match.group(1).split() if not re.fullmatch(r"ph\d", pin))
    body = match.group(2)
    kept = [line for line in body.splitlines() if not re.match(r"^\s*x", line, flags=re.I)]
    if len(kept) == len(body.splitlines()):
        raise SpiceError("vco subcircuit without stages")
    return "\n".join([f".subckt vco_rails {pins} foot head", *kept, ".ends vco_rails"])


def noise_lines(output, label):
    """A .noise run at FLICKER_HZ and WHITE_HZ and the two densities printed (A/sqrt(Hz))."""
    decades = int(round(math.log10(WHITE_HZ / FLICKER_HZ)))
    return [f"noise v({output}) vsupply dec 1 {FLICKER_HZ:g} {WHITE_HZ:g}", "setplot previous",
            f"let {label}_flicker = onoise_spectrum[0]", f"let {label}_white = onoise_spectrum[{decades}]",
            f"print {label}_flicker", f"print {label}_white", "destroy all"]


def source_densities(runner, band, vctrl, foot, head):
    """Drain current noise densities (A^2/Hz) at a ring node and at the foot and head rails.

    A stage sits at its switching point with each output tied to its input and held at signal
    ground through 1 F, so the current through the 1 F is its devices' short-circuit noise. The
    rails' devices see foot and head held at their running voltages."""
    caps = " ".join("0" if (band >> k) & 1 else "vdd" for k in range(4))
    bits = " ".join("vdd" if (band >> k) & 1 else "0" for k in range(4))
    netlist = runner.corner.netlist.read_text()
    lines = [f"* ring noise densities, corner {runner.corner.name}", runner.includes(),
             vco_rails_subckt(netlist),
             "vsupply vdd 0 dc {vdd} ac 1", f"vfoot foot 0 {foot:.6g}", f"vhead head 0 {head:.6g}",
             f"vctrl vctrl 0 {vctrl:.6g}",
             f"xstage a b a b foot head {caps} vdd 0 vco_stage",
             "vmeter_a a hold_a 0", f"chold_a hold_a 0 {HOLD_F:g}",
             "vmeter_b b hold_b 0", f"chold_b hold_b 0 {HOLD_F:g}",
             f"xrails vctrl {bits} vdd 0 rail_foot rail_head vco_rails",
             f"vrail_foot rail_foot 0 {foot:.6g}", f"vrail_head rail_head 0 {head:.6g}",
             "hnode node 0 vmeter_a 1", "hpair pair 0 vmeter_b 1",
             "hfoot foot_current 0 vrail_foot 1", "hhead head_current 0 vrail_head 1",
             ".options rshunt=1e9", ".control", "op",
             "let node_v = v(a)", "let pair_v = v(b)", "print node_v", "print pair_v"]
    for output, label in (("node", "node"), ("pair", "pair"), ("foot_current", "foot"),
                          ("head_current", "head")):
        lines += noise_lines(output, label)
    lines += [".endc", ".end", ""]
    found = runner.figures("ring_noise_densities", "\n".join(lines))
    result = {}
    for label in ("node", "pair", "foot", "head"):
        white, flicker = (noise_figure(found, f"{label}_{kind}") ** 2 for kind in ("white", "flicker"))
        if not white > 0:
            raise SpiceError(f"ring_noise_densities: no white noise at the {label}")
        result[label] = white
        result[f"{label}_corner_hz"] = FLICKER_HZ * max(flicker - white, 0) / white
    result["switching_v"] = noise_figure(found, "node_v")
    if abs(result["node"] / result["pair"] - 1) > 0.01:
        raise SpiceError("ring_noise_densities: the stage's two outputs disagree by more than 1 %")
    return result


def noise_figure(found, key):
    if key not in found or not math.isfinite(found[key]):
        raise SpiceError(f"ring_noise_densities: no figure {key}")
    return found[key]


# edges

CLOCKS = [f"ck{k}" for k in range(8)]


def crossings(data, level):
    """Rising and falling crossings of every clock phase, one array each."""
    series = []
    for name in CLOCKS:
        series.append(rising_edges(data["time"], data[name], level))
        series.append(rising_edges(data["time"], -data[name], -level))
    return series


def deviations(clean, noisy, settle, period):
    """Times of the clean run's crossings after settle and the noisy run's shift of each, merged.

    Each noisy crossing is matched to the clean one nearest it; a crossing without a partner
    within a quarter period fails, since the runs must differ only by jitter."""
    times, shifts = [], []
    for reference, moved in zip(clean, noisy):
        reference = reference[(reference > settle) & (reference < min(reference[-1], moved[-1]) - period / 4)]
        if len(reference) < 2:
            raise SpiceError(f"{len(reference)} crossings after {settle * 1e9:.2f} ns")
        index = np.clip(np.searchsorted(moved, reference), 1, len(moved) - 1)
        nearer = np.where(np.abs(moved[index - 1] - reference) < np.abs(moved[index] - reference),
                          index - 1, index)
        shift = moved[nearer] - reference
        if np.any(np.abs(shift) > period / 4) or len(np.unique(nearer)) != len(nearer):
            raise SpiceError("a noisy crossing has no partner in the clean run")
        times.append(reference)
        shifts.append(shift)
    times = np.concatenate(times)
    shifts = np.concatenate(shifts)
    order = np.argsort(times)
    return times[order], shifts[order]


# statistics

def accumulated(times, shifts, lag):
    """Mean delay and variance of the shift across lag crossings."""
    if not 0 < lag < len(times) - 1:
        raise ValueError(f"lag {lag} out of 1 to {len(times) - 2}")
    change = shifts[lag:] - shifts[:-lag]
    return float(np.mean(times[lag:] - times[:-lag])), float(np.var(change))


def diffusion_fit(times, shifts, per_period, fit_periods=FIT_PERIODS):
    """c and b of variance = c * delay + b over lags of one crossing to fit_periods periods."""
    lags = np.arange(1, int(fit_periods * per_period) + 1)
    points = np.array([accumulated(times, shifts, lag) for lag in lags])
    slope, floor = np.polyfit(points[:, 0], points[:, 1], 1)
    return float(slope), float(floor)


def phase_noise_dbc(freq, diffusion, offset=OFFSET_HZ):
    """L(offset) of a free-running oscillator whose jitter variance grows as diffusion * delay."""
    return 10 * math.log10(freq ** 2 * diffusion / offset ** 2)


def jitter_statistics(times, shifts, period, per_period=16, scale=1.0):
    """Period jitter, diffusion, floor and the accumulated jitter at ACCUMULATED_PERIODS."""
    power = scale ** 2
    slope, floor = diffusion_fit(times, shifts, per_period)
    _, one_period = accumulated(times, shifts, per_period)
    delays, sigmas = [], []
    for periods in ACCUMULATED_PERIODS:
        lag = int(round(periods * per_period))
        if lag <= len(times) // 4:
            delay, variance = accumulated(times, shifts, lag)
            delays.append(delay)
            sigmas.append(math.sqrt(variance / power))
    return {"period_jitter_s": math.sqrt(one_period / power), "diffusion_s": slope / power,
            "floor_s2": floor / power, "delay_s": delays, "accumulated_s": sigmas}


def ripple_amplitudes(times, shifts, freqs):
    """Peak-to-peak of each tone in the shift, from a least-squares fit with an offset and a drift."""
    columns = [np.ones_like(times), times - times[0]]
    for freq in freqs:
        columns += [np.sin(2 * math.pi * freq * times), np.cos(2 * math.pi * freq * times)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), shifts, rcond=None)
    return [float(2 * math.hypot(solution[2 + 2 * k], solution[3 + 2 * k])) for k in range(len(freqs))]


def ripple_prediction(pushing, ripple_v, ripple_hz, freq):
    """Peak-to-peak time shift of a ring whose frequency follows the supply at pushing Hz/V."""
    return 2 * pushing * ripple_v / (2 * math.pi * ripple_hz * freq)


# ring runs

def supplied(body, line):
    if body.count(SUPPLY_LINE) != 1:
        raise SpiceError("ring deck without its one supply line")
    return body.replace(SUPPLY_LINE, line)


def noise_sources(densities, stop, rng=None, scale=SCALE):
    """PWL current sources on the eight ring nodes and the two rails, all zero without densities.

    The rails are reached by their names inside xvco. Were they renamed, the sources would drive
    new nodes of their own through rshunt without a word, so the clean run records both rails and
    fails on a missing one."""
    count = sample_count(stop, SAMPLE)
    nodes = [f"ph{k}" for k in range(8)] + ["xvco.foot", "xvco.head"]
    kinds = ["node"] * 8 + ["foot", "head"]
    lines = []
    for index, (node, kind) in enumerate(zip(nodes, kinds)):
        if densities is None:
            values = np.zeros(count)
        else:
            values = white_samples(densities[kind], SAMPLE, count, rng) * scale
        lines.append(pwl_source(f"inoise{index}", "0", node, values, SAMPLE))
    return lines


def frequency(data, level, settle, name):
    edges = rising_edges(data["time"], data["ck0"], level)
    edges = edges[edges > settle]
    if len(edges) < 4:
        raise SpiceError(f"{name}: {len(edges)} edges of ck0 after {settle * 1e9:.2f} ns")
    return 1 / float(np.mean(np.diff(edges)))


def measure(runner, band, vctrl, loads, start, seed=SEED):
    """The "ring" table of the block parameters at one band and vctrl, each run starting from the
    final node voltages of start, a settled run of blocks.Ring at the same band and vctrl.

    The noise sources' operating point takes the rails of start, so that every run can go side
    by side. The clean run still records both rails: were they renamed, the sources would drive new
    nodes of their own through rshunt without a word, and the missing vectors fail the run."""
    from model.blocks import ring_body, waves_key
    vdd = runner.corner.vdd
    begin = runner.cpu
    body = ring_body(band, loads, vctrl, snapshot=start["snapshot"])
    settled = start["data"]["time"] > start["settle"]
    foot, head = (float(np.mean(start["data"][waves_key(node)][settled])) for node in ("xvco.foot", "xvco.head"))
    expected = start["freq"]

    # The clean run carries the noise sources at zero, so that it breaks at the same instants as
    # the noisy run.
    waves = {name: f"v({name})" for name in CLOCKS}
    rails = {"foot": "v(xvco.foot)", "head": "v(xvco.head)"}
    clean_deck = "\n".join([body, *noise_sources(None, RUN)])

    def noisy():
        densities = source_densities(runner, band, vctrl, foot, head)
        log(f"noise densities: node {math.sqrt(densities['node']) * 1e12:.2f}, foot "
            f"{math.sqrt(densities['foot']) * 1e12:.2f}, head {math.sqrt(densities['head']) * 1e12:.2f} "
            "pA/rtHz")
        deck = "\n".join([body, *noise_sources(densities, RUN, np.random.default_rng(seed))])
        return densities, runner.tran("ring_noise_noisy", deck, waves, RUN, step=2e-12)

    def pushed(sign):
        line = f"vsupply vdd 0 {{vdd{'+' if sign > 0 else '-'}{PUSH_STEP:g}}}"
        stop = PUSH_SETTLE + (PUSH_CYCLES + 0.5) / (0.97 * expected)
        name = f"ring_push_{'up' if sign > 0 else 'down'}"
        data = runner.tran(name, supplied(body, line), {"ck0": "v(ck0)"}, stop, step=2e-12)
        return frequency(data, vdd / 2, PUSH_SETTLE, name)

    # Both tones ride on one run; a 1 mV tone is far too small for the two to mix.
    ripple_lines = ["vsupply vdd ripple0 {vdd}"]
    for index, hz in enumerate(RIPPLE_HZ.values()):
        after = f"ripple{index + 1}" if index + 1 < len(RIPPLE_HZ) else "0"
        ripple_lines.append(f"vripple{index} ripple{index} {after} sin(0 {RIPPLE_V:g} {hz:g})")
    ripple_deck = "\n".join([supplied(body, "\n".join(ripple_lines)), *noise_sources(None, RIPPLE_RUN)])

    # every run side by side, the long ones first
    clean_run, (densities, noisy_run), rippled, check, up, down = side_by_side([
        lambda: runner.tran("ring_noise_clean", clean_deck, {**waves, **rails}, RUN, step=2e-12),
        noisy, lambda: runner.tran("ring_ripple", ripple_deck, waves, RIPPLE_RUN, step=2e-12),
        lambda: known_answer(runner, seed), lambda: pushed(+1), lambda: pushed(-1)])
    log(f"noise check: variance {check['variance_ratio']:.3f}, density {check['density_ratio']:.3f} "
        f"of the known answers")
    freq = frequency(clean_run, vdd / 2, SETTLE, "ring_noise_clean")
    period = 1 / freq
    pushing = (up - down) / (2 * PUSH_STEP)

    # jitter
    clean = crossings(clean_run, vdd / 2)
    times, shifts = deviations(clean, crossings(noisy_run, vdd / 2), SETTLE, period)
    statistics = jitter_statistics(times, shifts, period, scale=SCALE)
    cycles = int(len(times) // 16)

    # ripple
    times_ripple, shifts_ripple = deviations(clean, crossings(rippled, vdd / 2), SETTLE, period)
    peaks = dict(zip(RIPPLE_HZ, ripple_amplitudes(times_ripple, shifts_ripple, list(RIPPLE_HZ.values()))))
    predicted = {key: ripple_prediction(pushing, RIPPLE_V, hz, freq) for key, hz in RIPPLE_HZ.items()}

    flicker_corner = max(densities[f"{key}_corner_hz"] for key in ("node", "foot", "head"))
    result = {
        "period_jitter_s": statistics["period_jitter_s"],
        "diffusion_s": statistics["diffusion_s"],
        "phase_noise_1mhz_dbc": phase_noise_dbc(freq, statistics["diffusion_s"]),
        "run_s": RUN - SETTLE,
        "cycles": cycles,
        "accuracy": 1 / math.sqrt(2 * cycles),
        "phase_noise_accuracy_db": 10 * math.log10(1 + 2 / math.sqrt(2 * cycles)),
        "flicker": False,
        "flicker_corner_hz": flicker_corner,
        "pushing_hz_per_v": pushing,
        "ripple_jitter_s": peaks,
        "ripple_predicted_s": predicted,
        "freq_hz": freq,
        "floor_s2": statistics["floor_s2"],
        "delay_s": statistics["delay_s"],
        "accumulated_s": statistics["accumulated_s"],
        "density_a2_per_hz": {key: densities[key] for key in ("node", "foot", "head")},
        "switching_v": densities["switching_v"],
        "rails_v": {"foot": foot, "head": head},
        "check": check,
        "seed": seed,
        "scale": SCALE,
        "sample_s": SAMPLE,
    }
    result["cpu_s"] = runner.cpu - begin
    log(f"period jitter {result['period_jitter_s'] * 1e15:.1f} fs, L(1 MHz) "
        f"{result['phase_noise_1mhz_dbc']:.1f} dBc/Hz, pushing {pushing / 1e9:.2f} GHz/V, ripple "
        + ", ".join(f"{value * 1e12:.3f} ps" for value in peaks.values())
        + f", {result['cpu_s']:.1f} CPU s")
    return result


# model bench figures

def figures(parameters):
    """Printed figures of the ring table of one block parameter file."""
    ring = parameters["ring"]
    ripple = ring["ripple_jitter_s"]
    return {
        "ring_period_jitter_fs": ring["period_jitter_s"] * 1e15,
        "ring_l1mhz_dbc": ring["phase_noise_1mhz_dbc"],
        "ring_diffusion_as": ring["diffusion_s"] * 1e18,
        "ring_cycles": ring["cycles"],
        "ring_pushing_ghz_per_v": ring["pushing_hz_per_v"] / 1e9,
        "ring_ripple_125mhz_ps": ripple["125e6"] * 1e12,
        "ring_ripple_500mhz_ps": ripple["500e6"] * 1e12,
    }
