#!/usr/bin/env python3
"""Margins at the normal and the doubled wire load, side by side, into doc/wires_table.rst.

usage: wires_table.py --base FOLDER COMMIT --wide COMMIT FOLDER [FOLDER ...] [--out FILE]

--base is the folder of a whole sign-off run (it holds spec/<bench>/<corner>/command.log), and
--wide the folders of `signoff sim ... --at cwire=...` runs, one or more corners each.
"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.results_table import TableError, limit_text  # noqa: E402
from benches.results_table import parse_log as parse_figures  # noqa: E402

CORNERS = ("tt", "slow", "fast")
BENCHES = ("lane", "ctle", "vco", "sampler", "cp", "sigdet", "vwin", "bias_start", "divider")
# the lane bench runs the model first and prints its figures too
SOURCE = {"model": "lane"}
# figures with no row of their own
EXTRA = (("sigdet.threshold_mv", "mV"), ("sigdet.threshold_min_mv", "mV"),
         ("sigdet.threshold_max_mv", "mV"))
FAILED = re.compile(r"^\w+: failed: (.*)$|^(Error|ERROR|Fatal|Traceback)")


# rows

def spec_rows(limits=ROOT / "signoff" / "rx.limits.toml", config=ROOT / "signoff" / "rx.toml"):
    rows = []
    for path in (limits, config):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def figures_to_show(rows):
    """[(figure, unit, [rows])] in the order of the rows, for the benches that were run."""
    shown = {}
    for row in rows:
        bench = row["figure"].split(".")[0]
        if SOURCE.get(bench, bench) in BENCHES:
            shown.setdefault(row["figure"], (row.get("unit", ""), []))[1].append(row)
    for figure, unit in EXTRA:
        shown.setdefault(figure, (unit, []))
    return [(figure, unit, applying) for figure, (unit, applying) in shown.items()]


def applies(row, corner):
    return corner in row.get("corners", CORNERS)


def expected_benches(rows):
    """(bench, corner) pairs that a whole sign-off run holds: a bench runs where its rows sit."""
    pairs = set()
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in BENCHES:
            pairs.update((bench, corner) for corner in CORNERS if applies(row, corner))
    return pairs


# logs

def parse_log(text):
    """Figures of a bench's command.log and the reason it failed (None if it did not)."""
    figures = parse_figures(text)
    for name, number in figures.items():
        if not math.isfinite(number):
            raise TableError(f"figure that is not a number: {name} = {number}")
    reason = None
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed:
            reason = (failed.group(1) or line).strip()
            break
    if reason is None and not figures:
        reason = "no figures in the log"
    return figures, reason


def header_cwire(path):
    match = re.search(r"^\.param\s+cwire\s*=\s*(\S+)", path.read_text(), flags=re.M | re.I)
    if not match:
        raise TableError(f"{path}: no cwire parameter")
    return float(match.group(1))


def bench_folder(folders, bench, corner):
    """The one folder of spec/<bench>/ that ran at corner, named <corner> or <corner>_<sweep>."""
    found = [path for folder in folders for path in sorted((folder / "spec" / bench).glob(f"{corner}*"))
             if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_"))]
    if len(found) > 1:
        raise TableError(f"{bench} ran at {corner} in more than one folder: {found}")
    return found[0] if found else None


class Run:
    """One column: every bench's figures at every corner, from one or more run folders."""

    def __init__(self, folders, commit, needed):
        if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", commit):
            raise TableError(f"not a commit: {commit}")
        self.folders = [Path(folder) for folder in folders]
        self.commit = commit
        for folder in self.folders:
            if not (folder / "spec").is_dir():
                raise TableError(f"{folder}: no spec folder of a sign-off run")
        self.results = {}
        cwires = set()
        for bench in BENCHES:
            for corner in CORNERS:
                place = bench_folder(self.folders, bench, corner)
                if place is None:
                    if (bench, corner) in needed:
                        raise TableError(f"{bench} has no log at {corner} in {folders}")
                    continue
                log = place / "command.log"
                if not log.is_file():
                    raise TableError(f"missing {log}")
                self.results[(bench, corner)] = parse_log(log.read_text(errors="replace"))
                cwires.add(header_cwire(place / "header.spice"))
        if len(cwires) != 1:
            raise TableError(f"{folders}: benches ran at wire loads {sorted(cwires)}")
        self.cwire = cwires.pop()

    def value(self, figure, corner, required=True):
        """(value, None), or (None, why there is none). A bench that ran prints a required figure."""
        bench, name = figure.split(".", 1)
        bench = SOURCE.get(bench, bench)
        if (bench, corner) not in self.results:
            return None, "not run"
        figures, reason = self.results[(bench, corner)]
        if reason is not None:
            return None, f"{bench} failed: {reason}"
        if name not in figures:
            if required:
                raise TableError(f"{bench} at {corner} printed no {name}")
            return None, "not printed here"
        return figures[name], None

    def check_values(self, rows):
        """Every judged value of the run's values.csv must be the figure read from its log."""
        by_name = {row["name"]: row["figure"] for row in rows}
        for folder in self.folders:
            path = folder / "spec" / "values.csv"
            if not path.is_file():
                continue
            with open(path, newline="") as handle:
                for record in csv.DictReader(handle):
                    figure = by_name.get(record["row"])
                    corner = record["where"].split("_")[0].split()[0]
                    if figure is None or figure.split(".")[0] not in BENCHES + tuple(SOURCE):
                        continue
                    value, _ = self.value(figure, corner)
                    if value is None or not math.isclose(value, float(record["value"]),
                                                         rel_tol=1e-5, abs_tol=1e-9):
                        raise TableError(f"{path}: {record['row']} at {record['where']} is "
                                         f"{record['value']}, its log gives {value}")


# text

def number(value):
    if value is None:
        return ""
    if abs(value) >= 1000 or value == int(value):
        return f"{value:.0f}"
    return f"{value:.4g}"


def change(base, wide):
    if base is None or wide is None:
        return ""
    step = wide - base
    if step == 0:
        return "0"
    return f"{step:+.0f}" if abs(step) >= 1000 else f"{step:+.3g}"


def miss(row, value):
    """How far value lies outside the row's limit, 0 when it holds."""
    return max(row.get("min", value) - value, value - row.get("max", value), 0.0)


def verdict(rows, unit, base, wide, why):
    if why is not None:
        return why
    if not rows:
        return ""
    words = []
    for row in rows:
        kind = "stretch " if row.get("stretch") else ""
        over = miss(row, wide)
        if over == 0:
            words.append(f"{kind}holds")
        else:
            text = f"{kind}misses by {number(over)} {unit}"
            if base is not None and miss(row, base) > 0:
                text += " (missed at 0.15 fF too)"
            words.append(text)
    return ", ".join(dict.fromkeys(words))


def table(rows, base, wide):
    lines = []
    for figure, unit, applying in figures_to_show(rows):
        names = ", ".join(row["name"] for row in applying) or "none"
        for corner in CORNERS:
            here = [row for row in applying if applies(row, corner)]
            low, low_why = base.value(figure, corner, bool(here))
            high, high_why = wide.value(figure, corner, bool(here))
            if low is None and high is None and not here:
                continue
            lines.append([names, f"``{figure}`` ({unit})", corner,
                          number(low) if low_why is None else low_why,
                          number(high) if high_why is None else high_why,
                          change(low, high),
                          "; ".join(dict.fromkeys(limit_text(row, unit) for row in here)),
                          verdict(here, unit, low, high, high_why)])
    return lines


def write(path, command, lines, base, wide):
    heads = ["Row", "Figure", "Corner", f"{base.cwire * 1e15:g} fF", f"{wide.cwire * 1e15:g} fF",
             "Change", "Limit here", f"At {wide.cwire * 1e15:g} fF"]
    out = [f".. Generated by benches/wires_table.py ({command}).", "",
           f"The {base.cwire * 1e15:g} fF column is read from the sign-off run of commit "
           f"{base.commit}, the {wide.cwire * 1e15:g} fF column from ``make wires`` on commit "
           f"{wide.commit}. Model figures come from the lane bench, which runs the model first.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 14 22 6 10 10 8 16 14", ""]
    for cells in [heads] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    Path(path).write_text("\n".join(out) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--base", nargs=2, metavar=("FOLDER", "COMMIT"), required=True)
    parser.add_argument("--wide", nargs="+", metavar="COMMIT FOLDER", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc" / "wires_table.rst"))
    args = parser.parse_args(argv)
    if len(args.wide) < 2:
        parser.error("--wide takes a commit and one or more folders")
    try:
        rows = spec_rows()
        base = Run([args.base[0]], args.base[1], expected_benches(rows))
        wide = Run(args.wide[1:], args.wide[0], {(b, c) for b in BENCHES for c in CORNERS})
        base.check_values(rows)
        wide.check_values(rows)
        command = "make wires"
        lines = table(rows, base, wide)
        write(args.out, command, lines, base, wide)
    except (TableError, OSError, KeyError, ValueError) as problem:
        print(f"wires_table: failed: {problem}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    for cells in lines:
        if "misses" in cells[7] or "failed" in cells[7]:
            print(f"{cells[1].replace('``', '')} at {cells[2]}: {cells[7]}")

    # a bench that could not run voids its column, a missed limit is a result
    failed = sorted({(bench, corner) for (bench, corner), (_, reason) in wide.results.items()
                     if reason is not None})
    if failed:
        print("wires_table: benches failed: " + ", ".join(f"{b} at {c}" for b, c in failed),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
