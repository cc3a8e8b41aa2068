"""Switch-board stripline channel: analytic S21, SPICE ladder and pulse response."""
import subprocess
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"
RUNS = ROOT / "build" / "channel"

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi

# board
IMPEDANCE = 50.0
PERMITTIVITY = 3.7
LOSS_TANGENT = 0.009
REFERENCE_FREQUENCY = 1e9
TRACE_WIDTH = 100e-6
TRACE_THICKNESS = 17.5e-6
COPPER_RESISTIVITY = 1.72e-8
# Skin resistance of the line over that of one face of the strip, for current
# crowding at the edges and the return current in the planes.
SKIN_FACTOR = 1.5
# Wideband Debye band of the laminate (log10 of rad/s), so the dielectric loss
# stays causal while the loss tangent is nearly flat across the band.
DEBYE_LOW = 4.0
DEBYE_HIGH = 12.0

# loss target
LOSS_FREQUENCY = 8e9
LOSS_DB = 14.0

# ladder
FIT_LOW = 1e7
FIT_HIGH = 20e9
SECTIONS = 16
SERIES_CORNERS = np.logspace(7.2, 10.3, 5)
SHUNT_CORNERS = np.logspace(6.9, 10.2, 5)
DELAY_REL = 10

RDC = COPPER_RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS)
RSKIN = SKIN_FACTOR * np.sqrt(np.pi * MU0 * COPPER_RESISTIVITY) / TRACE_WIDTH


def debye_shape(frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return np.log10((10 ** DEBYE_HIGH + 1j * omega) / (10 ** DEBYE_LOW + 1j * omega)) / (DEBYE_HIGH - DEBYE_LOW)


def _debye_terms():
    shape = debye_shape(REFERENCE_FREQUENCY)
    spread = PERMITTIVITY * LOSS_TANGENT / -shape.imag
    return PERMITTIVITY - spread * shape.real, spread


PERMITTIVITY_INFINITE, DEBYE_SPREAD = _debye_terms()
CAPACITANCE_AIR = 1 / (IMPEDANCE * LIGHT * np.sqrt(PERMITTIVITY))
INDUCTANCE = 1 / (LIGHT ** 2 * CAPACITANCE_AIR)


def permittivity(frequency):
    """Complex relative permittivity, eps' - j eps''."""
    return PERMITTIVITY_INFINITE + DEBYE_SPREAD * debye_shape(frequency)


def series_impedance(frequency):
    """Per metre: R = Rdc + Rs sqrt(f), with the internal inductance that goes with the skin term."""
    frequency = np.asarray(frequency, dtype=float)
    return (RDC + RSKIN * np.sqrt(frequency) * (1 + 1j)
            + 2j * np.pi * frequency * INDUCTANCE)


def shunt_admittance(frequency):
    """Per metre: G = 2 pi f C tan(delta) and j 2 pi f C, both from the complex permittivity."""
    frequency = np.asarray(frequency, dtype=float)
    return 2j * np.pi * frequency * CAPACITANCE_AIR * permittivity(frequency)


def abcd_line(frequency, length):
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    impedance = series_impedance(frequency)
    admittance = shunt_admittance(frequency)
    gamma = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    cosh = np.cosh(gamma * length)
    sinh = np.sinh(gamma * length)
    return cosh, characteristic * sinh, sinh / characteristic, cosh


def s21_from_abcd(a, b, c, d, reference=IMPEDANCE):
    return 2 / (a + b / reference + c * reference + d)


def solve_length():
    def excess(length):
        return 20 * np.log10(abs(s21_from_abcd(*abcd_line(LOSS_FREQUENCY, length)))) + LOSS_DB
    return brentq(excess, 0.01, 2.0, xtol=1e-9)


LENGTH = solve_length()
DELAY = LENGTH * np.sqrt(INDUCTANCE * CAPACITANCE_AIR * PERMITTIVITY_INFINITE)


def s21(frequency, length=LENGTH):
    """S21 of one side (or of the pair, differentially) between 50 ohm ends."""
    return s21_from_abcd(*abcd_line(frequency, length))


def _fit_sections(frequency, target, corners, resistive):
    """Nonnegative weights of first-order sections (jf/fc)/(1 + jf/fc), plus j omega and a constant."""
    omega = 2 * np.pi * frequency
    columns = [(1j * frequency / corner) / (1 + 1j * frequency / corner) for corner in corners]
    columns.append(1j * omega)
    if resistive:
        columns.append(np.ones_like(omega, dtype=complex))
    basis = np.array(columns).T
    weight = 1 / np.abs(target)
    matrix = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    vector = np.concatenate([target.real * weight, target.imag * weight])
    norms = np.linalg.norm(matrix, axis=0)
    solution, _ = nnls(matrix / norms, vector)
    return solution / norms


def design_ladder():
    """Per metre values of the delay-free line, fitted from FIT_LOW to FIT_HIGH.

    The bulk delay is taken out as exp(-j omega DELAY) at the line's own
    characteristic impedance, so the ladder only carries loss and dispersion:
    Z' = Zc (gamma - j omega tau) and Y' = (gamma - j omega tau) / Zc.
    """
    frequency = np.logspace(np.log10(FIT_LOW), np.log10(FIT_HIGH), 400)
    impedance = series_impedance(frequency)
    admittance = shunt_admittance(frequency)
    gamma = np.sqrt(impedance * admittance)
    characteristic = np.sqrt(impedance / admittance)
    residual = gamma - 2j * np.pi * frequency * DELAY / LENGTH
    series = _fit_sections(frequency, characteristic * residual, SERIES_CORNERS, True)
    shunt = _fit_sections(frequency, residual / characteristic, SHUNT_CORNERS, False)
    count = len(SERIES_CORNERS)
    return {"resistance": series[count + 1], "inductance": series[count],
            "series_r": series[:count], "series_l": series[:count] / (2 * np.pi * SERIES_CORNERS),
            "capacitance": shunt[len(SHUNT_CORNERS)],
            "shunt_g": shunt[:len(SHUNT_CORNERS)],
            "shunt_c": shunt[:len(SHUNT_CORNERS)] / (2 * np.pi * SHUNT_CORNERS)}


def ladder_s21(frequency, ladder=None, sections=SECTIONS):
    """S21 of the netlist (ladder and delay line), computed from its own element values."""
    ladder = ladder or design_ladder()
    frequency = np.maximum(np.asarray(frequency, dtype=float), 1.0)
    omega = 2 * np.pi * frequency
    step = LENGTH / sections
    series = (ladder["resistance"] + 1j * omega * ladder["inductance"]
              + sum(1 / (1 / r + 1 / (1j * omega * l)) for r, l in zip(ladder["series_r"], ladder["series_l"])))
    shunt = (1j * omega * ladder["capacitance"]
             + sum(1 / (1 / g + 1 / (1j * omega * c)) for g, c in zip(ladder["shunt_g"], ladder["shunt_c"])))
    dz = series * step
    dy = shunt * step

    one = np.ones_like(omega, dtype=complex)
    matrix = (one, 0 * one, 0 * one, one)
    for _ in range(sections):
        for a, b, c, d in ((1, 0, dy / 2, 1), (1, dz, 0, 1), (1, 0, dy / 2, 1)):
            matrix = _cascade(matrix, (a, b, c, d))
    phase = omega * DELAY
    line = (np.cos(phase), 1j * IMPEDANCE * np.sin(phase), 1j * np.sin(phase) / IMPEDANCE, np.cos(phase))
    return s21_from_abcd(*_cascade(matrix, line))


def _cascade(first, second):
    a, b, c, d = first
    e, f, g, h = second
    return a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h


def netlist_text(ladder=None, sections=SECTIONS):
    ladder = ladder or design_ladder()
    step = LENGTH / sections
    lines = ["* channel: switch-board stripline, 100 ohm differential, 14 dB at 8 GHz",
             "* Generated by model/channel.py, do not edit by hand.",
             f"* length {LENGTH * 1e3:.1f} mm, delay line {DELAY * 1e12:.1f} ps, {sections} ladder sections a side",
             "",
             ".subckt channel ap an bp bn ref",
             "xp ap bp ref channel_line",
             "xn an bn ref channel_line",
             ".ends channel",
             "",
             ".subckt channel_line a b ref"]

    def node(i):
        return "a" if i == 0 else f"n{i}"

    def shunt(i, weight):
        lines.append(f"c{i} {node(i)} ref {ladder['capacitance'] * step * weight:.6g}")
        for j, (g, c) in enumerate(zip(ladder["shunt_g"], ladder["shunt_c"])):
            lines.append(f"rg{i}_{j} {node(i)} d{i}_{j} {1 / (g * step * weight):.6g}")
            lines.append(f"cg{i}_{j} d{i}_{j} ref {c * step * weight:.6g}")

    shunt(0, 0.5)
    for i in range(1, sections + 1):
        chain = [node(i - 1)] + [f"s{i}_{j}" for j in range(len(ladder["series_r"]) + 1)] + [node(i)]
        lines.append(f"r{i} {chain[0]} {chain[1]} {ladder['resistance'] * step:.6g}")
        lines.append(f"l{i} {chain[1]} {chain[2]} {ladder['inductance'] * step:.6g}")
        for j, (r, l) in enumerate(zip(ladder["series_r"], ladder["series_l"])):
            lines.append(f"rs{i}_{j} {chain[j + 2]} {chain[j + 3]} {r * step:.6g}")
            lines.append(f"ls{i}_{j} {chain[j + 2]} {chain[j + 3]} {l * step:.6g}")
        shunt(i, 0.5 if i == sections else 1.0)

    lines.append("* bulk delay")
    lines.append(f"t1 {node(sections)} ref b ref z0={IMPEDANCE:g} td={DELAY:.6g} rel={DELAY_REL}")
    lines.append(".ends channel_line")
    return "\n".join(lines) + "\n"


def ramp_time(rise):
    """Full ramp of a linear edge whose 20 to 80 % rise time is given."""
    return rise / 0.6


def transmitter_center(ui, rise):
    return (ui + ramp_time(rise)) / 2


def source_spectrum(frequency, ui, rise, amplitude):
    """Trapezoid bit starting at t = 0, 50 % width ui."""
    ramp = ramp_time(rise)
    return (amplitude * ui * np.sinc(frequency * ui) * np.sinc(frequency * ramp)
            * np.exp(-1j * np.pi * frequency * (ui + ramp)))


def pulse_response(ui=62.5e-12, rise=15e-12, amplitude=1.0, step=0.25e-12, span=16e-9, response=s21):
    """Far-end voltage of one bit through the channel, from an FFT of S21.

    amplitude is the incident wave, the voltage the transmitter puts on a
    matched 50 ohm load (per side, or differential on the pair). The bit
    starts rising at t = 0. Returns time and voltage arrays.
    """
    count = int(round(span / step))
    frequency = np.fft.rfftfreq(count, step)
    spectrum = response(frequency) * source_spectrum(frequency, ui, rise, amplitude)
    return np.arange(count) * step, np.fft.irfft(spectrum, count) / step


def cursors(time, voltage, ui, count=1):
    """Peak time, and the samples at the peak and at whole UIs either side (pre first)."""
    peak = int(np.argmax(voltage))
    times = time[peak] + ui * np.arange(-count, count + 1)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError("pulse too close to the end of the record for its cursors")
    return time[peak], np.interp(times, time, voltage)


# ngspice runs
def read_table(path, columns):
    """Rows of a wrdata file with a header line; raises on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice output {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != columns:
        raise ValueError(f"{path}: header has {len(header)} columns, expected {columns}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows")
    if any(len(row) != columns for row in rows):
        raise ValueError(f"{path}: a row does not have {columns} columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    return data


def _run(deck_text, folder, name, output):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / output).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, exit {result.returncode}")
    return folder / output


def _terminated(netlist, sources):
    return "\n".join([f".include {Path(netlist).resolve()}",
                      *sources,
                      "rsp sp ap 50",
                      "rsn sn an 50",
                      "xchannel ap an bp bn 0 channel",
                      "rlp bp 0 50",
                      "rln bn 0 50"])


def _deck(title, netlist, sources, analysis, save):
    """A terminated deck that writes the far-end differential voltage `out`."""
    return "\n".join([title, _terminated(netlist, sources), ".control", "set wr_singlescale",
                      "set wr_vecnames", analysis, "let out = v(bp) - v(bn)", save, ".endc",
                      ".end", ""])


def run_ac(folder, netlist=NETLIST, points=50):
    """Differential S21 of the netlist between 50 ohm ends, from ngspice .ac."""
    deck = _deck("channel ac", netlist, ["vp sp 0 dc 0 ac 1", "vn sn 0 dc 0 ac 1 180"],
                 f"ac dec {points} {FIT_LOW:g} {FIT_HIGH:g}", "wrdata ac.txt real(out) imag(out)")
    data = read_table(_run(deck, folder, "ac", "ac.txt"), 3)
    if data[-1, 0] < 0.999 * FIT_HIGH:
        raise ValueError(f"ngspice .ac stopped at {data[-1, 0]:g} Hz")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def run_pulse(folder, netlist=NETLIST, ui=62.5e-12, rise=15e-12, amplitude=1.0, stop=8e-9, step=1e-12):
    """Differential far-end voltage of one bit through the netlist, from ngspice .tran."""
    ramp = ramp_time(rise)
    width = ui - ramp
    deck = _deck("channel pulse", netlist,
                 [f"vp sp 0 pulse(0 {amplitude:g} 0 {ramp:g} {ramp:g} {width:g} 1)",
                  f"vn sn 0 pulse(0 {-amplitude:g} 0 {ramp:g} {ramp:g} {width:g} 1)"],
                 f"tran {step / 4:g} {stop:g} 0 {step:g}", "wrdata pulse.txt out")
    data = read_table(_run(deck, folder, "pulse", "pulse.txt"), 2)
    if data[-1, 0] < 0.999 * stop:
        raise ValueError(f"ngspice .tran stopped at {data[-1, 0]:g} s")
    return data[:, 0], data[:, 1]


def plot_loss(frequency, netlist_s21, path=PLOT):
    # Loaded here, so benches that import the model run without matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    dense = np.linspace(FIT_LOW, FIT_HIGH, 1000)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.plot(dense / 1e9, 20 * np.log10(np.abs(s21(dense))), label="analytic RLGC line")
    axes.plot(frequency / 1e9, 20 * np.log10(np.abs(netlist_s21)), "--", label="benches/channel.sp, ngspice .ac")
    axes.axvline(LOSS_FREQUENCY / 1e9, color="grey", linewidth=0.5)
    axes.set_xlim(0, FIT_HIGH / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel loss, model/channel.py and ngspice .ac", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    NETLIST.write_text(netlist_text())

    frequency, netlist_s21 = run_ac(RUNS)
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    plot_loss(frequency, netlist_s21)

    ui, rise = 62.5e-12, 15e-12
    time, voltage = pulse_response(ui, rise)
    peak, (pre, main_cursor, post) = cursors(time, voltage, ui)
    loss = -20 * np.log10(np.interp(np.log(LOSS_FREQUENCY), np.log(frequency), np.abs(netlist_s21)))
    print(f"length_mm = {LENGTH * 1e3:.2f}")
    print(f"delay_line_ps = {DELAY * 1e12:.2f}")
    print(f"pulse_delay_ps = {(peak - transmitter_center(ui, rise)) * 1e12:.2f}")
    print(f"loss_8g_analytic_db = {-20 * np.log10(abs(s21(LOSS_FREQUENCY))):.3f}")
    print(f"loss_8g_netlist_db = {loss:.3f}")
    print(f"cursor_pre = {pre:.4f}")
    print(f"cursor_main = {main_cursor:.4f}")
    print(f"cursor_post = {post:.4f}")


if __name__ == "__main__":
    main()
