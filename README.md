# grebe-retime

A 16 Gb/s NRZ receiver with clock and data recovery for the ports of a network-switch retimer, on
the ASAP7 predictive FinFET PDK at 0.7 V. It takes a differential signal from the pad and delivers
a 32-bit word at 500 MHz. This is a pre-layout design: the analog blocks are hand-written SPICE
subcircuits simulated in ngspice with the PDK's BSIM-CMG models, the logic is SystemVerilog and the
behavioural model is Python. The logic trains the lane from reset: it searches the VCO band, lets
the PFD lock, trims the data samplers and hands the pump over to the bang-bang detector.

The receiver samples at quarter rate. A four-stage differential ring VCO gives eight phases at
4.0 GHz, four data and four edge StrongARM samplers follow a two-stage CTLE, and one charge pump
serves both loops: the PFD locks the VCO to the 125 MHz reference, then a window-gated Alexander
detector takes over the same pump at a lower current and tracks the data. The control voltage that
the frequency loop settled is where the CDR starts, with no phase interpolator and no second
oscillator.

```
 bench TX ─ pad ─ channel (14 dB @ 8 GHz) ─ pad ─┬─ term ── ctle ──┬── 4 × sampler D (trim) ── 4 × demux ── d0..d7 @ 2 GHz
                                                 │ 50 Ω/side        └── 4 × sampler E ──┐
                                                 vcm                                  bbpd ── bup/bdn ─┐
 ref 125 MHz ─ pfd ── up/dn ────────────────────────────────────────────────── cp (sel_bb) ── lf ── vctrl
        fb 125 MHz └──── div32 ◄── vco (16 bands) ── clkbuf ── ck0..ck7 @ 4 GHz ──► samplers, bbpd, demux
                         └── clk2g ──► logic: deserialiser, PRBS7 check, band search, trim, sequencer, registers
```

## Results

Every figure below comes from `signoff run signoff/rx.toml` in the CI run of commit 8a688c6 on a
clean clone (8 cores), at the locked corners. "Schematic" means the transistor netlists in ngspice
(no layout exists yet), "model" the Python model with block parameters measured at the same
corner, and "RTL" the SystemVerilog logic in Icarus.

The model bench measures the blocks (`model/blocks.py`), builds the pulse response of transmitter,
channel, pads, term and CTLE with the CTLE's measured limiting, and runs the real RTL on the loop
model (cocotb on Icarus) from reset to lock at +300 and -300 ppm, then tracks 100,000 bits. The
lane bench repeats that and starts the whole transistor lane from the band, control voltage and
sampling phase that the model found, with the trim codes that the logic found on the sampler's
measured transfer. The lane carries 168 PRBS7 bits (seed 0x5B) and counts the last 128, so its
error count proves no low error rate, and ngspice's devices add no noise in transient. The model's
error counts are estimates that assume 1 mV rms of noise at the sampler, 0.5 ps rms of random
jitter and a 10 mV residual offset.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| prbs_errors, prbs_errors_tt | 0 bits | 0 | 0 | 0 | schematic, lane |
| prbs_bits | at least 127 | 128 | 128 | 128 | schematic, lane |
| eye_height at the sampler input | at least 40 mV (slow) | 345 mV | 375 mV | 315 mV | schematic, lane |
| eye_width at 0 V | at least 0.35 UI (slow) | 0.81 UI | 0.83 UI | 0.80 UI | schematic, lane |
| model_eye (model against lane) | at most 20 % | 1.5 % | 4.0 % | 0.7 % | model and schematic |
| energy | at most 1.5 pJ/bit (tt) | 0.189 | 0.166 | 0.233 | schematic, lane |
| energy_stretch | at most 0.9 pJ/bit (tt) | 0.189 | | | schematic, lane |
| ctle_boost | at least 11 dB (slow) | | 12.03 dB | | schematic, `ctle` |
| vco_band, picked band's position | 20 to 80 % | 49.5 % | 48.9 % | 45.7 % | schematic, `vco` |
| lock_time, reset to lock at +-300 ppm | at most 100 us | 32.05 | 32.05 | 32.05 | model and RTL |
| track_errors | 0 bits | 0 | 0 | 0 | model and RTL |
| track_bits | at least 100,000 | 100,322 | 100,322 | 100,322 | model and RTL |
| voltage_margin (stretch) | at least 0 mV | 278 | 303 | 260 | model |
| timing_margin (stretch) | at least 0 UI | 0.55 | 0.51 | 0.58 | model |
| logic_failures | 0 of 19 cases | 0 | | | RTL on the model, `logic` |
| reset_unknowns | 0 outputs | 0 | | | RTL, `reset` |
| cp_mismatch, sampler_offset | 5 %, 10 mV | not met yet | | | `signoff/pending` |
| route_violations, setup_slack, hold_slack | | not built yet | | | `signoff/pending` |

Other figures that the same runs printed:

| figure | tt | slow | fast |
|---|---|---|---|
| band picked by the logic, vctrl after tracking | 6, 0.348 V | 15, 0.347 V | 0, 0.337 V |
| trim codes found by the logic (clean netlist) | -0 on all four | -0 on all four | -0 on all four |
| peak-distortion eye height and width (model) | 318 mV, 0.83 UI | 343 mV, 0.80 UI | 300 mV, 0.85 UI |
| model's pattern eye against the lane's eye | 340 / 345 mV | 390 / 375 mV | 313 / 315 mV |
| bang-bang dither, peak to peak (model) | 4.5 ps | 4.9 ps | 4.1 ps |
| lane's start frequency against the far end | -282 ppm | +917 ppm | +696 ppm |
| ck0 during the counted bits (lane) | 4.0021 GHz | 4.0029 GHz | 4.0023 GHz |
| lane's first 12 ck0 edges against the model's | 1.1 ps | 1.3 ps | 1.1 ps |
| CPU seconds of the block runs (model) | 289 | 316 | 267 |
| CPU seconds a bit of the lane transient | 3.3 | 3.2 | 3.5 |

The lane's start frequency is read over ck0's cycles 4 to 12, while the ring is still settling
from its start-up kick, and the bang-bang loop's proportional path pulls the clock in within the
warm-up bits. The lane transient holds about 2,000 BSIM-CMG devices and costs 3.2 to 3.5 CPU
seconds a bit in that run (4.0 to 4.3 in a second one), against an aim of 1.5.

What is not met or not built yet is listed in `signoff/pending`, which `make test` prints.

## Getting started

The project needs the machine's ngspice (45, with OSDI), the ASAP7 PDK under `$PDK_ROOT`, Icarus
Verilog 13, Yosys with read_slang, Python 3.11 with the packages of `requirements.txt` (cocotb 2.1
among them) and the sign-off command `signoff`. On a fresh machine:

```
make lane      # model and transistor lane at tt: block runs, RTL on the model, then PRBS7
make test      # pytest, then `signoff run signoff/rx.toml`, then prints signoff/pending
```

`make model`, `make logic`, `make reset` and `make lint` run the other benches by hand, and
`CORNER=slow` picks another corner. `make blocks` rewrites the block parameters that the logic
bench reads (`tests/cases/blocks_<corner>.json`), and `make channel` the channel netlist and its
plot.

## Sign-off

`signoff` is the project's sign-off tool, installed on the machine and not part of this
repository. `signoff run signoff/rx.toml` runs every bench of `signoff/rx.toml` at the locked
corners and holds each figure to the locked table in `signoff/rx.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`. The last clean-clone run (commit 8a688c6) ended SIGNOFF OPEN, with
the rows and parts of `signoff/pending` open: the pump's and the sampler's mismatch rows, the
logic's flow and its layout fault, the transistor sigdet and vwin, the VCO's drift and the
doubled wire-load study.

CI (`.ci/run`) installs the Python packages of `requirements.txt` and runs `make test`. In the CI
run of commit 8a688c6 on 8 cores, `make test` took 1513 s of wall time: pytest 18 s, the benches in parallel in
896 s (the three lane benches set the pace), then the four planted faults in 597 s. A second
clean-clone run, on commit 90a96e1, gave the same figures in 1655 s (benches 1063 s, faults 569 s),
with the lane transient at 4.0 to 4.3 CPU seconds a bit, since CPU time grows with the machine's
load. A third, on commit d8b2aac, gave the same figures in 1786 s (benches 1146 s, faults 618 s),
at the edge of the 30 minutes that CI aims at. The block runs (267 to 316 CPU s a corner, run
twice a corner by the model and lane benches) are the first place to cut.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `rx_lane.sp` is the top and includes no leaf |
| benches/ | ngspice decks and bench scripts; `rx.py` is the model and lane bench, `ctle.py`, `vco.py`, `logic.py` and `reset.py` the other sign-off benches |
| model/ | Python model: `spice.py` runs ngspice, `blocks.py` the block runs, `frontend.py`, `pda.py` and `pattern.py` the eye, `loop.py` and `train.py` the loop with the RTL on it; `channel.py` writes `benches/channel.sp` |
| logic/ | SystemVerilog logic, one module a file; `bench/` holds the cocotb closed-loop bench and the reset test |
| signoff/ | `rx.toml`, the locked `rx.limits.toml` and `pending` |
| tests/ | pytest; `cases/` written here (the block parameters among them) and `faults/` the planted patches; nothing is taken from elsewhere yet |
| doc/ | `datasheet.rst`, `design_review.rst`, `notes.rst` and plots |
