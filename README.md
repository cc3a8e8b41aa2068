# grebe-retime

A 16 Gb/s NRZ receiver with clock and data recovery for the ports of a network-switch retimer, on
the ASAP7 predictive FinFET PDK at 0.7 V. It takes a differential signal from the pad and delivers
a 32-bit word at 500 MHz. This is a pre-layout design: the analog blocks are hand-written SPICE
subcircuits simulated in ngspice with the PDK's BSIM-CMG models, the logic is SystemVerilog and the
behavioural model is Python.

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
```

## Results

Figures from the transistor lane come from the schematic (no layout exists yet). Each names the
run that made it.

The lane rows come from `signoff run signoff/rx.toml` (bench `lane`, `benches/lane.py`) on the
schematic, at each locked corner, with the codes that the bench found there, in the CI run of
commit 8a38c36 on a clean clone. The lane carries 168 PRBS7 bits (seed 0x5B) through the
transmitter, pads and channel and counts the last 128 of them, so the error count proves no low
error rate, and ngspice's devices add no noise in transient. The frequency loop and the hand-over
are not simulated yet: the bench picks the band and vctrl from its own band table and the idle
lane, places the data by the pulse response, and runs the lane in bang-bang mode from there.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| prbs_errors, prbs_errors_tt | 0 bits | 0 | 0 | 0 | transistor lane, schematic |
| prbs_bits | at least 127 | 128 | 128 | 128 | transistor lane, schematic |
| eye_height at the sampler input | at least 40 mV (slow) | 345 mV | 376 mV | 316 mV | transistor lane, schematic |
| eye_width at 0 V | at least 0.35 UI (slow) | 0.81 UI | 0.83 UI | 0.80 UI | transistor lane, schematic |
| energy | at most 1.5 pJ/bit (tt) | 0.189 | 0.166 | 0.233 | transistor lane, schematic |
| energy_stretch | at most 0.9 pJ/bit (tt) | 0.189 | | | transistor lane, schematic |
| model_eye, ctle_boost, vco_band, cp_mismatch, sampler_offset, lock_time, track_errors, track_bits, logic and flow rows | | not met yet | | | `signoff/pending` |

Other figures that the same runs printed:

| figure | tt | slow | fast |
|---|---|---|---|
| band, and where vctrl sits in 0.20 to 0.50 V | 6, 48 % | 15, 47 % | 0, 45 % |
| ck0 during the counted bits | 4.0054 GHz | 4.0019 GHz | 4.0034 GHz |
| clock movement against the placed edges (bang-bang loop) | 9.9 ps | 2.8 ps | 6.0 ps |
| sampler aperture after the clock's mid-supply crossing | 9.0 ps | 13.4 ps | 5.8 ps |
| CPU time of the lane bench | 907 s | 880 s | 949 s |
| CPU seconds per simulated bit | 5.4 | 5.2 | 5.6 |

At tt a run by hand (`make lane`) gave the same lane figures. The aim of 1.5 CPU seconds a bit is
missed by three and a half times: the lane holds about 2,000 BSIM-CMG devices, and the
demultiplexers' static flip-flops are a third of them.

What is not met or not built yet is listed in `signoff/pending`, which `make test` prints.

## Getting started

The project needs the machine's ngspice (45, with OSDI), the ASAP7 PDK under `$PDK_ROOT`, Python
3.11 and the sign-off command `signoff`. On a fresh machine:

```
make lane      # the transistor lane at tt: band, control voltage, phase, then PRBS7; prints its figures
make test      # pytest, then `signoff run signoff/rx.toml`, then prints signoff/pending
```

`make lane CORNER=slow` runs another corner, and `make channel` regenerates the channel netlist
and its plot from `model/channel.py`.

## Sign-off

`signoff` is the project's sign-off tool, installed on the machine and not part of this
repository. `signoff run signoff/rx.toml` runs every bench of `signoff/rx.toml` at the locked
corners and holds each figure to the locked table in `signoff/rx.limits.toml`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`.

CI (`.ci/run`) installs the Python packages of `requirements.txt` and runs `make test`.
In the CI run of commit 8a38c36 on 8 cores, `make test` took 954 s of wall time: pytest 3 s, the three corners of
the lane in parallel, each about 15 minutes. The lane is sized as the channel delay, 16 UI of
warm-up, 128 counted bits and 24 bits of demultiplexer and capture latency (168 bits, about
12.6 ns of simulated time), plus two 3 ns runs of the idle lane that close the frequency.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `rx_lane.sp` is the top and includes no leaf |
| benches/ | ngspice decks and bench scripts; `lane.py` is the sign-off lane bench, `scaffold/` the behavioural blocks the lane was first closed on |
| model/ | Python model; `channel.py` writes `benches/channel.sp` |
| logic/ | SystemVerilog logic (not written yet) |
| signoff/ | `rx.toml`, the locked `rx.limits.toml` and `pending` |
| tests/ | pytest; `cases/` written here, `fixtures/` taken from elsewhere, `faults/` planted patches |
| doc/ | `datasheet.rst`, `design_review.rst`, `notes.rst` and plots |
