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
 sigdet (ctle out → sig) and vwin (vctrl → vlow, vhigh) ──► logic's lock and loss-of-lock decisions
```

## Results

Every figure below comes from `signoff run signoff/rx.toml` in the CI run of commit 21303f3 on
a clean clone (8 cores), at the locked corners. "Schematic" means the transistor netlists in
ngspice (no layout exists yet), "model" the Python model with block parameters measured at the
same corner, and "RTL" the SystemVerilog logic in Icarus.

The model bench measures the blocks (`model/blocks.py`), builds the pulse response of transmitter,
channel, pads, term and CTLE with the CTLE's measured limiting, and runs the real RTL on the loop
model (cocotb on Icarus) from reset to lock at +300 and -300 ppm, then tracks 100,000 bits. The
lane bench repeats that and starts the whole transistor lane from the band, control voltage and
sampling phase that the model found, with the trim codes that the logic found on the sampler's
measured transfer. The lane carries 168 PRBS7 bits (seed 0x5B) and counts the last 128, so its
error count proves no low error rate, and ngspice's devices add no noise in transient. The model's
error counts are estimates that assume 1 mV rms of noise at the sampler, 0.5 ps rms of random
jitter and a 10 mV residual offset. The mismatch benches draw a threshold offset on every device of
their copy of the netlist from a fixed list of 30 seeds and take the worst seed.

<!-- results table: written by benches/results_table.py -->
Figures of `signoff run signoff/rx.toml` in the CI run of commit b663323.

| row | what | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| prbs_errors | PRBS7 errors at 16 Gb/s through pads and channel, bits compared with those sent | at most 0 bits | 0 | 0 | 0 | transistors (schematic) |
| prbs_errors_tt | PRBS7 errors at the typical corner alone | at most 0 bits | 0 |  |  | transistors (schematic) |
| prbs_bits | bits counted, at least one full PRBS7 period | at least 127 bits | 128 | 128 | 128 | transistors (schematic) |
| eye_height | differential eye height at the sampler input | at least 40 mV |  | 374.7 |  | transistors (schematic) |
| eye_width | eye width at 0 V at the sampler input | at least 0.35 UI |  | 0.67 |  | transistors (schematic) |
| model_eye | eye height difference | at most 20 % | 5.6 | 3.3 | 4.0 | model against transistors (schematic) |
| energy | analog lane with VCO, divider, charge pump, clock buffers and bias | at most 1.5 pJ/bit | 0.225 |  |  | transistors (schematic) |
| energy_stretch | the stretch goal for the same energy | at most 0.9 pJ/bit (stretch) | 0.225 |  |  | transistors (schematic) |
| ctle_boost | CTLE gain at 8 GHz over its gain at DC, loaded by the samplers | at least 11 dB |  | 13.29 |  | transistors (schematic) |
| vco_band | where 4.0 GHz falls in the control range (0.20 to 0.50 V) on the best band | 20 to 80 % | 52.3 | 49.7 | 48.5 | transistors (schematic) |
| cp_mismatch | up/down current mismatch over the middle 60 % of the control range, worst seed | at most 5 % |  | 4.9 |  | transistors (schematic) |
| sampler_offset | data sampler input offset after trim, worst seed of the mismatch run | at most 10 mV | 4.8 | 5.1 | 5.0 | transistors (schematic) |
| lock_time | reset to lock (band search, frequency loop, hand-over, data lock) at each sign of tx_ppm | at most 100 us | 32.05 | 32.05 | 32.05 | model |
| track_errors | bit errors while tracking each sign of tx_ppm after lock | at most 0 bits | 0 | 0 | 0 | model |
| track_bits | bits tracked after lock at each sign of tx_ppm | at least 100,000 bits | 100,322 | 100,321 | 100,322 | model |
| voltage_margin | peak-distortion eye height less the voltage budget | at least 0 mV (stretch) | 288.6 | 320.1 | 281.7 | model |
| timing_margin | peak-distortion eye width less the timing budget | at least 0 UI (stretch) | 0.52 | 0.46 | 0.57 | model |
| logic_failures | self-checking cases that failed, a calibration that can't succeed among them | at most 0 cases | 0 |  |  | RTL |
| reset_unknowns | outputs unknown after reset, in Icarus | at most 0 outputs | 0 |  |  | RTL |
| route_violations | detailed-route violations of the stock flow | at most 0 markers | open |  |  | routed logic |
| setup_slack | worst setup slack at the slow and fast corners, 5 % derate | at least 0 ns | open |  |  | routed logic |
| hold_slack | worst hold slack at the slow and fast corners, 5 % derate | at least 0 ns | open |  |  | routed logic |
| vco_drift | the band picked at 0 C and 0.735 V, held at 100 C and 0.665 V and the other way round, reaches 4.0 GHz inside 0.20 to 0.50 V; the smaller distance to either end | at least 0 mV | 56.2 | 61.4 | 93.4 | transistors (schematic) |
| ctle_boost_low_rc | CTLE boost at 8 GHz with the slow process and R -15 %, C -10 % | at least 11 dB |  | 11.41 |  | transistors (schematic) |
| ctle_boost_fast_hot | CTLE boost at 8 GHz with the fast process at 100 C and 0.665 V | at least 11 dB |  |  | 13.45 | transistors (schematic) |
| sigdet_asserted | seeds of 30 whose signal detect holds high with the far end at 600 mVppd through the channel | at least 30 seeds | 30 | 30 | 30 | transistors (schematic) |
| sigdet_idle | seeds of 30 whose signal detect is high with the far end idle at VCM | at most 0 seeds | 0 | 0 | 0 | transistors (schematic) |
| vwin_low | vlow threshold less 0.23 V | -10 to 10 mV | -1.5 | 2.8 | 4.5 | transistors (schematic) |
| vwin_high | vhigh threshold less 0.47 V | -10 to 10 mV | -4.5 | 0.5 | 6.5 | transistors (schematic) |
<!-- end of results table -->

Other figures that the same runs printed:

| figure | tt | slow | fast |
|---|---|---|---|
| band picked by the logic, vctrl after tracking | 7, 0.344 V | 12, 0.349 V | 2, 0.358 V |
| trim codes found by the logic (clean netlist) | -0 on all four | -0 on all four | -0 on all four |
| peak-distortion eye height and width (model) | 329 mV, 0.80 UI | 360 mV, 0.72 UI | 322 mV, 0.84 UI |
| model's pattern eye against the lane's eye | 357 / 378 mV | 387 / 375 mV | 343 / 358 mV |
| bang-bang dither, peak to peak (model) | 4.5 ps | 3.3 ps | 3.5 ps |
| sampler raw offset, sampler and CTLE together (30 seeds) | 19.1 mV sigma | 19.0 mV sigma | 19.6 mV sigma |
| sigdet threshold (clean, and over 30 seeds) | 118 (64 to 160) mV | 148 (95 to 190) mV | 105 (50 to 147) mV |
| lane's start frequency against the far end | +357 ppm | +156 ppm | +846 ppm |
| CPU seconds of the block runs (model) | 148 | 144 | 124 |
| CPU seconds a bit of the lane transient | 2.4 | 2.2 | 2.5 |

The lane's start frequency is read over ck0's cycles 4 to 12. The lane bench starts the ring at
the vctrl whose start-up frequency meets the far end's rate (0.1 to 0.3 mV from the model's), since
the reworked ring starts up to 0.2 % faster than its settled curve. The logic bench's case
`band_end_low` fails and stays in as a listed miss (`logic/bench/misses.txt`): with the reworked
ring, vctrl cannot drift to the vctrl window's 0.23 V from a band picked near vmid.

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
`CORNER=slow` picks another corner. The bench scripts also take the crossed corners of `model/spice.py` by hand (`python3 benches/ctle.py --corner slow_low_rc`). `make blocks` rewrites the block parameters that the logic
bench reads (`tests/cases/blocks_<corner>.json`), and `make channel` the channel netlist and its
plot.

## Sign-off

`signoff` is the project's sign-off tool, installed on the machine and not part of this
repository. `signoff run signoff/rx.toml` runs every bench of `signoff/rx.toml` at the locked
corners and holds each figure to the locked table in `signoff/rx.limits.toml` and to the rows of
the project's own. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`. The last clean-clone run (commit
21303f3) ended SIGNOFF OPEN (exit 0), with 23 of 26 spec items passed, the 3 flow rows pending, and the 4 planted faults caught. Open, each with its reason in `signoff/pending`: the logic's flow
(route and slack rows) and its layout fault, which are not built yet; the doubled wire-load study,
not run yet; and, against the plan's budgets rather than the specification's rows, the sampler's
trim step on some seeds, the CTLE's stage-1 offset, vmid and the vctrl window at the slow process
cold, the window's spread under mismatch, the pump's mismatch at tt and fast, and the listed logic
case.

CI (`.ci/run`) installs the Python packages of `requirements.txt` and runs `make test`. In the CI
run of commit 21303f3 on 8 cores, `make test` took 879 s of wall time (pytest 9 s, 270 tests; benches
579 s, the four planted faults 289 s), with the mismatch benches (30 seeds each) running beside
the lane benches, which set the pace. Earlier runs, before the mismatch benches, took 1513 to
1786 s; the block runs that the model and lane benches each repeat now take 124 to 148 CPU s a
corner instead of 267 to 316.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `rx_lane.sp` is the top and includes no leaf |
| benches/ | ngspice decks and bench scripts; `rx.py` is the model and lane bench, `ctle.py`, `vco.py`, `drift.py`, `sampler.py`, `cp.py`, `sigdet.py`, `vwin.py`, `logic.py` and `reset.py` the other sign-off benches |
| model/ | Python model: `spice.py` runs ngspice, `blocks.py` the block runs, `frontend.py`, `pda.py` and `pattern.py` the eye, `loop.py` and `train.py` the loop with the RTL on it, `detect.py` the sigdet and vwin runs, `mismatch.py` the seeded threshold offsets; `channel.py` writes `benches/channel.sp` |
| logic/ | SystemVerilog logic, one module a file; `bench/` holds the cocotb closed-loop bench and the reset test |
| signoff/ | `rx.toml`, the locked `rx.limits.toml` and `pending` |
| tests/ | pytest; `cases/` written here (the block parameters among them) and `faults/` the planted patches; nothing is taken from elsewhere yet |
| doc/ | `datasheet.rst`, `design_review.rst`, `notes.rst` and plots |
