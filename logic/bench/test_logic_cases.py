"""Closed-loop cases of rx_logic on the loop model."""
import json
from pathlib import Path

import cocotb
from cocotb.handle import Force, Release

import closed_loop
from closed_loop import BAND, DATA_LOCK, ERROR, HANDOVER, PFD, RESET, TRACK, TRIM
from model import loop

# the specification's acquisition limit and the plan's budget
LOCK_CYCLES = 12_500
PLAN_LOCK_US = 35.0
TRACK_BITS = 20_000

# the sequencer's time-outs, in reference cycles
PFD_TIMEOUT = 2_500
TRIM_TIMEOUT = 2_500
DATA_TIMEOUT = 5_000
BACKOFF = 12_500
ATTEMPTS = 3
WINDOW_SAMPLES = 16

# one count of fb over the band search's 256 reference cycles
COUNT_RESOLUTION = 1 / 256


def settings():
    return closed_loop.setting("LOOP_CASES")


def blocks_of(corner, change=None):
    path = settings()["parameters"][corner]
    if change is None:
        return loop.load(path)
    table = json.loads(Path(path).read_text())
    change(table)
    return loop.Blocks.from_dict(table)


def new_bench(dut, corner="tt", tx_ppm=300, blocks=None, offsets=(0.0, 0.0, 0.0, 0.0), seed=1):
    blocks = blocks or blocks_of(corner)
    return closed_loop.Bench(dut, blocks, tx_ppm, seed=seed, offsets=offsets)


def report(dut, **figures):
    dut._log.info(" ".join(f"{name}={value}" for name, value in figures.items()))


def microseconds(cycles):
    return cycles * loop.REFERENCE_PERIOD * 1e6


async def lock(bench, cycles=LOCK_CYCLES):
    locked = await bench.run(cycles, until=lambda b: b.locked)
    assert locked, f"not locked within {cycles} ref cycles"
    return bench.microseconds


async def stays_locked(bench, cycles):
    lost = await bench.run(cycles, until=lambda b: not b.locked)
    assert not lost, f"lost lock at cycle {bench.cycle}"


def vco_ppm(bench):
    return bench.mean_vco_error()


def band_bounds(blocks, band, drift=0.0):
    """The band's error at vmid against 4.0 GHz and half the step to its neighbour across 4.0 GHz, in
    Hz, and half that step over the band's Kvco, in V.

    The Kvco is the band's slope over that half step, since the ring's curve bends and its slope at
    vmid alone misjudges the bound by up to a tenth."""
    vmid = blocks.vmid
    frequency = blocks.vco_frequency(band, vmid) * (1 + drift)
    upward = frequency < loop.TARGET_HZ
    neighbour = min(max(band + 1 if upward else band - 1, 0), loop.BANDS - 1)
    half_step = abs(blocks.vco_frequency(neighbour, vmid) * (1 + drift) - frequency) / 2
    middle = (frequency + (half_step if upward else -half_step)) / (1 + drift)
    return frequency - loop.TARGET_HZ, half_step, abs(blocks.tables[band].control_for(middle) - vmid)


def check_band(dut, bench):
    """The picked band within half a band step of 4.0 GHz, and vctrl within the same step of vmid."""
    blocks, model = bench.model.blocks, bench.model
    error, half_step, half_volts = band_bounds(blocks, bench.controls.band, model.drift)
    offset = model.vctrl - blocks.vmid
    report(dut, band=bench.controls.band, band_error_pct=100 * error / loop.TARGET_HZ,
           half_step_pct=100 * half_step / loop.TARGET_HZ, vctrl_offset_mv=1e3 * offset,
           vctrl_bound_mv=1e3 * half_volts)
    assert abs(error) <= half_step, "the picked band is not the one nearest 4.0 GHz"
    assert abs(offset) <= half_volts, "vctrl farther from vmid than half a band step"


def check_pump_edges(bench):
    wrong = bench.pump_changes_off_falling_edge()
    assert bench.pump_changes, "sel_bb and icp never changed"
    assert not wrong, f"sel_bb or icp changed off a falling ref edge at {wrong[:4]} (ps, ref level)"


def attempts(bench):
    """Entries into step 1 since the reset, the first included."""
    return sum(1 for _, state in bench.states if state == RESET)


# lock at each corner, and the far end's rate
async def lock_case(dut, corner, tx_ppm, track_bits=TRACK_BITS):
    bench = new_bench(dut, corner, tx_ppm)
    result = await closed_loop.train(bench, track_bits=track_bits)
    report(dut, **{k: v for k, v in result.items() if k != "assumed"})
    assert result["locked"], "never locked"
    assert result["lock_time_us"] <= PLAN_LOCK_US, "slower than the plan's lock budget"
    assert result["still_locked"], "lost lock while tracking"
    assert result["bits"] >= track_bits
    assert result["errors"] == 0, "model bit errors"
    assert result["rtl_errors"] == 0, "PRBS7 errors in the logic"
    assert result["cal_fail"] == 0
    assert attempts(bench) == 1, "a retry on the way to lock"
    check_band(dut, bench)
    check_pump_edges(bench)


@cocotb.test()
async def lock_tt_plus_300(dut):
    await lock_case(dut, "tt", 300)


@cocotb.test()
async def lock_tt_minus_300(dut):
    await lock_case(dut, "tt", -300)


@cocotb.test()
async def lock_slow_plus_300(dut):
    await lock_case(dut, "slow", 300)


@cocotb.test()
async def lock_slow_minus_300(dut):
    await lock_case(dut, "slow", -300)


@cocotb.test()
async def lock_fast_plus_300(dut):
    await lock_case(dut, "fast", 300)


@cocotb.test()
async def lock_fast_minus_300(dut):
    await lock_case(dut, "fast", -300)


@cocotb.test()
async def lock_tt_plus_800(dut):
    await lock_case(dut, "tt", 800, track_bits=4_000)


@cocotb.test()
async def lock_tt_minus_800(dut):
    await lock_case(dut, "tt", -800, track_bits=4_000)


@cocotb.test()
async def no_lock_tt_minus_1500(dut):
    # 1500 ppm reads about 6 counts off 4096 over the lock window, outside its 4.
    bench = new_bench(dut, tx_ppm=-1500)
    await bench.reset()
    retried = await bench.run(LOCK_CYCLES, until=lambda b: b.locked or attempts(b) > 1)
    report(dut, states=bench.states, vco_ppm=vco_ppm(bench))
    assert not bench.locked, "locked with the far end 1500 ppm slow"
    assert retried, "no retry within 100 us"
    assert [length for _, length in bench.spells(DATA_LOCK)] == [DATA_TIMEOUT]


@cocotb.test()
async def data_lock_timeouts_back_off(dut):
    # The far end 1500 ppm fast never locks: three data-lock time-outs, the back-off, then step 1.
    bench = new_bench(dut, tx_ppm=1500)
    await bench.reset()
    cycles = ATTEMPTS * (DATA_TIMEOUT + 3_500) + BACKOFF + 2_000

    def searching_again(b):
        return b.locked or (b.state == BAND and bool(b.spells(ERROR)))

    again = await bench.run(cycles, until=searching_again)
    report(dut, states=bench.states)
    assert not bench.locked, "locked with the far end 1500 ppm fast"
    assert again, "no error state, back-off and band search within the run"
    assert [length for _, length in bench.spells(DATA_LOCK)] == [DATA_TIMEOUT] * ATTEMPTS
    assert [length for _, length in bench.spells(ERROR)] == [BACKOFF]
    assert attempts(bench) == ATTEMPTS + 1
    order = [state for _, state in bench.states]
    assert order[order.index(ERROR) + 1] == RESET, "the back-off does not return to step 1"


# time-outs of the other steps
def slower(fraction):
    """Every band slower by a fraction, so that no band reaches 4.0 GHz at the top of vctrl."""
    def change(table):
        table["vco"]["bands_hz"] = [f * (1 - fraction) for f in table["vco"]["bands_hz"]]
        for curve in table["vco"]["curves"].values():
            curve["freq_hz"] = [f * (1 - fraction) for f in curve["freq_hz"]]
    return change


@cocotb.test()
async def pfd_timeouts_give_up(dut):
    blocks = blocks_of("tt", slower(0.6))
    assert blocks.vco_frequency(15, blocks.vdd) < 0.95 * loop.TARGET_HZ
    bench = new_bench(dut, blocks=blocks)
    await bench.reset()
    failed = await bench.run(ATTEMPTS * (PFD_TIMEOUT + 2_200), until=lambda b: b.state == ERROR)
    report(dut, states=bench.states, vctrl=bench.model.vctrl)
    assert failed, "no error state"
    assert [length for _, length in bench.spells(PFD)] == [PFD_TIMEOUT] * ATTEMPTS
    assert not bench.spells(TRIM), "trimmed without a PFD lock"


@cocotb.test()
async def trim_timeouts_give_up(dut):
    # The word clock stops as soon as cal rises, so no ones count ever comes back.
    bench = new_bench(dut)
    await bench.reset()
    trimming = await bench.run(LOCK_CYCLES, until=lambda b: b.controls.cal)
    assert trimming, "never reached the offset trim"
    dut.u_rx_logic.word_clk_o.value = Force(0)
    failed = await bench.run(ATTEMPTS * (TRIM_TIMEOUT + 2_800), until=lambda b: b.state == ERROR)
    dut.u_rx_logic.word_clk_o.value = Release()
    report(dut, states=bench.states)
    assert failed, "no error state"
    assert [length for _, length in bench.spells(TRIM)] == [TRIM_TIMEOUT] * ATTEMPTS
    assert not bench.spells(HANDOVER), "handed over without a trim"


# vctrl window
@cocotb.test()
async def stuck_vhigh_gives_up(dut):
    bench = new_bench(dut)
    bench.forced["vhigh"] = 1
    await bench.reset()
    failed = await bench.run(ATTEMPTS * (PFD_TIMEOUT + 2_200), until=lambda b: b.state == ERROR)
    report(dut, states=bench.states)
    assert failed, "a stuck vhigh never ends in the error state"
    assert attempts(bench) == ATTEMPTS
    assert all(length < PFD_TIMEOUT for _, length in bench.spells(PFD)), "the PFD timed out"
    assert not bench.locked and not bench.spells(TRACK)


@cocotb.test()
async def window_filter_and_mask(dut):
    bench = new_bench(dut)
    await bench.reset()
    await lock(bench)
    band = bench.controls.band

    # vlow for one sample short of the filter, while tracking
    bench.forced["vlow"] = 1
    await bench.run(WINDOW_SAMPLES - 1)
    del bench.forced["vlow"]
    await stays_locked(bench, 100)

    # vhigh for far longer than a PFD kick, just after a return to PFD mode
    bench.model.far_end = "idle"
    returned = await bench.run(100, until=lambda b: b.state == PFD)
    assert returned, "no return to PFD mode with the far end idle"
    bench.forced["vhigh"] = 1
    await bench.run(4 * WINDOW_SAMPLES)
    del bench.forced["vhigh"]
    handed = await bench.run(2_000, until=lambda b: b.state == HANDOVER)
    assert handed, "the PFD did not lock again"
    bench.model.far_end = "prbs7"
    await lock(bench, 3_000)
    report(dut, states=bench.states)
    assert attempts(bench) == 1, "the window restarted the band search"
    assert bench.controls.band == band

    # the same vhigh after the hand-over restarts
    bench.forced["vhigh"] = 1
    restarted = await bench.run(WINDOW_SAMPLES + 4, until=lambda b: b.controls.hold_mid)
    assert restarted, "vhigh for the filter's length does not restart the band search"


# calibration
@cocotb.test()
async def calibration_out_of_range(dut):
    # Sampler 2 sits 200 mV off, beyond the 31 codes of the trim, and the others near zero.
    bench = new_bench(dut, offsets=(0.0, 0.0, 0.2, 0.0))
    await bench.reset()
    assert await lock(bench) <= PLAN_LOCK_US
    report(dut, trim=bench.trim_codes(), cal_fail=bench.dut.cal_fail_o.value.to_unsigned())
    assert bench.dut.cal_fail_o.value.to_unsigned() == 0b0100
    assert bench.trim_codes()[2] == "+31"
    assert all(code in ("+0", "-0", "+1", "-1") for i, code in enumerate(bench.trim_codes()) if i != 2)
    await stays_locked(bench, 300)


# traffic
@cocotb.test()
async def traffic_from_start(dut):
    bench = new_bench(dut)
    bench.model.far_end = "traffic"
    await bench.reset()
    lock_us = await lock(bench)
    await bench.clear_rtl_errors()
    await stays_locked(bench, 1_200)
    errors = await bench.rtl_errors()
    report(dut, lock_us=lock_us, prbs_errors=errors)
    assert lock_us <= PLAN_LOCK_US, "slower than the plan's lock budget on other traffic"
    assert errors > 0, "the PRBS7 checker counts no errors on other traffic"


@cocotb.test()
async def traffic_after_lock(dut):
    bench = new_bench(dut)
    await bench.reset()
    await lock(bench)
    await bench.clear_rtl_errors()
    await stays_locked(bench, 300)
    errors = await bench.rtl_errors()
    bench.model.far_end = "traffic"
    await stays_locked(bench, 2_500)
    later = await bench.rtl_errors()
    report(dut, prbs_errors_prbs7=errors, prbs_errors_traffic=later)
    assert errors == 0, "PRBS7 errors while locked on PRBS7"
    assert later > 0, "the PRBS7 checker counts no errors on other traffic"


# far end idle or lost
@cocotb.test()
async def idle_from_start(dut):
    bench = new_bench(dut)
    bench.model.far_end = "idle"
    await bench.reset()
    locked = await bench.run(7_500, until=lambda b: b.locked or b.controls.sel_bb)
    report(dut, vco_ppm=vco_ppm(bench), state=bench.controls)
    assert not locked, "locked or handed over on an idle far end"
    assert not bench.controls.hold_mid
    assert abs(vco_ppm(bench)) < 50, "the PFD does not hold the VCO at 4.0 GHz"


@cocotb.test()
async def data_lost_and_restored(dut):
    bench = new_bench(dut)
    await bench.reset()
    await lock(bench)
    bench.model.far_end = "idle"
    dropped = await bench.run(50, until=lambda b: not b.locked and not b.controls.sel_bb)
    assert dropped, "still locked or in BB mode with the far end idle"
    await bench.run(400)
    report(dut, vco_ppm_idle=vco_ppm(bench))
    assert not bench.locked and not bench.controls.sel_bb
    assert abs(vco_ppm(bench)) < 50, "the PFD does not hold the VCO at 4.0 GHz"
    bench.model.far_end = "prbs7"
    start = bench.cycle
    await lock(bench, 6_000)
    report(dut, relock_us=microseconds(bench.cycle - start))
    await stays_locked(bench, 300)
    assert sum(1 for _, state in bench.states if state == DATA_LOCK) == 2
    check_pump_edges(bench)


# the VCO off frequency
@cocotb.test()
async def vco_off_at_handover(dut):
    bench = new_bench(dut)
    await bench.reset()
    handed = await bench.run(LOCK_CYCLES, until=lambda b: b.controls.sel_bb)
    assert handed, "never handed over"
    bench.model.kick(bench.controls.band, 0.02)
    locked = await bench.run(2_000, until=lambda b: b.locked)
    report(dut, vco_ppm=vco_ppm(bench), sel_bb=bench.controls.sel_bb)
    assert not locked, "locked with the VCO 2 % off"


async def walk_off(bench, fraction, far_end=False):
    """Lock, then move the VCO by a fraction just after a lock window ends, or the far end's rate,
    which the BB loop takes the VCO to; cycles until the drop."""
    await bench.reset()
    await lock(bench)
    ended = await bench.run(1_100, until=lambda b: bool(b.dut.u_rx_logic.slow_valid.value))
    assert ended, "no lock window ended"
    if far_end:
        bench.model.set_far_end_rate(bench.model.tx_ppm + fraction * 1e6)
    else:
        bench.model.kick(bench.controls.band, fraction)
    start = bench.cycle
    await bench.run(1_100, until=lambda b: not b.locked)
    return bench.cycle - start


@cocotb.test()
async def vco_walk_outside_fast_window(dut):
    # 1.5 % is outside the fast window's 1 %, which drops the lock within two of its 128 cycles.
    bench = new_bench(dut)
    cycles = await walk_off(bench, 0.015)
    report(dut, drop_us=microseconds(cycles))
    assert cycles <= 2 * 128 + 4, "a 1.5 % walk-off outlives the fast window"
    start = bench.cycle
    await lock(bench, 8_000)
    report(dut, relock_us=microseconds(bench.cycle - start))
    await stays_locked(bench, 300)


@cocotb.test()
async def vco_walk_inside_fast_window(dut):
    # 0.8 % is inside the fast window's 1 % and left to the lock window, which ends 1024 cycles on.
    bench = new_bench(dut)
    cycles = await walk_off(bench, 0.008)
    report(dut, drop_us=microseconds(cycles), vco_ppm=vco_ppm(bench))
    assert cycles > 2 * 128 + 4, "a 0.8 % walk-off trips the fast window"
    assert cycles <= 1024 + 4, "a 0.8 % walk-off outlives the lock window"


@cocotb.test()
async def far_end_walk_inside_fast_window(dut):
    # The far end moves 0.8 % and the BB loop takes the VCO with it: inside the fast window's 1 %,
    # so the lock window, which ends 1024 cycles on, drops the lock.
    bench = new_bench(dut)
    cycles = await walk_off(bench, 0.008, far_end=True)
    report(dut, drop_us=microseconds(cycles), vco_ppm=vco_ppm(bench))
    assert cycles > 2 * 128 + 4, "a 0.8 % far-end walk trips the fast window"
    assert cycles <= 1024 + 4, "a 0.8 % far-end walk outlives the lock window"


# vctrl toward a band end
async def band_end_case(dut, direction, rate):
    bench = new_bench(dut)
    await bench.reset()
    await lock(bench)
    band = bench.controls.band
    bench.model.far_end = "traffic"

    # The ring slows (or speeds up) at a rate a microsecond that the BB loop can still follow.
    step = -direction * rate * loop.REFERENCE_PERIOD * 1e6

    def ramp(b):
        b.model.drift += step
        return b.last.vhigh or b.last.vlow

    reached = await bench.run(24_000, until=ramp)
    report(dut, drift=bench.model.drift, vctrl=bench.model.vctrl, locked=bench.locked)
    assert reached, "vctrl never reached the window"
    assert bench.locked, "lost lock before vctrl reached the window"

    # The ramp goes on, since vctrl dithers across the trip at first and the window is filtered.
    def search(b):
        ramp(b)
        return b.controls.hold_mid

    researched = await bench.run(20 * WINDOW_SAMPLES, until=search)
    assert researched, "no band search after vwin"
    await lock(bench)
    report(dut, band_before=band, band_after=bench.controls.band, vctrl=bench.model.vctrl)
    assert (bench.controls.band - band) * direction > 0
    return bench


@cocotb.test()
async def band_end_high(dut):
    # At 0.6 % it lost lock near 0.45 V, where the reworked ring's Kvco falls to about 5 GHz/V.
    bench = await band_end_case(dut, +1, 0.003)
    check_band(dut, bench)


@cocotb.test()
async def band_end_low(dut):
    # vlow sits near 0.23 V, where the ring runs at about half its speed at vmid: the ramp must be
    # steep to get there within the run. At that drift band 0 is still faster than 4.0 GHz at vmid.
    bench = await band_end_case(dut, -1, 0.006)
    blocks, drift = bench.model.blocks, bench.model.drift
    errors = [abs(band_bounds(blocks, band, drift)[0]) for band in range(loop.BANDS)]
    assert errors[bench.controls.band] <= min(errors) + COUNT_RESOLUTION * loop.TARGET_HZ
    assert blocks.vlow < bench.model.vctrl < blocks.vhigh


# band boundaries
def boundary(band, frequency):
    """Scale every band so that this band sits at this frequency at vmid."""
    def change(table):
        scale = frequency / table["vco"]["bands_hz"][band]
        table["vco"]["bands_hz"] = [f * scale for f in table["vco"]["bands_hz"]]
        for curve in table["vco"]["curves"].values():
            curve["freq_hz"] = [f * scale for f in curve["freq_hz"]]
    return change


async def boundary_case(dut, blocks, expected):
    bench = new_bench(dut, blocks=blocks)
    await bench.reset()
    assert await lock(bench) <= PLAN_LOCK_US
    assert bench.controls.band == expected
    check_band(dut, bench)


@cocotb.test()
async def boundary_above(dut):
    # 4.0 GHz 0.3 % above band 7 and 2.7 % below band 8: band 7 is nearer vmid
    blocks = blocks_of("tt", boundary(7, 4.0e9 / 1.003))
    await boundary_case(dut, blocks, 7)


@cocotb.test()
async def boundary_below(dut):
    # 4.0 GHz 0.3 % below band 8 and 2.7 % above band 7: band 8 is nearer vmid
    blocks = blocks_of("tt", boundary(8, 4.0e9 * 1.003))
    await boundary_case(dut, blocks, 8)


# reset and registers
@cocotb.test()
async def reset_mid_training(dut):
    bench = new_bench(dut)
    await bench.reset()
    trimming = await bench.run(LOCK_CYCLES, until=lambda b: b.controls.cal)
    assert trimming, "never reached the offset trim"
    dut.rst_ni.value = 0
    await bench.run(3)
    controls = bench.controls
    report(dut, during_reset=controls, locked=bench.locked)
    assert controls.div_rst and controls.hold_mid and not controls.cal and not controls.sel_bb
    assert controls.icp == 0b111 and not bench.locked
    await bench.reset(4)
    await lock(bench)
    report(dut, lock_us=bench.microseconds)
    await stays_locked(bench, 300)


@cocotb.test()
async def register_overrides(dut):
    bench = new_bench(dut)
    await bench.reset()
    await bench.run(20)
    await bench.write_register(closed_loop.CONTROL, 0)
    await bench.run(20)
    status = await bench.read_register(closed_loop.STATUS)
    assert status & 0xF == 0, f"sequencer not idle with start cleared (status {status:#x})"
    assert not bench.locked

    trim = 0b100101 | (0b000011 << 6) | (0b111111 << 12) | (0b011111 << 18)
    await bench.write_register(closed_loop.OVERRIDE, 9 | (0b010 << 4) | (0b01 << 8))
    await bench.write_register(closed_loop.TRIM_OVERRIDE, trim)
    await bench.write_register(closed_loop.CONTROL, 0b1111_1110)
    await bench.run(4)
    report(dut, band=bench.controls.band, icp=bench.controls.icp, trim=hex(bench.controls.trim),
           boost=dut.boost_o.value.to_unsigned())
    assert bench.controls.band == 9
    assert bench.controls.icp == 0b010
    assert bench.controls.trim == trim
    assert dut.boost_o.value.to_unsigned() == 0b01

    await bench.write_register(closed_loop.CONTROL, 0b0000_0000)
    await bench.run(4)
    assert dut.boost_o.value.to_unsigned() == 0b11
    await bench.write_register(closed_loop.CONTROL, 0b0000_0001)
    bench.reset_cycle = bench.cycle
    await lock(bench)
    report(dut, lock_us=bench.microseconds)
