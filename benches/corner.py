#!/usr/bin/env python3
"""Write header.spice and .spiceinit for one corner of the locked table, for runs by hand."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rx.limits.toml"
MODELS = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("corner.py: PDK_ROOT is not set")
    return Path(root)


def header_text(name):
    corner = corners()[name]
    lines = [f"* {name}",
             f".include {pdk_root() / 'asap7/models/ngspice' / MODELS[corner['process']]}",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue",
                      f"osdi {pdk_root() / 'asap7/models/osdi/bsimcmg.osdi'}"]) + "\n"


def environment(name):
    """SIGNOFF_* variables as signoff sets them, for a command bench run by hand."""
    corner = corners()[name]
    env = {"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": corner["process"],
           "SIGNOFF_VDD": str(corner["vdd"]), "SIGNOFF_TEMP": str(corner["temp"])}
    env.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in corner["params"].items()})
    return env


def write(name, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(name))
    (folder / ".spiceinit").write_text(spiceinit_text())
    return folder / "header.spice"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: corner.py CORNER FOLDER")
    print(write(sys.argv[1], sys.argv[2]))
