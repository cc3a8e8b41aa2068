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

The clean-clone CI run of commit b63c5bd (8 cores) ended **SIGNOFF PASS** with exit 0: every row
of the specification and every row of the project's own is met at every corner it holds, and all
six planted slips are caught. The project's own open items of `signoff/pending` (keys without a
colon, listed below) are not read by signoff, so that verdict says nothing about them.
`sampler_rj`, the random jitter at the sampler, reads 0.933 ps rms at tt against 1.0 ps, a margin
of about 1.4 times the scatter of the loop's figures (doc/notes.rst, "Random jitter at the
sampler"). `make test` took 2940 s of wall time, over the 30 minutes CI aims at (`ci_time` in
`signoff/pending`; 2048 s at commit ad637b9, before the pump's bang-bang code ran 300 seeds at
slow). Every table and plot in this file and in doc/ comes from the run of b63c5bd. The
clean-clone CI run of commit 8c9c449, which adds those documents, the pump bench's 45-minute
time-out and one seed loop in that bench in place of two, also ended SIGNOFF PASS with exit 0
(2798 s), with every row's figure the same as in the run of b63c5bd.

`signoff run signoff/rx.toml --release` on commit 12b9df2, before the demux's lane-select chain was
reworked, ended SIGNOFF PASS (exit 0, 26 of 26 spec items and 5 of 5 faults; the flow ran on one
core there, see doc/notes.rst). A release run allows nothing open under the keys that signoff
reads. It judged every row of the locked table and the project's own rows that `signoff/rx.toml`
held then, at the corners each row holds, and the planted slips. The rows of `signoff/pending`
whose keys have no colon are the project's own open items, and a release run does not read them.
Eight stood open at 12b9df2 (wire_study, trim_step, ctle_offset, vmid_crossed, vwin_spread,
cp_corners, logic_band_end_low and boost_adaptation), so that verdict says nothing about them.

"Schematic" means the transistor netlists in ngspice (no analog block is laid out), "model" the
Python model with block parameters measured at the same corner, "RTL" the SystemVerilog logic in
Icarus, and "routed logic" the logic after the kit's stock OpenROAD flow, timed with its own
parasitics. The lane carries 168 PRBS7 bits (seed 0x5B) through pads and the 14 dB channel and
counts the last 128, so its error count proves no low error rate, and ngspice's devices add no
noise in transient. The model's error counts are estimates that assume 1 mV rms of noise at the
sampler, 0.5 ps rms of random jitter and a 10 mV residual offset. The mismatch benches draw a
threshold offset on every device of their copy of the netlist from a fixed list of 30 seeds and
take the worst seed.

<!-- results table: written by benches/results_table.py -->
Figures of `signoff run signoff/rx.toml` in the CI run of commit b63c5bd, which ended SIGNOFF PASS.

| row | what | limit | tt | slow | fast | source |
|---|---|---|---|---|---|---|
| prbs_errors | PRBS7 errors at 16 Gb/s through pads and channel, bits compared with those sent | at most 0 bits | 0 | 0 | 0 | transistors (schematic) |
| prbs_errors_tt | PRBS7 errors at the typical corner alone | at most 0 bits | 0 |  |  | transistors (schematic) |
| prbs_bits | bits counted, at least one full PRBS7 period | at least 127 bits | 128 | 128 | 128 | transistors (schematic) |
| eye_height | differential eye height at the sampler input | at least 40 mV |  | 374.3 |  | transistors (schematic) |
| eye_width | eye width at 0 V at the sampler input | at least 0.35 UI |  | 0.67 |  | transistors (schematic) |
| model_eye | eye height difference | at most 20 % | 6.1 | 3.4 | 4.4 | model against transistors (schematic) |
| energy | analog lane with VCO, divider, charge pump, clock buffers and bias | at most 1.5 pJ/bit | 0.228 |  |  | transistors (schematic) |
| energy_stretch | the stretch goal for the same energy | at most 0.9 pJ/bit (stretch) | 0.228 |  |  | transistors (schematic) |
| ctle_boost | CTLE gain at 8 GHz over its gain at DC, loaded by the samplers | at least 11 dB |  | 13.29 |  | transistors (schematic) |
| vco_band | where 4.0 GHz falls in the control range (0.20 to 0.50 V) on the best band | 20 to 80 % | 52.3 | 49.7 | 48.5 | transistors (schematic) |
| cp_mismatch | up/down current mismatch over the middle 60 % of the control range, worst seed | at most 5 % |  | 2.6 |  | transistors (schematic) |
| sampler_offset | data sampler input offset after trim, worst seed of the mismatch run | at most 10 mV | 4.8 | 5.2 | 5.0 | transistors (schematic) |
| lock_time | reset to lock (band search, frequency loop, hand-over, data lock) at each sign of tx_ppm | at most 100 us | 32.05 | 32.05 | 32.05 | model |
| track_errors | bit errors while tracking each sign of tx_ppm after lock | at most 0 bits | 0 | 0 | 0 | model |
| track_bits | bits tracked after lock at each sign of tx_ppm | at least 100,000 bits | 100,322 | 100,321 | 100,322 | model |
| voltage_margin | peak-distortion eye height less the voltage budget | at least 0 mV (stretch) | 262.3 | 293.6 | 255.5 | model |
| timing_margin | peak-distortion eye width less the timing budget | at least 0 UI (stretch) | 0.22 | 0.09 | 0.31 | model |
| logic_failures | self-checking cases that failed, a calibration that can't succeed among them | at most 0 cases | 0 |  |  | RTL |
| reset_unknowns | outputs unknown after reset, in Icarus | at most 0 outputs | 0 |  |  | RTL |
| route_violations | detailed-route violations of the stock flow | at most 0 markers | 0 |  |  | routed logic |
| setup_slack | worst setup slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.111 |  |  | routed logic |
| hold_slack | worst hold slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.018 |  |  | routed logic |
| ctle_boost_low_rc | CTLE boost at 8 GHz with the slow process and R -15 %, C -10 % | at least 11 dB |  | 11.41 |  | transistors (schematic) |
| ctle_boost_fast_hot | CTLE boost at 8 GHz with the fast process at 100 C and 0.665 V | at least 11 dB |  |  | 13.45 | transistors (schematic) |
| return_loss | the input's differential S11 against 100 ohm up to 4 GHz, worst point, with 200 fF pads, the termination and the CTLE's input from the CTLE bench's .ac; S11 at 8 GHz is printed beside it | at most -10 dB | -17.36 | -15.94 | -16.55 | transistors (schematic) |
| cp_mismatch_tt_fast | up/down current mismatch over the middle 60 % of the control range at the PFD and bang-bang currents, worst seed | at most 5 % | 3.4 |  | 4.2 | transistors (schematic) |
| cp_mismatch_bb_tail | up/down current mismatch over the middle 60 % of the control range at the bang-bang code 000, worst of seeds 1001 to 1300 (its seed printed as cp.bb_tail_seed) | at most 5 % |  | 3.2 |  | transistors (schematic) |
| cp_cold_operating_point | seeds of 30 whose pump finds no operating point at 0 C, with the corner's process, supply and R/C | at most 0 seeds | 0 | 0 | 0 | transistors (schematic) |
| sigdet_asserted | seeds of 30 whose signal detect holds high with the far end at 600 mVppd through the channel | at least 30 seeds | 30 | 30 | 30 | transistors (schematic) |
| sigdet_idle | seeds of 30 whose signal detect is high with the far end idle at VCM | at most 0 seeds | 0 | 0 | 0 | transistors (schematic) |
| vwin_low | vlow threshold less 0.23 V | -10 to 10 mV | -1.5 | -0.5 | 0.5 | transistors (schematic) |
| vwin_high | vhigh threshold less 0.47 V | -10 to 10 mV | -1.5 | 1.5 | 0.5 | transistors (schematic) |
| vwin_low_seeds | seeds of 30 whose vlow trips outside 0.21 to 0.25 V or never trips | at most 0 seeds | 0 | 0 | 0 | transistors (schematic) |
| vwin_high_seeds | seeds of 30 whose vhigh trips outside 0.45 to 0.49 V or never trips | at most 0 seeds | 0 | 0 | 0 | transistors (schematic) |
| sampler_offset_supply | data sampler input offset with the trim code held and the supply then moved to 0.95 and 1.05 of vdd, worst seed and step of the mismatch run | at most 10 mV | 6.3 | 6.1 | 6.5 | transistors (schematic) |
| bias_start_failed | seeds of 30 whose reference carries under 1 uA of core current after a 0 to vdd supply ramp in 1 us, at 0 C or 100 C, with no .nodeset or .ic | at most 0 seeds | 0 | 0 | 0 | transistors (schematic) |
| bias_start_startup_on | seeds of 30 whose start-up device carries over 0.1 uA (1 % of a core branch) once the ramp has settled, at 0 C or 100 C | at most 0 seeds | 0 | 0 | 0 | transistors (schematic) |
| divider_first_fb | ck0 cycles from the first ck0 rise after div_rst falls to the one that makes fb's first rise, every divider flop started at 0 and at 1 | 32 to 32 cycles | 32 | 32 | 32 | transistors (schematic) |
| demux_window | how far the d0..d7 window around the clk2g rise reaches beyond the d_i input delays of logic/flow/constraint.sdc, the narrower side, from both divider start states | at least 0 ps | 10.3709 | 10.4215 | 10.4814 | transistors (schematic) |
| demux_order | words captured on clk2g out of PRBS7 order, or with d0 off a lane 0 bit, from both divider start states | at most 0 words | 0 | 0 | 0 | transistors (schematic) |
| jtol_1mhz | the largest sinusoidal jitter of the far end at 1 MHz whose estimated error rate stays at most 1e-12, bisected, the loop tracking from the +tx_ppm training run's locked state | at least 1 UIpp | 3.84 | 3.84 | 3.84 | model |
| jtol_1mhz_stretch | the stretch goal for the jitter tolerance at 1 MHz, twice the mask | at least 2 UIpp (stretch) | 3.84 | 3.84 | 3.84 | model |
| jtol_9p6mhz | the largest sinusoidal jitter of the far end at 9.6 MHz whose estimated error rate stays at most 1e-12, bisected, the loop tracking from the +tx_ppm training run's locked state | at least 0.1 UIpp | 0.4 | 0.4 | 0.4 | model |
| jtol_9p6mhz_stretch | the stretch goal for the jitter tolerance at 9.6 MHz, twice the mask | at least 0.2 UIpp (stretch) | 0.4 | 0.4 | 0.4 | model |
| jtol_30mhz | the largest sinusoidal jitter of the far end at 30 MHz whose estimated error rate stays at most 1e-12, bisected, the loop tracking from the +tx_ppm training run's locked state | at least 0.1 UIpp | 0.4 | 0.4 | 0.4 | model |
| jtol_30mhz_stretch | the stretch goal for the jitter tolerance at 30 MHz, twice the mask | at least 0.2 UIpp (stretch) | 0.4 | 0.4 | 0.4 | model |
| jtol_100mhz | the largest sinusoidal jitter of the far end at 100 MHz whose estimated error rate stays at most 1e-12, bisected, the loop tracking from the +tx_ppm training run's locked state | at least 0.1 UIpp | 0.21875 | 0.26875 | 0.35 | model |
| jtol_100mhz_stretch | the stretch goal for the jitter tolerance at 100 MHz, twice the mask | at least 0.2 UIpp (stretch) | 0.21875 | 0.26875 | 0.35 | model |
| jitter_peaking | the larger peak of the jitter transfer (recovered clock against the far end's sinusoidal jitter, 1 to 200 MHz) at 0.02 and 0.1 UI peak | at most 1 dB | 0.55 | 0.37 | 0.37 | model |
| sampler_rj | rms sampling-instant jitter against the far end's bits that the ring's walk, R1's noise, the far end's random jitter and the decision noise add, from the position variance of runs with and without them | at most 1 ps | 0.93295 | 0.836448 | 0.785951 | model |
| bb_vote_charge | charge that one early vote puts into the filter less that of one late vote, halved, through bbpd and cp at the bang-bang code with vctrl at vmid; half of what 0.5 uA delivers in a 125 ps vote window, below which the proportional step that the jitter rows rest on is lost | at least 0.03 fC | 0.0644662 | 0.0694001 | 0.0717666 | transistors (schematic) |
<!-- end of results table -->

<!-- other figures: written by benches/results_table.py -->
Figures of `signoff run signoff/rx.toml` in the CI run of commit b63c5bd, which ended SIGNOFF PASS.

| figure | tt | slow | fast |
|---|---|---|---|
| band picked by the logic, vctrl after tracking | 6, 0.357 V | 12, 0.349 V | 2, 0.357 V |
| trim codes found by the logic at +300 ppm (clean netlist) | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| lane eye height and width at the sampler input | 380 mV, 0.64 UI | 374 mV, 0.67 UI | 359 mV, 0.72 UI |
| peak-distortion eye height and width (model) | 329 mV, 0.78 UI | 360 mV, 0.69 UI | 322 mV, 0.81 UI |
| model's pattern eye against the lane's eye | 357 / 380 mV | 387 / 374 mV | 343 / 359 mV |
| bang-bang dither, peak to peak (model) | 10.2 ps | 6.8 ps | 8.1 ps |
| lane energy | 0.228 pJ/bit | 0.201 pJ/bit | 0.283 pJ/bit |
| sampler raw offset, sampler and CTLE together | 19.1 mV sigma, 30 seeds | 19.0 mV sigma, 30 seeds | 19.6 mV sigma, 30 seeds |
| sigdet threshold (clean, and lowest to highest seed) | 118 (64 to 160) mV | 148 (95 to 190) mV | 105 (50 to 147) mV |
| lane's start frequency against the far end | -232 ppm | -65 ppm | +56 ppm |
| CPU seconds of the block runs (model) | 517 | 594 | 553 |
| CPU seconds a bit of the lane transient | 4.4 | 4.0 | 4.4 |
| logic bench cases, failures, listed misses (failing cases not counted as failures) | 31, 0, 1 |  |  |
<!-- end of other figures -->

### Jitter tolerance and transfer

The loop model, with every noise and jitter source measured at its corner in the block runs
(doc/datasheet.rst, "Noise and jitter"), tolerates at least 0.4 UIpp of sinusoidal jitter from 9.6
to 30 MHz at an estimated 1e-12 at every corner (the search stops there, at four times the mask)
and 0.22 to 0.35 UIpp at 100 MHz, against 0.1 UIpp. Its jitter transfer peaks 0.37 to 0.55 dB
against 1 dB, since C2 is switched down to 0.27 pF in tracking. The random jitter at the sampler
is 0.933 ps rms at tt, under the 1.0 ps row, and 0.84 and 0.79 ps at slow and fast. Each plot
names the run that made it.

![jitter tolerance](doc/jitter_tolerance.png)

![jitter transfer](doc/jitter_transfer.png)

Doubled wire loads (`make wires` on commit 4228932, the circuits of d42d25a, 0.3 fF on every local
net in place of 0.15 fF) leave every row met at every corner, and most margins move by a few mV or
less (doc/datasheet.rst, "Doubled wire
loads").

## What stands open

Each item is in `signoff/pending`, which CI prints after the sign-off. None is a row that
`signoff` judges: each has a key without a colon, so neither `signoff run` nor `signoff run
--release` reads them.

| item | reason |
|---|---|
| `trim_step` | the sampler's trim step exceeds the plan's 4 mV on 6 (slow), 8 (tt) and 18 (fast) of 30 seeds, up to 5.7 mV; the mean is 3.8 to 4.1 mV |
| `ctle_offset` | the CTLE's stage-1 offset is 11.2 to 13.5 mV sigma at the samplers against the plan's 2 mV; the trim covers it |
| `vmid_spread` | vmid holds 0.35 V +-8 mV at the locked and crossed corners, but it spans 0.331 to 0.381 V over the whole box of supply, temperature and RC and 0.28 to 0.42 V over the 30 seeds, where the core current spreads 2.3 to 25 uA. No sum of a supply share, a PTAT current and a diode's Vgs holds +-10 mV over the box (best +-17.5 mV) |
| `vwin_hysteresis` | vhigh has no hysteresis (vlow has 10 mV): a switched 10 mV reference tap, the same tap switched from the second stage, and a switched 0.7 uA on the input side each left the lane's operating point unfound at one of tt, slow and fast; the logic filters vhigh over 16 samples |
| `boost_adaptation` | the logic does not adapt the CTLE boost: the one statistic it can see (ones lost at a data sampler raised by its trim) ties every code, since every one lies above the trim reach of 119 to 129 mV |
| `cp_cold_top` | at slow's process, supply and R/C but 0 C the pump reads 5.22 % at the bang-bang code on seed 1003 at vctrl 0.44 V (cold_mismatch_pct of the cp bench, 5.21 % before the drain switches became sram); the bias block's spread gives that die 1.8 times the clean current, and its up source runs out of headroom at the top of the range |
| `ci_time` | the clean-clone CI run of commit 8c9c449 took 2798 s against the 30 minutes CI aims at (benches 1906 s, planted faults 841 s), and that of b63c5bd 2940 s, after 2048 s at ad637b9, before the pump's bang-bang code ran 300 seeds at slow (1985 CPU s of the pump bench at slow in the run of b63c5bd); both stages are bound by CPU time, and three recorded attempts and their analysis are in doc/notes.rst |

## Commands

```
make signoff   # the main job: every bench at every locked corner, judged by `signoff`
make test      # the tests: pytest, then the same sign-off, then signoff/pending (what CI runs)
```

The project needs the machine's ngspice (45, with OSDI), the ASAP7 PDK under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang), Icarus Verilog 13,
Python 3.11 with pip, and the sign-off command `signoff`. `make signoff`, `make test` and
`make pytest` first install the packages of `requirements.txt` with pip (numpy, scipy, pytest,
matplotlib and cocotb 2.1), so Python needs nothing else. A Python whose pip refuses to install
into it (an externally managed system Python) needs a venv first. Benches run by hand write into
`build/`, and `CORNER=slow` picks another corner:

| target | runs |
|---|---|
| `make model`, `make lane` | block runs, eye and the RTL trained on the model; `lane` then runs the transistor lane |
| `make logic`, `make reset`, `make lint` | the logic's closed-loop cases, its reset test in Icarus, lint in Icarus and Yosys |
| `make flow`, `make layout` | the logic through the stock OpenROAD flow into `build/flow`, and `doc/routed_logic.png` from it |
| `make wires` | the block benches, model and lane at 0.3 fF at every corner, then `doc/wires_table.rst` |
| `make energy` | the lane with an ammeter in every block's supply, at every corner |
| `make jtol` | the loop model's jitter tolerance from 100 kHz to 100 MHz at `CORNER`, from the last `make model` there |
| `make pullin`, `make supply` | the transistor lane at tt started a quarter UI from the model's sampling phase, and fed through bumps and an on-die decap |
| `make eye`, `make bathtub`, `make training`, `make channel` | the plots in `doc/`; `make bathtub` also draws the jitter tolerance and transfer, from the sign-off run |
| `make blocks` | the block parameters that the logic bench reads (`tests/cases/blocks_<corner>.json`) |
| `make docs` | every generated table of `doc/` and README and the eye and routed-logic pictures, from the sign-off run in `build/signoff/rx` (`SIGNOFF_RUN=` another), each naming that run |

The bench scripts also take the crossed corners of `model/spice.py` by hand
(`python3 benches/ctle.py --corner slow_low_rc`). `benches/clock_phases.py --corner C` is a bench
by hand only, for the phase spacing with the lane's own cells on the clock.

## Sign-off

`signoff` is the project's sign-off tool, installed on the machine and not part of this
repository. `signoff run signoff/rx.toml` runs every bench of `signoff/rx.toml` at the locked
corners and holds each figure to the locked table in `signoff/rx.limits.toml` and to the rows of
the project's own. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.
`signoff run signoff/rx.toml --release` judges the same checks and rows and allows nothing open
under the keys that signoff reads. It does not read the project's own open items of
`signoff/pending` (keys without a colon), so a release verdict is quoted with the items that
stood open.

CI (`.ci/run`) checks that the machine's tools are there, installs the Python packages of
`requirements.txt`, runs `make test` and records the commit it ran beside the hash of the
sign-off report in `build/ci/record.json`, from which `make docs` names the run. In the CI run of
commit b63c5bd on 8 cores, `make test` took 2940 s of wall time: pytest 42 s (742 tests), the
benches 2020 s and the six planted faults 873 s, against 2048 s (1361 s and 654 s) at ad637b9,
before the pump bench ran the bang-bang code's 300 seeds at slow (the pump bench read 1985 CPU s
at slow in the run of b63c5bd), and 2590 s at e08bd05. The model bench runs its block runs side by side, so
the planted fault aimed at it runs its three corners in 508 s, and the crossed-votes fault is
caught by the `votes` bench alone in 146 s. Both stages are bound by CPU time: the benches stage
keeps the eight cores busy (the lane transients, the flow's detailed routing, the pump's 300
seeds at slow and the pump's and sampler's 30 seeds at three corners the largest parts), and this machine's
cores give about half their speed each when all are busy (doc/notes.rst, "CI time").

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `rx_lane.sp` is the top and includes no leaf |
| benches/ | ngspice decks and bench scripts; `rx.py` is the model and lane bench, `ctle.py`, `vco.py`, `sampler.py`, `cp.py`, `votes.py`, `sigdet.py`, `vwin.py`, `bias_start.py`, `divider.py`, `logic.py`, `reset.py` and `flow.py` the other sign-off benches; `drift.py`, `energy.py`, `clock_phases.py`, `startup.py`, `pullin.py`, `supply.py` and the plot and table generators run by hand |
| model/ | Python model: `spice.py` runs ngspice, `blocks.py` the block runs, `frontend.py`, `pda.py` and `pattern.py` the eye, `loop.py` and `train.py` the loop with the RTL on it, `jitter.py` its tolerance, transfer and bathtub, `ringnoise.py`, `samplernoise.py` and `pumpcharge.py` the noise and vote-charge block runs, `measure.py` the lane's errors and eye, `detect.py` the sigdet and vwin runs, `mismatch.py` the seeded threshold offsets, `adapt.py` the boost-code study; `channel.py` writes `benches/channel.sp` |
| logic/ | SystemVerilog logic, one module a file; `bench/` holds the cocotb closed-loop bench and the reset test, `flow/` the OpenROAD flow's script, configuration and constraints |
| signoff/ | `rx.toml`, the locked `rx.limits.toml` and `pending` |
| tests/ | pytest; `cases/` written here (the block parameters among them) and `faults/` the planted patches; nothing is taken from elsewhere |
| doc/ | `datasheet.rst`, `design_review.rst`, `notes.rst`, generated tables and the plots |
