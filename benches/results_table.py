#!/usr/bin/env python3
"""Tables of one sign-off run for the datasheet and README, each under a line naming the run.

Usage: python3 benches/results_table.py RUN_FOLDER        (writes every table)
       python3 benches/results_table.py --commit RUN_FOLDER   (prints the run's commit)
RUN_FOLDER is the folder of a whole `signoff run signoff/rx.toml` (build/signoff/rx).
"""
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
GENERATOR = "benches/results_table.py"
README_START = "<!-- results table: written by benches/results_table.py -->"
README_END = "<!-- end of results table -->"
OTHER_START = "<!-- other figures: written by benches/results_table.py -->"
OTHER_END = "<!-- end of other figures -->"
DIGITS = {"mV": 1, "%": 1, "UI": 2, "dB": 2, "us": 2, "pJ/bit": 3, "ns": 3}
# where .ci/run leaves the commit it checked out, beside the hash of the report it produced
CI_RECORD = Path("build") / "ci" / "record.json"
# the generators write these, so a change to them says nothing of what the run saw
GENERATED = ("doc/", "README.md")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
FLOW_SLACK = re.compile(r"^(slow|fast): setup (\S+) ns, hold (\S+) ns\b", re.M)

# (label, bench, figures as str.format of the bench's printed figures, corners)
MODEL_TABLE = (
    ("reset to lock at +-300 ppm (us)", "model", "{lock_time_us:.2f}"),
    ("bits tracked (fewer of the two signs), model errors (both signs)", "model",
     "{track_bits:,.0f}, {track_errors:.0f}"),
    ("band picked by the logic, vctrl after tracking", "model", "{band:.0f}, {vctrl_v:.3f} V"),
    ("trim codes found on the clean netlist, cal_fail register", "model",
     "{trim0:.0f} {trim1:.0f} {trim2:.0f} {trim3:.0f}, {cal_fail:.0f}"),
    ("peak-distortion eye height (mV) and width (UI)", "model", "{pda_height_mv:.0f}, {pda_width_ui:.2f}"),
    ("voltage margin above twice the voltage budget (mV)", "model", "{voltage_margin_mv:.0f}"),
    ("timing margin (UI)", "model", "{timing_margin_ui:.2f}"),
    ("bang-bang dither, peak to peak (ps)", "model", "{dither_ps:.1f}"),
    ("pattern eye over the lane's bits (mV)", "model", "{pattern_eye_mv:.0f}"),
    ("CPU seconds of the block runs", "model", "{block_cpu_s:.0f}"),
)
LANE_TABLE = (
    ("errors in the counted bits", "lane", "{errors:.0f} of {bits:.0f}"),
    ("eye height at the sampler input (mV)", "lane", "{eye_height_mv:.0f}"),
    ("eye width at 0 V (UI)", "lane", "{eye_width_ui:.2f}"),
    ("model's pattern eye against the lane's (%)", "lane", "{model_error_pct:.1f}"),
    ("eye width about the sampling instant, lane / model (UI)", "lane",
     "{lane_eye_width_ui:.2f} / {model_eye_width_ui:.2f}"),
    ("sampling instant's drift over the counted bits (ps/ns)", "lane", "{sampling_drift_ps_per_ns:+.2f}"),
    ("sampling instant from the eye's nearer edge at the end (ps)", "lane", "{sampling_edge_ps:.1f}"),
    ("ck0's period jitter over the counted bits, rms / pp (ps)", "lane",
     "{ck0_jitter_rms_ps:.2f} / {ck0_jitter_pp_ps:.2f}"),
    ("energy (pJ/bit), whole lane with bias", "lane", "{energy_pj:.3f}"),
    ("start vctrl less the model's (mV)", "lane", "{start_shift_mv:+.2f}"),
    ("start frequency against the far end (ppm)", "lane", "{start_error_ppm:+.0f}"),
    ("ck0 during the counted bits (GHz)", "lane", "{lane_ghz:.4f}"),
    ("first 12 ck0 edges against the model's start-up run, worst (ps)", "lane",
     "{predicted_edge_error_ps:.1f}"),
    ("sig high over the counted bits (%)", "lane", "{sig_high_pct:.0f}"),
    ("CPU seconds a bit of the lane transient", "lane", "{lane_cpu_s_per_bit:.1f}"),
)
NOISE_TABLE = (
    ("ring period jitter (fs rms), cycles of the run", "model", "{ring_period_jitter_fs:.0f}, {ring_cycles:.0f}"),
    ("ring L(1 MHz) from its diffusion (dBc/Hz)", "model", "{ring_l1mhz_dbc:.1f}"),
    ("ring supply pushing (GHz/V)", "model", "{ring_pushing_ghz_per_v:.2f}"),
    ("clock deviation from 1 mV ripple at 125 / 500 MHz (ps pp)", "model",
     "{ring_ripple_125mhz_ps:.2f} / {ring_ripple_500mhz_ps:.2f}"),
    ("CTLE output noise at the samplers (mV rms)", "model", "{ctle_noise_mv:.2f}"),
    ("sampler input-referred noise (mV rms)", "model", "{sampler_noise_mv:.2f}"),
    ("total noise at the samplers (mV rms)", "model", "{noise_total_mv:.2f}"),
    ("sampler sensitivity (mV)", "model", "{sensitivity_mv:.3f}"),
    ("sampler aperture width, 10 to 90 % (ps)", "model", "{aperture_width_ps:.1f}"),
    ("largest edge-sampler offset of four seeds (mV)", "model", "{edge_offset_max_mv:.1f}"),
    ("vote charge, one to four voting pairs (fC)", "model",
     "{bb_charge_1_fc:.3f}, {bb_charge_2_fc:.3f}, {bb_charge_3_fc:.3f}, {bb_charge_4_fc:.3f}"),
    ("PFD reset width (ps)", "model", "{pfd_reset_ps:.0f}"),
    ("hold resistance to vmid, C2b switch (ohm)", "model", "{hold_ohm:.0f}, {switch_ohm:.0f}"),
    ("capacitance on vctrl, tracking / PFD (pF)", "model", "{track_c_pf:.3f} / {pfd_c_pf:.2f}"),
)
JITTER_TABLE = (
    ("random jitter at the sampler (ps rms), from its tails", "model", "{rj_ps:.2f}, {rj_tail_ps:.2f}"),
    ("jitter tolerance at 1 / 3 / 9.6 MHz (UIpp)", "model",
     "{jtol_1mhz_uipp:.2f} / {jtol_3mhz_uipp:.2f} / {jtol_9p6mhz_uipp:.2f}"),
    ("jitter tolerance at 30 / 100 MHz (UIpp)", "model", "{jtol_30mhz_uipp:.2f} / {jtol_100mhz_uipp:.3f}"),
    ("jitter transfer peaking at 0.02 / 0.1 UI (dB)", "model",
     "{peaking_0p02uipk_db:.2f} / {peaking_0p1uipk_db:.2f}"),
    ("jitter transfer bandwidth at 0.02 / 0.1 UI (MHz)", "model",
     "{bandwidth_0p02uipk_mhz:.0f} / {bandwidth_0p1uipk_mhz:.0f}"),
    ("bathtub width at 1e-12 (UI), estimate", "model", "{bathtub_width_ui:.2f}"),
    ("bang-bang dither with the random sources off (ps pp)", "model", "{dither_quiet_ps:.1f}"),
    ("voltage budget: offset + 7 sigma noise + sensitivity (mV)", "model",
     "{budget_offset_mv:.0f} + {budget_noise_mv:.1f} + {budget_sensitivity_mv:.2f}"),
    ("timing budget: 14.1 x rj + spacing + dither (ps)", "model",
     "{budget_rj_ps:.1f} + {budget_spacing_ps:.1f} + {budget_dither_ps:.1f}"),
    ("timing budget: aperture + tracking = total (ps)", "model",
     "{budget_aperture_ps:.1f} + {budget_tracking_ps:.1f} = {budget_timing_ps:.1f}"),
)
OTHER_TABLE = (
    ("band picked by the logic, vctrl after tracking", "model", "{band:.0f}, {vctrl_v:.3f} V"),
    ("trim codes found by the logic at +300 ppm (clean netlist)", "model",
     "{trim0:.0f} {trim1:.0f} {trim2:.0f} {trim3:.0f}"),
    ("lane eye height and width at the sampler input", "lane",
     "{eye_height_mv:.0f} mV, {eye_width_ui:.2f} UI"),
    ("peak-distortion eye height and width (model)", "model",
     "{pda_height_mv:.0f} mV, {pda_width_ui:.2f} UI"),
    ("model's pattern eye against the lane's eye", "lane", "{model_eye_mv:.0f} / {eye_height_mv:.0f} mV"),
    ("bang-bang dither, peak to peak (model)", "model", "{dither_ps:.1f} ps"),
    ("lane energy", "lane", "{energy_pj:.3f} pJ/bit"),
    ("sampler raw offset, sampler and CTLE together", "sampler",
     "{raw_sigma_mv:.1f} mV sigma, {seeds:.0f} seeds"),
    ("sigdet threshold (clean, and lowest to highest seed)", "sigdet",
     "{threshold_mv:.0f} ({threshold_min_mv:.0f} to {threshold_max_mv:.0f}) mV"),
    ("lane's start frequency against the far end", "lane", "{start_error_ppm:+.0f} ppm"),
    ("CPU seconds of the block runs (model)", "model", "{block_cpu_s:.0f}"),
    ("CPU seconds a bit of the lane transient", "lane", "{lane_cpu_s_per_bit:.1f}"),
    ("logic bench cases, failures, listed misses (failing cases not counted as failures)", "logic",
     "{cases:.0f}, {failures:.0f}, {listed_misses:.0f}", ("tt",)),
)
SAMPLER_TABLE = (
    ("offset after trim, worst seed (mV)", "sampler", "{offset_mv:.2f}"),
    ("offset after a 5 % supply step that follows the trim, worst seed (mV)", "sampler",
     "{supply_offset_mv:.2f}"),
    ("raw offset sigma, both (sampler, CTLE) (mV)", "sampler",
     "{raw_sigma_mv:.1f} ({sampler_sigma_mv:.1f}, {ctle_sigma_mv:.1f})"),
    ("raw offset, worst seed (mV)", "sampler", "{raw_worst_mv:.1f}"),
    ("trim step, mean (range) (mV)", "sampler", "{lsb_mv:.2f} ({lsb_min_mv:.2f} to {lsb_max_mv:.2f})"),
    ("smallest reach (mV, sigmas)", "sampler", "{range_mv:.1f} ({range_sigmas:.2f})"),
    ("seeds whose trim search set cal_fail", "sampler", "{cal_fail:.0f}"),
    ("seeds", "sampler", "{seeds:.0f}"),
)
SIGDET_TABLE = (
    ("threshold, clean (mV)", "sigdet", "{threshold_mv:.1f}"),
    ("seeds, lowest to highest (mV)", "sigdet", "{threshold_min_mv:.1f} to {threshold_max_mv:.1f}"),
    ("sigma over the seeds (mV)", "sigdet", "{threshold_sigma_mv:.1f}"),
    ("seeds asserted with data", "sigdet", "{asserted:.0f} of {seeds:.0f}"),
    ("seeds high when idle", "sigdet", "{idle_high:.0f}"),
)
VWIN_TABLE = (
    ("vlow and vhigh trip at, clean (V)", "vwin", "{low_v:.4f}, {high_v:.4f}"),
    ("error against the targets, low and high (mV)", "vwin", "{low_error_mv:+.1f}, {high_error_mv:+.1f}"),
    ("hysteresis, low and high (mV)", "vwin", "{low_hysteresis_mv:.1f}, {high_hysteresis_mv:.1f}"),
    ("seed trips, low (V)", "vwin", "{low_min_v:.4f} to {low_max_v:.4f}"),
    ("seed trips, high (V)", "vwin", "{high_min_v:.4f} to {high_max_v:.4f}"),
    ("seed sigma, low and high (mV)", "vwin", "{low_sigma_mv:.1f}, {high_sigma_mv:.1f}"),
    ("seeds outside 0.21 to 0.25 V and 0.45 to 0.49 V", "vwin", "{low_outside:.0f}, {high_outside:.0f}"),
    ("seeds", "vwin", "{seeds:.0f}"),
)
VCO_TABLE = (
    ("picked band, steps to the nearer end", "vco", "{band:.0f}, {end_steps:.0f}"),
    ("4.0 GHz in 0.20 to 0.50 V (%)", "vco", "{band_pos_pct:.1f}"),
    ("Kvco on the picked band (GHz/V)", "vco", "{kvco_ghz_per_v:.1f}"),
    ("largest band step (%), middle 60 % in steps", "vco", "{band_step_max_pct:.2f}, {span_to_step:.1f}"),
)
FLOW_TABLE = (("worst setup slack (ns)", "setup"), ("worst hold slack (ns)", "hold"))


class TableError(RuntimeError):
    pass


# the run and its commit

def git(folder, *args):
    try:
        result = subprocess.run(["git", "-C", str(folder), *args], capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError) as problem:
        raise TableError(f"git {' '.join(args)} in {folder}: {problem}") from None
    return result.stdout


def head(top):
    return git(top, "rev-parse", "--short=7", "HEAD").decode().strip()


def changed_files(top):
    """Tracked files that differ from HEAD."""
    status = git(top, "status", "--porcelain", "--untracked-files=no").decode().splitlines()
    return [line[3:] for line in status]


def find_report(folder):
    """report.json of the sign-off run that holds folder, or None for a run by hand."""
    for place in (Path(folder).resolve(), *Path(folder).resolve().parents):
        if (place / "report.json").is_file():
            return place / "report.json"
    return None


def changed_inputs(top, inputs):
    """Inputs of report.json whose content differs from HEAD's."""
    changed = []
    for path, digest in sorted(inputs.items()):
        try:
            text = git(top, "show", f"HEAD:{path}")
        except TableError:
            changed.append(path)
            continue
        if hashlib.sha256(text).hexdigest() != digest:
            changed.append(path)
    return changed


class Run:
    """The sign-off run holding a folder (or the run by hand in it), and the commit it saw."""

    def __init__(self, folder):
        if not Path(folder).is_dir():
            raise TableError(f"no run folder {folder}")
        self.report_path = find_report(folder)
        top = Path(git(folder, "rev-parse", "--show-toplevel").decode().strip())
        self.top = top
        self.ci = False
        self.verdict = self.release = None
        if self.report_path is None:
            self.folder = Path(folder)
            self.commit = head(top) + ("-dirty" if changed_files(top) else "")
            return
        self.folder = self.report_path.parent
        raw = self.report_path.read_bytes()
        try:
            report = json.loads(raw)
            self.verdict = report["verdict"]
            self.release = bool(report.get("release"))
        except (ValueError, KeyError, TypeError):
            raise TableError(f"{self.report_path}: no verdict") from None

        # .ci/run's record, if it belongs to this very report
        record_path = top / CI_RECORD
        if record_path.is_file():
            try:
                record = json.loads(record_path.read_text())
            except ValueError:
                raise TableError(f"{record_path}: not JSON") from None
            if record.get("report_sha256") == hashlib.sha256(raw).hexdigest():
                if not record.get("commit"):
                    raise TableError(f"{record_path}: no commit")
                self.commit, self.ci = record["commit"], True
                return

        # otherwise HEAD, marked dirty where the run or the tree shows another state
        tracked = [path for path in changed_files(top) if not path.startswith(GENERATED)]
        dirty = tracked or changed_inputs(top, report.get("inputs", {}))
        self.commit = head(top) + ("-dirty" if dirty else "")

    def command(self):
        return "signoff run signoff/rx.toml" + (" --release" if self.release else "")

    def name(self):
        """Short name for a plot's title."""
        if self.verdict is None:
            return f"run by hand on commit {self.commit}"
        kind = "CI run" if self.ci else "sign-off run"
        return f"{kind} of commit {self.commit}, SIGNOFF {self.verdict}"

    def line(self, code="``"):
        """The visible sentence above a table; code is the markup's literal quote."""
        if self.verdict is None:
            return f"Figures of a run by hand on commit {self.commit}."
        kind = "the CI run" if self.ci else "the sign-off run"
        return (f"Figures of {code}{self.command()}{code} in {kind} of commit {self.commit}, "
                f"which ended SIGNOFF {self.verdict}.")


# the run's figures

def read_values(path):
    """{(row, corner): value} from a run's values.csv."""
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for record in reader:
            values[(record["row"], record["where"])] = float(record["value"])
    return values


def parse_log(text):
    """Figures printed as `name = number` in a bench's command.log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise TableError(f"garbled figure line: {line.strip()}") from None
        if name in figures and figures[name] != number:
            raise TableError(f"{name} printed twice with different values")
        figures[name] = number
    return figures


def read_logs(folder):
    """{(bench, corner): (figures, log text)} of every bench folder spec/BENCH/CORNER."""
    logs = {}
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise TableError(f"{folder}: no spec folder of a sign-off run")
    for log in sorted(spec.glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        if corner in CORNERS:
            text = log.read_text(errors="replace")
            logs[(bench, corner)] = (parse_log(text), text)
    return logs


def check_values(all_rows, values, logs):
    """Each judged value must be the figure that its bench printed in the same folder."""
    by_name = {row["name"]: row["figure"] for row in all_rows}
    for (name, corner), value in values.items():
        if name not in by_name or corner not in CORNERS:
            continue
        bench, figure = by_name[name].split(".", 1)
        printed = logs.get((bench, corner), ({}, ""))[0].get(figure)
        if printed is None or not math.isclose(printed, value, rel_tol=1e-5, abs_tol=1e-9):
            raise TableError(f"values.csv gives {name} at {corner} as {value:g}, "
                             f"the log of {bench} gives {printed}")


def figure_cells(spec, logs):
    """(label, tt, slow, fast) for each (label, bench, template[, corners]) of spec."""
    lines = []
    for label, bench, template, *where in spec:
        corners = where[0] if where else CORNERS
        cells = []
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            if (bench, corner) not in logs:
                raise TableError(f"bench {bench} has no log at {corner}")
            try:
                cells.append(template.format(**logs[(bench, corner)][0]))
            except KeyError as missing:
                raise TableError(f"bench {bench} printed no {missing.args[0]} at {corner}") from None
        lines.append((label, *cells))
    return lines


def flow_cells(logs):
    """(label, slow, fast) of the routed logic's slacks, from the flow bench's log."""
    found = [text for (bench, _), (_, text) in logs.items() if bench == "flow"]
    if len(found) != 1:
        raise TableError(f"{len(found)} logs of the flow bench, not one")
    lines = FLOW_SLACK.findall(found[0])
    slacks = {corner: (float(setup), float(hold)) for corner, setup, hold in lines}
    if set(slacks) != {"slow", "fast"} or len(lines) != 2:
        raise TableError(f"the flow bench's log gives slacks at {sorted(slacks)}, not slow and fast")
    index = {"setup": 0, "hold": 1}
    return [(label, *(f"{slacks[corner][index[kind]]:+.3f}" for corner in ("slow", "fast")))
            for label, kind in FLOW_TABLE]


# the results table

def rows(limits_path, config_path):
    """Spec rows of the locked file, then the project's own, as dicts with 'own' set."""
    locked = tomllib.loads(Path(limits_path).read_text())["spec"]
    own = tomllib.loads(Path(config_path).read_text()).get("spec", [])
    return ([dict(row, own=False) for row in locked]
            + [dict(row, own=True) for row in own])


def read_pending(path):
    """Names of the spec rows that signoff/pending lists."""
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split("#")[0].split()
        if key and key[0].count(":") == 2 and key[0].split(":")[1] == "spec":
            names.add(key[0].split(":")[2])
    return names


def number(value, unit):
    if unit in DIGITS:
        return f"{value:.{DIGITS[unit]}f}"
    if value == int(value):
        return f"{int(value):,}"
    return f"{value:g}"


def limit_text(row, unit=None):
    unit = row.get("unit", "") if unit is None else unit
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:,g} {unit}"
    else:
        text = f"at most {row['max']:,g} {unit}"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def met(row, value):
    return (row.get("min", value) <= value <= row.get("max", value))


def cells(row, values, pending):
    """Text of the tt, slow and fast cells of one row."""
    corners = row.get("corners", CORNERS)
    unit = row.get("unit", "")
    out = []
    for corner in CORNERS:
        if corner not in corners:
            out.append("")
        elif (row["name"], corner) not in values:
            out.append("open" if row["name"] in pending else "not run")
        else:
            value = values[(row["name"], corner)]
            text = number(value, unit)
            if not met(row, value):
                text += " (missed)"
            out.append(text)
    return out


def table(all_rows, values, pending):
    """(name, what, limit, tt, slow, fast, source) for every row."""
    lines = []
    for row in all_rows:
        source, _, what = row.get("about", "").partition(": ")
        lines.append((row["name"], what, limit_text(row), *cells(row, values, pending), source))
    return lines


# text

def rst(lines, run, header, widths=None):
    out = [f".. Generated by {GENERATOR} from the sign-off run of commit {run.commit}.", "",
           run.line(), "", ".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {widths}")
    out.append("")
    for record in (header, *lines):
        out.append(f"   * - {record[0]}")
        out.extend(f"     - {field}" if field else "     -" for field in record[1:])
    return "\n".join(out) + "\n"


def markdown(lines, run, header, start, end):
    out = [start, run.line("`"), "",
           "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out.extend("| " + " | ".join(record) + " |" for record in lines)
    out.append(end)
    return "\n".join(out)


def replace_block(text, block, start=README_START, end=README_END):
    first, last = text.find(start), text.find(end)
    if first < 0 or last < first or text.count(start) != 1:
        raise ValueError(f"README has no single pair of markers {start} ... {end}")
    return text[:first] + block + text[last + len(end):]


def write_all(folder, root=ROOT):
    """Every table of the run in folder into doc/ and README.md; returns the paths written."""
    run = Run(folder)
    if run.verdict is None:
        raise TableError(f"{folder}: no report.json of a sign-off run")
    # rows and pending as the run's checkout had them
    all_rows = rows(run.top / "signoff" / "rx.limits.toml", run.top / "signoff" / "rx.toml")
    values = read_values(run.folder / "spec" / "values.csv")
    logs = read_logs(run.folder)
    check_values(all_rows, values, logs)
    pending = read_pending(run.top / "signoff" / "pending")

    results = table(all_rows, values, pending)
    corners = ("Figure", *CORNERS)
    files = {
        "results_table.rst": rst(results, run, ("Row", "What", "Limit", *CORNERS, "Source"),
                                 "14 34 12 8 8 8 16"),
        "model_table.rst": rst(figure_cells(MODEL_TABLE, logs), run, corners),
        "lane_table.rst": rst(figure_cells(LANE_TABLE, logs), run, corners),
        "sampler_table.rst": rst(figure_cells(SAMPLER_TABLE, logs), run, corners),
        "sigdet_table.rst": rst(figure_cells(SIGDET_TABLE, logs), run, corners),
        "vwin_table.rst": rst(figure_cells(VWIN_TABLE, logs), run, corners),
        "vco_table.rst": rst(figure_cells(VCO_TABLE, logs), run, corners),
        "noise_table.rst": rst(figure_cells(NOISE_TABLE, logs), run, corners),
        "jitter_table.rst": rst(figure_cells(JITTER_TABLE, logs), run, corners),
        "routed_table.rst": rst(flow_cells(logs), run, ("Figure", "Slow", "Fast")),
    }
    readme_path = root / "README.md"
    readme = readme_path.read_text()
    readme = replace_block(readme, markdown(results, run, ("row", "what", "limit", *CORNERS, "source"),
                                            README_START, README_END))
    readme = replace_block(readme, markdown(figure_cells(OTHER_TABLE, logs), run, ("figure", *CORNERS),
                                            OTHER_START, OTHER_END), OTHER_START, OTHER_END)

    written = []
    for name, text in files.items():
        (root / "doc" / name).write_text(text)
        written.append(root / "doc" / name)
    readme_path.write_text(readme)
    return written + [readme_path], run


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "--commit":
            print(Run(argv[1]).commit)
            return 0
        if len(argv) != 1 or argv[0].startswith("-"):
            print(__doc__, file=sys.stderr)
            return 2
        written, run = write_all(Path(argv[0]))
    except (TableError, OSError, ValueError) as problem:
        print(f"results_table: failed: {problem}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    print(f"from the {run.name()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
