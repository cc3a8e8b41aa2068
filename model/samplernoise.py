"""Noise at the sampler input: the CTLE's output noise, and the sampler's noise, aperture and offsets."""
import math
import re

import numpy as np
from scipy import optimize, special

from model import blocks, frontend
from model.mismatch import with_mismatch
from model.spice import SpiceError, parse_figures, read_wrdata, rising_edges, side_by_side, subckt_text

# CTLE output noise
NOISE_POINTS = 20           # a decade
NOISE_START = 1e6
NOISE_STOP = 1e11
DENSITY_FREQUENCIES = (1e8, 1e9, 4e9, 8e9, 16e9)
NYQUIST = 8e9
TOTAL_TOLERANCE = 0.02      # our integral against ngspice's own onoise_total

# input pair sizing
PAIR_FREQUENCY = 1e9        # above the flicker corner, below the pair's poles
INTEGRATING_FRACTION = 0.8  # int_p and int_n held mid-way down their swing before the latch fires

# decision runs
PERIOD = 250e-12
FIRST_EDGE = PERIOD / 2
SOURCE = 50.0               # well below the CTLE's 212 ohm loads, so the input's RC stays out of the width
LEVEL_RAMP = 20e-12
STEP_RAMP = 2e-12
PRESETS = 1                 # a cycle read only as the decision before the first counted one
PRESET_LEVEL = -30e-3
CHUNK = 14                  # counted cycles a deck
NOISE_STEP = 2e-12
NOISE_WINDOW = (-20e-12, 70e-12)   # about each clock edge, past the slow corner's decision
READ_AFTER = PERIOD - 30e-12
SEED = 1515

# Total noise at the samplers for the benches and studies that run no block run of their own
# (the sampler bench's trim search, the boost statistic): the block runs read 3.30 to 3.31 mV rms
# at tt, slow and fast.
MEASURED_TOTAL_NOISE = 3.3e-3

DAC_RESISTANCE = 430e3      # the divider's 568 and 1768 kohm ends in parallel

# S-curves
NOMINAL_COPIES = 4          # nominal samplers in parallel, each with its own noise and order
LEVEL_CYCLES = 80
LEVEL_SPAN = 3.0            # sigmas of the first guess either side of the threshold
INTEGRATION_GUESS = 6e-12   # the pair's noise over this integrating time gives the first guess
FAR_LEVELS = (5e-3, 40e-3)  # beyond the noise, for the regeneration law
STEP_CYCLES = 84
STEP_SIGMAS = 6.0           # the step, so that W = 0.1 and 0.9 sit 2.4 sigma from the threshold
STEP_SPAN = 10e-12          # step times either side of the window's centre
APERTURE_GUESS = 15e-12
CENTRE_SPAN = 16e-12        # step times searched for the noiseless sampler's even split
CENTRE_SAMPLERS = 8
QUANTILE = special.ndtri(0.9)

# edge samplers
MISMATCH_SEEDS = (1, 2, 3, 4)
EDGE_CODE = "+0"
EDGE_WINDOW = 25e-3
SEED_CYCLES = 14


class FitError(ValueError):
    pass


# noise integration

def integrate_noise(frequency, density):
    """rms of a one-sided density in units/sqrt(Hz), trapezoids of its square on log-spaced points
    taken in log frequency, so a density falling as 1/f is integrated exactly."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("noise spectrum of mismatched or too few points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum with values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise spectrum frequencies must rise from above zero")
    if np.any(density < 0):
        raise ValueError("noise spectrum with a negative density")
    power = density ** 2 * frequency
    return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(np.log(frequency)))))


def through_window(frequency, density, spread):
    """rms of a density seen through a Gaussian sampling window of the given spread (W's sigma),
    whose response is exp(-(2 pi f spread)^2 / 2)."""
    if not spread >= 0:
        raise ValueError("a window's spread must not be negative")
    frequency = np.asarray(frequency, dtype=float)
    response = np.exp(-(2 * np.pi * frequency * spread) ** 2 / 2)
    return integrate_noise(frequency, np.asarray(density, dtype=float) * response)


def noise_deck(runner, name):
    """The lane's front end as frontend.ac_deck builds it, with .noise in place of its operating
    point and .ac. The operating point takes gmin stepping, so it is solved once, by .noise."""
    deck, _ = frontend.ac_deck(runner, name)
    control = "\n".join([
        f"noise v(op,on) vtxp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
        "print onoise_total onoise_total_rtxp onoise_total_rtxn",
        "setplot noise1",
        f"wrdata {name}.txt onoise_spectrum"])
    replaced, count = re.subn(r"^op\n(?:(?:let|echo) .*\n)*ac dec .*\n(?:let .*\n)*wrdata .*$",
                              lambda _: control, deck, flags=re.M)
    if count != 1:
        raise SpiceError(f"{name}: no operating point and .ac in the front end's deck to replace")
    return replaced


def ctle_noise(runner):
    """Differential output noise of the CTLE at op/on, loaded by its samplers, boost code 11."""
    name = "ctle_noise"
    output = runner.corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    figures = parse_figures(runner.execute(name, noise_deck(runner, name)))
    total = blocks.required(figures, "onoise_total", name)
    sources = [blocks.required(figures, f"onoise_total_{r}", name) for r in ("rtxp", "rtxn")]
    data = read_wrdata(output, ["density"])
    frequency, density = data["time"], data["density"]
    if frequency[-1] < 0.999 * NOISE_STOP:
        raise SpiceError(f"{name}: .noise stopped at {frequency[-1]:.4g} Hz")
    rms = integrate_noise(frequency, density)
    if abs(rms / total - 1) > TOTAL_TOLERANCE:
        raise SpiceError(f"{name}: integral {rms * 1e3:.3f} mV against ngspice's {total * 1e3:.3f} mV")
    below = frequency <= NYQUIST
    source = math.hypot(*sources)
    return {
        "rms_v": rms,
        "rms_to_8ghz_v": integrate_noise(frequency[below], density[below]),
        "source_rms_v": source,
        "without_source_rms_v": math.sqrt(max(rms ** 2 - source ** 2, 0.0)),
        "spectrum_freq_hz": frequency.tolist(),
        "spectrum_v_per_rthz": density.tolist(),
        "density_freq_hz": list(DENSITY_FREQUENCIES),
        "density_v_per_rthz": [float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(density))))
                               for f in DENSITY_FREQUENCIES],
    }


# input pair at its integrating point

def pair_devices(sampler):
    """The input pair, the trim pair and their tails out of the sampler's text, at top level."""
    lines = []
    for name in ("Ntail", "Ninp", "Ninn", "Ntrimtail", "Ntrimp", "Ntrimn"):
        found = re.search(rf"^{name}\s.*$", sampler, flags=re.M)
        if not found:
            raise SpiceError(f"sampler has no device {name}")
        lines.append(re.sub(r"\bvss\b", "0", found.group(0)))
    return lines


def trim_point(runner, cm):
    """Trim DAC outputs at code +0 with the sampler in precharge, and their differential noise."""
    name = "sampler_trim"
    bits = " ".join("vdd" if bit else "0" for bit in blocks.code_bits(EDGE_CODE))
    deck = "\n".join([
        f"* sampler trim point, corner {runner.corner.name}", runner.includes(),
        "vsupply vdd 0 {vdd}", f"vinp inp 0 {cm:.6g} ac 1", f"vinn inn 0 {cm:.6g}",
        f"xs inp inn 0 {bits} q qb vdd 0 sampler",
        "rq q 0 1meg", "rqb qb vdd 1meg",
        ".options rshunt=1e9", ".control", "op",
        "let trim_p_v = v(xs.trim_p)", "let trim_n_v = v(xs.trim_n)",
        "print trim_p_v trim_n_v",
        f"noise v(xs.trim_p,xs.trim_n) vinp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "let trim_noise_v = onoise_total", "print trim_noise_v",
        ".endc", ".end", ""])
    figures = runner.figures(name, deck)
    return {key: blocks.required(figures, key, name) for key in ("trim_p_v", "trim_n_v", "trim_noise_v")}


def pair_noise(runner, cm, trim):
    """Differential drain current noise of both pairs into int_p and int_n, held at their
    integrating point with the clock high, and the same referred to the input."""
    name = "sampler_pair"
    hold = INTEGRATING_FRACTION * runner.corner.vdd
    sampler = subckt_text(runner.corner.netlist.read_text(), "sampler")
    deck = "\n".join([
        f"* sampler pair noise, corner {runner.corner.name}", runner.includes(),
        "vsupply vdd 0 {vdd}", "vck ck 0 {vdd}",
        f"vinp inp 0 {cm:.6g} ac 1", f"vinn inn 0 {cm:.6g}",
        f"vtrimp trim_p 0 {trim['trim_p_v']:.6g}", f"vtrimn trim_n 0 {trim['trim_n_v']:.6g}",
        f"vholdp hold_p 0 {hold:.6g}", f"vholdn hold_n 0 {hold:.6g}",
        "vsensep hold_p int_p 0", "vsensen hold_n int_n 0",
        "hsensep sense_p 0 vsensep 1", "hsensen sense_n 0 vsensen 1",
        *pair_devices(sampler),
        ".control", "op",
        "let pair_a = i(vsensep)", "print pair_a",
        f"noise v(sense_p,sense_n) vinp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1",
        f"wrdata {name}.txt onoise_spectrum inoise_spectrum",
        ".endc", ".end", ""])
    output = runner.corner.folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    figures = runner.figures(name, deck)
    data = read_wrdata(output, ["current", "input"])
    where = np.log(PAIR_FREQUENCY)
    current = float(np.exp(np.interp(where, np.log(data["time"]), np.log(data["current"]))))
    referred = float(np.exp(np.interp(where, np.log(data["time"]), np.log(data["input"]))))
    if not (current > 0 and referred > 0):
        raise SpiceError(f"{name}: no noise density")
    return {"current_a_per_rthz": current, "input_v_per_rthz": referred,
            "pair_current_a": blocks.required(figures, "pair_a", name), "hold_v": hold}


def white_samples(density, step, count, generator):
    """Samples every step whose linear interpolation has the one-sided density given near DC.

    Linear interpolation of independent samples of variance s^2 has a two-sided density of
    s^2 step sinc^4(f step), so s = density / sqrt(2 step)."""
    if not (density >= 0 and step > 0):
        raise ValueError("a noise density must not be negative and a step must be positive")
    return generator.normal(0.0, density / math.sqrt(2 * step), count)


# decision runs



DAC_NETS = ({"top", "bottom", "high", "low", "positive"} | {f"{p}{k}" for p in "hml" for k in range(1, 5)}
            | {f"trim_b{k}" for k in range(5)} | {f"trim{k}" for k in range(6)})


def probed(sampler, name):
    """A sampler's text renamed, with int_p and int_n brought out for the noise sources, and the
    trim DAC replaced by two ports, dac_p and dac_n, that reach trim_p and trim_n through the
    divider's resistance.

    The DAC is static at a fixed code, and its 40 devices made up three fifths of each time step;
    its noise is counted apart (trim_point)."""
    lines = sampler.strip("\n").splitlines()
    first = lines[0].split()
    if len(first) < 2 or first[0].lower() != ".subckt":
        raise SpiceError("sampler text does not begin with its .subckt line")
    if len(lines) > 1 and lines[1].startswith("+"):
        raise SpiceError("continued .subckt line of the sampler")
    kept = [" ".join([".subckt", name, *first[2:], "int_p", "int_n", "dac_p", "dac_n"])]
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or line.startswith("*"):
            continue
        nodes = tokens[1:5] if tokens[0][0].upper() == "N" else tokens[1:3]
        if not DAC_NETS & set(nodes):
            kept.append(line)
    for side in "pn":
        if not any(re.match(rf"C\w*\s+trim_{side}\s+vss\s", line) for line in kept):
            raise SpiceError(f"sampler has no capacitor on trim_{side}")
        kept.append(f"Rdac{side} dac_{side} trim_{side} {{{DAC_RESISTANCE:g}*rscale}}")
    return "\n".join(kept + [f".ends {name}"]) + "\n"


def table(points, width=8):
    """A B source's pwl of time over points, split over continuation lines.

    A PWL source sets a breakpoint at every point and cuts the time step after each, which made
    the decision runs 2.4 times longer. The B source's pwl sets none, but ngspice searches its
    table from the start at every step, so the tables are kept to a deck of CHUNK cycles. Its
    last segment is extended beyond the table, so a table must end level."""
    pairs = [f"{t:.6g}, {v:.6g}" for t, v in points]
    rows = [", ".join(pairs[i:i + width]) for i in range(0, len(pairs), width)]
    return "pwl(time, " + ",\n+ ".join(rows) + ")"


def input_points(before, after, steps):
    """Differential input per cycle: `before` up to the step time, `after` from it (a step of None
    holds the level through the cycle). Each level is set mid-way through the previous precharge."""
    points = [(0.0, before[0])]
    last = before[0]
    for index in range(len(before)):
        edge = FIRST_EDGE + index * PERIOD
        if index > 0:
            change = edge - PERIOD / 2 + 10e-12
            points += [(change, last), (change + LEVEL_RAMP, before[index])]
        last = before[index]
        if steps[index] is not None:
            points += [(edge + steps[index] - STEP_RAMP / 2, before[index]),
                       (edge + steps[index] + STEP_RAMP / 2, after[index])]
            last = after[index]
    points.append((points[-1][0] + PERIOD, last))
    return points


def noise_points(density, cycles, generator):
    """Zero outside a window about each clock crossing, white noise of the density inside it."""
    offsets = np.arange(NOISE_WINDOW[0], NOISE_WINDOW[1] + NOISE_STEP / 2, NOISE_STEP)
    values = white_samples(density, NOISE_STEP, (cycles, len(offsets)), generator)
    values[:, 0] = values[:, -1] = 0.0
    points = [(0.0, 0.0)]
    for index in range(cycles):
        edge = FIRST_EDGE + index * PERIOD
        points += list(zip(edge + offsets, values[index]))

    # A B source's pwl goes on along its last segment, so the table ends on two zeros.
    points.append((points[-1][0] + NOISE_STEP, 0.0))
    return points


def decision_deck(cases, cm, trim, density, generator):
    """One sampler per case on its own clock driver and input, with a noise source on each
    integrating node unless the density is zero.

    A case is a dict of subckt (a probed sampler), bits, and per cycle before, after and steps;
    trim holds the DAC's outputs at the cases' code."""
    delay = FIRST_EDGE - 20e-12
    cycles = len(cases[0]["before"])
    lines = ["vsupply vdd 0 {vdd}",
             f"vclock clock 0 pulse(0 {{vdd}} {delay:.6g} 15p 15p {PERIOD / 2 - 15e-12:.6g} {PERIOD:.6g})",
             *blocks.DRIVER]
    waves = {"ck0": "v(ck0)"}
    for i, case in enumerate(cases):
        if not len(case["before"]) == len(case["after"]) == len(case["steps"]) == cycles:
            raise ValueError("every case of a deck needs the same number of cycles")
        points = input_points(case["before"], case["after"], case["steps"])
        positive = [(t, cm + v / 2) for t, v in points]
        negative = [(t, cm - v / 2) for t, v in points]
        lines += [f"xdriver{i} clock ck{i} vdd 0 bench_driver", f"cck{i} ck{i} 0 1f",
                  f"bp{i} sp{i} 0 v={table(positive)}", f"bn{i} sn{i} 0 v={table(negative)}",
                  f"rp{i} sp{i} inp{i} {SOURCE:g}", f"rn{i} sn{i} inn{i} {SOURCE:g}",
                  f"xs{i} inp{i} inn{i} ck{i} {case['bits']} q{i} qb{i} vdd 0 ip{i} in{i} dp{i} dn{i} "
                  f"{case['subckt']}",
                  f"vdacp{i} dp{i} 0 {trim['trim_p_v']:.6g}", f"vdacn{i} dn{i} 0 {trim['trim_n_v']:.6g}",
                  f"cq{i} q{i} 0 2f", f"cqb{i} qb{i} 0 2f",
                  f".nodeset v(q{i})=0 v(qb{i})={{vdd}}"]
        if density:
            for side in "pn":
                noise = table(noise_points(density, cycles, generator))
                lines.append(f"bnoise{side}{i} i{side}{i} 0 i={noise}")
        waves[f"d{i}"] = f"v(xs{i}.out_p,xs{i}.out_n)"
        waves[f"q{i}"] = f"v(q{i})"
    stop = cycles * PERIOD + FIRST_EDGE
    return "\n".join(lines), waves, stop


def read_deck(runner, name, cases, deck, waves, stop, include):
    """Decision (1 for q high) and regeneration time of every cycle of each case, from a deck that
    decision_deck drew."""
    data = runner.tran(name, f"{include}\n{deck}", waves, stop, step=blocks.STEP)
    vdd = runner.corner.vdd
    edges = rising_edges(data["time"], data["ck0"], vdd / 2)
    cycles = len(cases[0]["before"])
    if len(edges) < cycles:
        raise SpiceError(f"{name}: {len(edges)} clock edges for {cycles} cycles")
    results = []
    for i in range(len(cases)):
        ones, regeneration = [], []
        for edge in edges[:cycles]:
            level = float(np.interp(edge + READ_AFTER, data["time"], data[f"q{i}"]))
            if 0.2 * vdd < level < 0.8 * vdd:
                raise SpiceError(f"{name}: sampler {i} undecided ({level:.3f} V) {edge * 1e9:.3f} ns")
            ones.append(level > vdd / 2)
            window = (data["time"] >= edge) & (data["time"] <= edge + READ_AFTER)
            reached = rising_edges(data["time"][window], np.abs(data[f"d{i}"][window]), vdd / 2)
            regeneration.append(reached[0] - edge if len(reached) else math.nan)
        results.append((np.array(ones, dtype=int), np.array(regeneration)))
    return results, float(edges[0] - FIRST_EDGE)


def run_decisions(runner, name, cases, cm, trim, density, generator, include):
    """Each case's counted cycles in decks of CHUNK, each deck led by PRESETS cycles at
    PRESET_LEVEL below the case's first level. The first cycle after start-up may decide either
    way, so it is read only as the decision before the next.

    Returns per case the decisions, the decision before each and the regeneration times, and the
    clock's delay after the ideal edge."""
    cycles = len(cases[0]["before"])
    collected = [([], [], []) for _ in cases]
    delay = math.nan

    # every deck drawn first, in order, so that the seeded noise does not hang on which deck
    # finishes first
    jobs = []
    for index, first in enumerate(range(0, cycles, CHUNK)):
        part = slice(first, min(first + CHUNK, cycles))
        chunk = []
        for case in cases:
            preset = [case["before"][0] + PRESET_LEVEL] * PRESETS
            chunk.append({"subckt": case["subckt"], "bits": case["bits"],
                          "before": preset + list(case["before"][part]),
                          "after": preset + list(case["after"][part]),
                          "steps": [None] * PRESETS + list(case["steps"][part])})
        drawn = decision_deck(chunk, cm, trim, density, generator)
        jobs.append(lambda index=index, chunk=chunk, drawn=drawn:
                    read_deck(runner, f"{name}{index}", chunk, *drawn, include))

    for results, delay in side_by_side(jobs):
        for (ones, previous, regeneration), (decided, times) in zip(collected, results):
            ones.append(decided[PRESETS:])
            previous.append(decided[PRESETS - 1:-1])
            regeneration.append(times[PRESETS:])
    return [tuple(np.concatenate(part) for part in parts) for parts in collected], delay


# fits

def _check_decisions(values, ones, previous):
    values = np.asarray(values, dtype=float)
    ones = np.asarray(ones)
    if values.ndim != 1 or values.shape != ones.shape or len(values) < 10:
        raise FitError("decisions of mismatched or too few points")
    if not np.all(np.isfinite(values)):
        raise FitError("decision inputs that are not finite")
    if not np.all((ones == 0) | (ones == 1)):
        raise FitError("decisions must be zeros and ones")
    if previous is None:
        previous = np.full(ones.shape, 0.5)
    else:
        previous = np.asarray(previous)
        if previous.shape != ones.shape or not np.all((previous == 0) | (previous == 1)):
            raise FitError("previous decisions must be zeros and ones, one per decision")
    if ones.all() or not ones.any():
        raise FitError("the decisions never change, so the S-curve has no transition")
    return values, ones.astype(float), previous.astype(float) - 0.5


def _log_likelihood(z, ones):
    return float(np.sum(ones * special.log_ndtr(z) + (1 - ones) * special.log_ndtr(-z)))


def _fit(negative_log_likelihood, start, scale):
    """Nelder-Mead on parameters of order one, and standard errors from a numerical Hessian."""
    start = np.asarray(start, dtype=float)

    # scipy's default simplex steps 5 % of each start value, which is nothing for a start near zero
    simplex = np.vstack([start, start + 0.1 * np.eye(len(start))])
    best = optimize.minimize(negative_log_likelihood, start, method="Nelder-Mead",
                             options={"xatol": 1e-7, "fatol": 1e-9, "maxiter": 20000, "maxfev": 20000,
                                      "initial_simplex": simplex})
    if not (best.success and np.all(np.isfinite(best.x))):
        raise FitError(f"the fit did not converge ({best.message})")
    count = len(start)
    hessian = np.zeros((count, count))
    for i in range(count):
        for j in range(count):
            values = []
            for a, b in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
                point = np.array(best.x, dtype=float)
                point[i] += a * scale
                point[j] += b * scale
                values.append(negative_log_likelihood(point))
            hessian[i, j] = (values[0] - values[1] - values[2] + values[3]) / (4 * scale ** 2)
    try:
        covariance = np.linalg.inv(hessian)
    except np.linalg.LinAlgError:
        raise FitError("the fit leaves a parameter undetermined") from None
    if np.any(np.diag(covariance) <= 0):
        raise FitError("the fit leaves a parameter undetermined")
    return best.x, np.sqrt(np.diag(covariance))


def fit_scurve(levels, ones, previous=None, sigma=None):
    """P(one) = Phi((x - offset - memory (previous - 1/2)) / sigma), fitted by maximum likelihood.

    memory is the threshold after a one less the threshold after a zero, fitted only where the
    previous decisions are given; sigma is fitted unless given. Returns each figure with its
    standard error."""
    x, y, d = _check_decisions(levels, ones, previous)
    with_memory = bool(previous is not None and 0 < np.mean(d > 0) < 1)
    if sigma is not None and not sigma > 0:
        raise FitError("a given sigma must be positive")
    unit = float(np.std(x))
    x = x / unit

    def unpack(theta):
        theta = list(theta)
        offset = theta.pop(0)
        log_sigma = theta.pop(0) if sigma is None else math.log(sigma / unit)
        memory = theta.pop(0) if with_memory else 0.0
        return offset, log_sigma, memory

    def negative_log_likelihood(theta):
        offset, log_sigma, memory = unpack(theta)
        return -_log_likelihood((x - offset - memory * d) / math.exp(log_sigma), y)

    start = [float(np.median(x))] + [math.log(0.5)] * (sigma is None) + [0.0] * with_memory
    theta, errors = _fit(negative_log_likelihood, start, 1e-3)
    offset, log_sigma, memory = unpack(theta)
    errors = list(errors)
    offset_error = errors.pop(0)
    sigma_error = math.exp(log_sigma) * errors.pop(0) if sigma is None else 0.0
    memory_error = errors.pop(0) if with_memory else 0.0
    fitted = math.exp(log_sigma)
    if fitted < 1e-3:
        raise FitError("the S-curve is a step: no decision falls inside the noise")
    if not x.min() <= offset <= x.max():
        raise FitError("the fitted threshold lies outside the levels")
    return {"offset_v": offset * unit, "sigma_v": fitted * unit, "memory_v": memory * unit,
            "offset_error_v": offset_error * unit, "sigma_error_v": sigma_error * unit,
            "memory_error_v": memory_error * unit, "count": int(len(x))}


def fit_aperture(levels, ones, previous, steps, step_ones, step_previous, centre, amplitude):
    """The level and step S-curves fitted together by maximum likelihood.

    A level x gives P(one) = Phi((x - offset - memory (previous - 1/2)) / sigma). A step from
    centre - amplitude/2 to centre + amplitude/2 at time t (after the clock crossing) gives the
    sampler amplitude (1/2 - W(t)) about centre, where W(t) = Phi((t - instant) / spread) is the
    share of the sampling window before t. The aperture width is W's 10 to 90 % width."""
    x, y, d = _check_decisions(levels, ones, previous)
    t, v, e = _check_decisions(steps, step_ones, step_previous)
    if not amplitude > 0:
        raise FitError("the step must be positive")
    volts, seconds = float(np.std(x)), float(np.std(t))
    x, t = x / volts, t / seconds
    centre, amplitude = centre / volts, amplitude / volts

    def negative_log_likelihood(theta):
        offset, log_sigma, memory, instant, log_spread = theta
        sigma = math.exp(log_sigma)
        window = special.ndtr((t - instant) / math.exp(log_spread))
        sampled = centre + amplitude * (0.5 - window)
        return -(_log_likelihood((x - offset - memory * d) / sigma, y)
                 + _log_likelihood((sampled - offset - memory * e) / sigma, v))

    start = [float(np.median(x)), math.log(0.5), 0.0, float(np.median(t)), math.log(0.3)]
    theta, errors = _fit(negative_log_likelihood, start, 1e-3)
    offset, log_sigma, memory, instant, log_spread = theta
    sigma, spread = math.exp(log_sigma), math.exp(log_spread)
    width = 2 * QUANTILE * spread * seconds
    return {"offset_v": offset * volts, "sigma_v": sigma * volts, "memory_v": memory * volts,
            "offset_error_v": errors[0] * volts, "sigma_error_v": sigma * errors[1] * volts,
            "memory_error_v": errors[2] * volts,
            "instant_s": instant * seconds, "instant_error_s": errors[3] * seconds,
            "width_s": width, "width_error_s": width * errors[4],
            "level_count": int(len(x)), "step_count": int(len(t))}


def regeneration_law(distance, times):
    """t = t0 - tau ln|x - threshold| over decisions far enough from the threshold that the noise
    moves them little; returns (t0, tau)."""
    distance = np.abs(np.asarray(distance, dtype=float))
    times = np.asarray(times, dtype=float)
    usable = (distance > 0) & np.isfinite(times)
    if usable.sum() < 4 or np.ptp(np.log(distance[usable])) < 1.0:
        raise FitError("too few regeneration times over too small a range of inputs")
    slope, intercept = np.polyfit(np.log(distance[usable]), times[usable], 1)
    if slope >= 0:
        raise FitError("the latch does not regenerate faster for larger inputs")
    return float(intercept), float(-slope)


# the block run

def seed_copies(netlist, sigma):
    """The nominal sampler probed, and each mismatch seed's sampler and CTLE renamed name_s<seed>,
    with the seed's sampler probed as sampler_probe_s<seed>. Both copies of a seed draw the same
    offsets, device by device."""
    sampler = subckt_text(netlist, "sampler")
    ctle = subckt_text(netlist, "ctle")
    parts = [probed(sampler, "sampler_probe")]
    parts += [with_mismatch(sampler, sigma, seed, suffix=f"_s{seed}") for seed in MISMATCH_SEEDS]
    parts += [probed(with_mismatch(sampler, sigma, seed), f"sampler_probe_s{seed}")
              for seed in MISMATCH_SEEDS]
    parts += [with_mismatch(ctle, sigma, seed, suffix=f"_s{seed}") for seed in MISMATCH_SEEDS]
    return "".join(parts)


def ctle_offsets(runner, include, seeds=MISMATCH_SEEDS, cal=False, name="noise_ctle_offsets"):
    """v(op) - v(on) of each seed's CTLE with its input held at the term's common mode, on boost
    code 11, with cal set or clear."""
    lines = [f"* CTLE offsets, corner {runner.corner.name}", runner.includes(), include,
             "vsupply vdd 0 {vdd}"]
    for seed in seeds:
        lines += [f"xbias{seed} ib{seed} cp{seed} mid{seed} vdd 0 bias",
                  f"xterm{seed} inp{seed} inn{seed} vcm{seed} vdd 0 term",
                  f"xctle{seed} inp{seed} inn{seed} vcm{seed} ib{seed} {'vdd' if cal else '0'} vdd vdd "
                  f"op{seed} on{seed} vdd 0 ctle_s{seed}"]
    lines += [".options rshunt=1e9", ".control", "op"]
    for seed in seeds:
        lines += [f"let ctle_offset_{seed} = v(op{seed}) - v(on{seed})", f"print ctle_offset_{seed}"]
    lines += [".endc", ".end", ""]
    figures = runner.figures(name, "\n".join(lines))
    return np.array([blocks.required(figures, f"ctle_offset_{seed}", name) for seed in seeds])


def thresholds(runner, cm, include):
    """Noiseless thresholds at code +0 of the nominal sampler and each seed's: the mean of the
    threshold after a 0 and after a 1, and their difference."""
    names = ["sampler"] + [f"sampler_s{seed}" for seed in MISMATCH_SEEDS]
    requests = {(EDGE_CODE, name): (0.0, EDGE_WINDOW) for name in names}
    found = blocks.windowed(runner, "noise_thresholds", requests, cm, both=True, include=include)
    return [(float(np.mean(found[(EDGE_CODE, name)])), float(np.diff(found[(EDGE_CODE, name)])[0]))
            for name in names]


def bits_of(code):
    return " ".join("vdd" if bit else "0" for bit in blocks.code_bits(code))


def level_cases(samplers, sigma, count, generator, far=()):
    """Each (subckt, threshold) sampler's levels: a shuffled even spread of count over
    +-LEVEL_SPAN sigma about its threshold, then the far levels on both sides."""
    spread = np.linspace(-LEVEL_SPAN, LEVEL_SPAN, count) * sigma
    outside = np.array([sign * level for level in far for sign in (1, -1)])
    cases = []
    for subckt, centre in samplers:
        levels = centre + np.concatenate([generator.permutation(spread), outside])
        cases.append({"subckt": subckt, "bits": bits_of(EDGE_CODE), "before": levels,
                      "after": levels, "steps": [None] * len(levels)})
    return cases, np.arange(count + len(outside)) >= count


def step_cases(centre, amplitude, middle, generator):
    """Each nominal copy's steps from centre - amplitude/2 to centre + amplitude/2 at shuffled
    times spread evenly over middle +- STEP_SPAN."""
    times = middle + np.linspace(-STEP_SPAN, STEP_SPAN, STEP_CYCLES)
    return [{"subckt": "sampler_probe", "bits": bits_of(EDGE_CODE),
             "before": np.full(STEP_CYCLES, centre - amplitude / 2),
             "after": np.full(STEP_CYCLES, centre + amplitude / 2),
             "steps": list(generator.permutation(times))} for _ in range(NOMINAL_COPIES)]


def step_centre(runner, cm, trim, centre, amplitude, guess, include):
    """Step time at which the noiseless sampler's decision flips (W = 1/2), between the nearest
    two of samplers stepping at times spread evenly over guess +- CENTRE_SPAN."""
    low, high = guess - CENTRE_SPAN, guess + CENTRE_SPAN
    for attempt in range(3):
        times = np.linspace(low, high, CENTRE_SAMPLERS)
        cases = [{"subckt": "sampler_probe", "bits": bits_of(EDGE_CODE),
                  "before": [centre - amplitude / 2], "after": [centre + amplitude / 2],
                  "steps": [time]} for time in times]
        results, delay = run_decisions(runner, f"noise_centre{attempt}_", cases, cm, trim, 0.0, None,
                                       include)
        ones = np.array([result[0][0] for result in results])
        if ones.all():
            low, high = high, high + 2 * CENTRE_SPAN
        elif not ones.any():
            low, high = low - 2 * CENTRE_SPAN, low
        else:
            flip = int(np.argmin(ones))
            if ones[flip:].any():
                raise SpiceError("noise_centre: decisions do not fall steadily with the step time")
            return (times[flip - 1] + times[flip]) / 2
    raise SpiceError("noise_centre: no step time splits the decisions")


def measure(runner, point, aperture=None):
    """The "noise" entry of the block parameters at the runner's corner.

    aperture is the decision instant after the clock crossing (sampler.aperture_s) about which
    the search for the window's centre starts."""
    corner = runner.corner
    cm = point["sampler_cm_v"]
    start = runner.cpu
    generator = np.random.default_rng(SEED)

    sigma = corner.params.get("vt_sigma_fin")
    if not sigma:
        raise SpiceError("no vt_sigma_fin for this corner")
    copies = corner.folder / "noise_copies.sp"
    copies.write_text(seed_copies(corner.netlist.read_text(), sigma))
    include = f".include {copies.name}"

    def trimmed():
        trim = trim_point(runner, cm)
        return trim, pair_noise(runner, cm, trim)

    ctle, (trim, pair), offsets, found = side_by_side([
        lambda: ctle_noise(runner), trimmed, lambda: ctle_offsets(runner, include),
        lambda: thresholds(runner, cm, include)])
    offsets = offsets.tolist()
    (nominal, memory), *edges = found

    # level S-curves
    guess = pair["input_v_per_rthz"] / math.sqrt(2 * INTEGRATION_GUESS)
    density = pair["current_a_per_rthz"] / math.sqrt(2)
    cases, far = level_cases([("sampler_probe", nominal)] * NOMINAL_COPIES, guess, LEVEL_CYCLES,
                             generator, FAR_LEVELS)
    results, delay = run_decisions(runner, "noise_levels", cases, cm, trim, density, generator, include)
    far = np.tile(far, len(cases))
    levels = np.concatenate([case["before"] for case in cases])
    ones, previous, regeneration = (np.concatenate(part) for part in zip(*results))
    curve = fit_scurve(levels, ones, previous)
    t0, tau = regeneration_law(levels[far] - curve["offset_v"], regeneration[far])
    resolved = math.exp((t0 - READ_AFTER) / tau)

    # step S-curves
    amplitude = STEP_SIGMAS * curve["sigma_v"]
    guess = (aperture if aperture is not None else APERTURE_GUESS) + delay
    middle = step_centre(runner, cm, trim, nominal, amplitude, guess, include)
    cases = step_cases(nominal, amplitude, middle, generator)
    results, delay = run_decisions(runner, "noise_steps", cases, cm, trim, density, generator, include)
    steps = np.concatenate([case["steps"] for case in cases]) - delay
    step_ones, step_previous, _ = (np.concatenate(part) for part in zip(*results))
    joint = fit_aperture(levels[~far], ones[~far], previous[~far], steps, step_ones, step_previous,
                         nominal, amplitude)

    # edge samplers
    samplers = [(f"sampler_probe_s{seed}", offset) for seed, (offset, _) in zip(MISMATCH_SEEDS, edges)]
    cases, _ = level_cases(samplers, joint["sigma_v"], SEED_CYCLES, generator)
    results, _ = run_decisions(runner, "noise_seeds", cases, cm, trim, density, generator, include)
    seeds = [fit_scurve(case["before"], ones, sigma=joint["sigma_v"])
             for case, (ones, _, _) in zip(cases, results)]

    sampler = math.hypot(joint["sigma_v"], trim["trim_noise_v"])
    ctle["window_rms_v"] = through_window(ctle["spectrum_freq_hz"], ctle["spectrum_v_per_rthz"],
                                          joint["width_s"] / (2 * QUANTILE))
    return {
        "ctle_rms_v": ctle["rms_v"],
        "sampler_rms_v": sampler,
        "total_rms_v": math.hypot(ctle["rms_v"], sampler),
        "sensitivity_v": abs(memory) / 2 + resolved,
        "aperture_width_s": joint["width_s"],
        "edge_offsets_v": [seed["offset_v"] for seed in seeds],
        "edge_code": EDGE_CODE,
        "mismatch_seeds": list(MISMATCH_SEEDS),
        "ctle_offsets_v": offsets,
        "edge_thresholds_v": [offset for offset, _ in edges],
        "edge_scurves": seeds,
        "ctle": ctle,
        "pair": pair,
        "trim": trim,
        "scurve": curve,
        "joint": {**joint, "amplitude_v": amplitude, "centre_v": nominal, "clock_delay_s": delay},
        "threshold_v": nominal,
        "memory_v": memory,
        "regeneration": {"t0_s": t0, "tau_s": tau, "read_after_s": READ_AFTER, "resolved_v": resolved},
        "injection": {"seed": SEED, "noise_step_s": NOISE_STEP, "window_s": list(NOISE_WINDOW),
                      "source_ohm": SOURCE, "density_a_per_rthz": density},
        "cpu_s": runner.cpu - start,
    }


# model bench figures

def figures(parameters):
    """The model bench's printed noise figures from a block parameter table."""
    if not isinstance(parameters, dict) or not isinstance(parameters.get("noise"), dict):
        raise ValueError("block parameters without a noise table")
    noise = parameters["noise"]
    values = {}
    for key in ("ctle_rms_v", "sampler_rms_v", "total_rms_v", "sensitivity_v", "aperture_width_s"):
        value = noise.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"noise.{key}: {value!r} is not a finite number")
        values[key] = float(value)
    offsets = noise.get("edge_offsets_v")
    if (not isinstance(offsets, list) or len(offsets) != len(MISMATCH_SEEDS)
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                       for v in offsets)):
        raise ValueError(f"noise.edge_offsets_v: {offsets!r} is not {len(MISMATCH_SEEDS)} finite numbers")
    return {
        "ctle_noise_mv": values["ctle_rms_v"] * 1e3,
        "sampler_noise_mv": values["sampler_rms_v"] * 1e3,
        "noise_total_mv": values["total_rms_v"] * 1e3,
        "sensitivity_mv": values["sensitivity_v"] * 1e3,
        "aperture_width_ps": values["aperture_width_s"] * 1e12,
        "edge_offset_max_mv": max(abs(v) for v in offsets) * 1e3,
    }
