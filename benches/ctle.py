#!/usr/bin/env python3
"""CTLE boost, DC gain, output common mode and the input's return loss at one corner, loaded by
the eight samplers and the signal detect; at slow and fast also the boost at the crossed corners
built from them.

usage: ctle.py [--corner NAME]    (by hand at NAME, else under signoff from $SIGNOFF_*)
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import frontend  # noqa: E402
from model.spice import CROSSED, Corner, Runner, SpiceError, report  # noqa: E402

# The passives against the transistors, and the fast process hot at the low supply, took the boost
# below 11 dB before the stage-2 pair was widened; both stay measured at their locked neighbour.
CROSSINGS = {"slow": {"low_rc": "slow_low_rc"}, "fast": {"fast_hot": "fast_hot"}}
REFERENCE_OHM = 100.0
RETURN_LOSS_BAND = 4e9
RETURN_LOSS_PRINTED = 8e9


def input_reflection(frequency, load, pad=frontend.PAD, reference=REFERENCE_OHM):
    """Differential S11 of pads, term and CTLE against the reference.

    load is the admittance of one side's term and CTLE input with the far end driving
    differentially, as small_signal gives it, so the differential impedance is twice the side's."""
    side = np.asarray(load) + 2j * np.pi * np.asarray(frequency) * pad
    differential = 2 / side
    return (differential - reference) / (differential + reference)


def return_loss(frequency, reflection, band=RETURN_LOSS_BAND, printed=RETURN_LOSS_PRINTED):
    """Worst S11 (dB) up to band, and S11 (dB) at the printed frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = 20 * np.log10(np.abs(reflection))
    if len(frequency) < 2 or frequency[-1] < printed or not np.all(np.isfinite(magnitude_db)):
        raise ValueError(f"the input's .ac does not reach {printed / 1e9:g} GHz or is garbled")
    inside = frequency <= band
    if inside.sum() < 2 or frequency[inside][-1] < 0.9 * band:
        raise ValueError(f"the input's .ac has too few points up to {band / 1e9:g} GHz")
    at_band = np.interp(np.log(band), np.log(frequency), magnitude_db)
    at_printed = float(np.interp(np.log(printed), np.log(frequency), magnitude_db))
    return float(max(np.max(magnitude_db[inside]), at_band)), at_printed


def crossed_boosts(corner, runner):
    figures = {}
    for label, name in CROSSINGS.get(corner.name, {}).items():
        cross = CROSSED[name]
        varied = corner.varied(label, temp=cross.get("temp"), vdd=cross.get("vdd"),
                               params=cross.get("params"))
        side = Runner(varied)
        figures[f"boost_{label}_db"] = frontend.small_signal(side)["boost_db"]
        runner.cpu += side.cpu
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="run by hand at this corner (signoff sets it otherwise)")
    args = parser.parse_args()

    def work():
        corner = Corner.for_bench("ctle", args.corner)
        runner = Runner(corner)
        ctle = frontend.small_signal(runner)
        figures = {key: ctle[key] for key in ("boost_db", "dc_gain_db", "output_cm_v")}

        # return loss from the same .ac
        load = np.asarray(ctle["load_re"]) + 1j * np.asarray(ctle["load_im"])
        reflection = input_reflection(ctle["freq_hz"], load)
        worst, at_printed = return_loss(ctle["freq_hz"], reflection)
        figures.update({"return_loss_db": worst, "s11_8ghz_db": at_printed})

        figures.update(crossed_boosts(corner, runner))
        figures["cpu_s"] = runner.cpu
        return figures

    return report("ctle", work, (SpiceError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
