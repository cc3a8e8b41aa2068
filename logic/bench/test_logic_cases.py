"""Closed-loop cases of rx_logic on the loop model."""
import json
from pathlib import Path

import cocotb

import closed_loop
from model import loop

# the specification's acquisition limit, in reference cycles
LOCK_CYCLES = 12_500
TRACK_BITS = 20_000
SEARCH_CYCLES = 2_200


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
    return closed_loop.Bench(dut, blocks, closed_loop.eye_of(settings().get("eye")), tx_ppm, seed=seed,
                             offsets=offsets)


def report(dut, **figures):
    dut._log.info(" ".join(f"{name}={value}" for name, value in figures.items()))


async def lock(bench, cycles=LOCK_CYCLES):
    locked = await bench.run(cycles, until=lambda b: b.locked)
    assert locked, f"not locked within {cycles} ref cycles"
    return bench.microseconds


async def stays_locked(bench, cycles):
    lost = await bench.run(cycles, until=lambda b: not b.locked)
    assert not lost, f"lost lock at cycle {bench.cycle}"


def vco_ppm(bench):
    return (bench.model.frequency(bench.controls.band) / loop.TARGET_HZ - 1) * 1e6


# lock at each corner
async def lock_case(dut, corner, tx_ppm):
    bench = new_bench(dut, corner, tx_ppm)
    result = await closed_loop.train(bench, track_bits=TRACK_BITS)
    report(dut, **{k: v for k, v in result.items() if k != "assumed"})
    assert result["locked"], "never locked"
    assert result["lock_time_us"] <= 100
    assert result["still_locked"], "lost lock while tracking"
    assert result["bits"] >= TRACK_BITS
    assert result["errors"] == 0, "model bit errors"
    assert result["rtl_errors"] == 0, "PRBS7 errors in the logic"
    assert 0.26 <= result["vctrl_v"] <= 0.44, "4.0 GHz outside the middle 60 % of the control range"
    assert result["cal_fail"] == 0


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


# calibration
@cocotb.test()
async def calibration_out_of_range(dut):
    # Sampler 2 sits 200 mV off, beyond the 31 codes of the trim, and the others near zero.
    bench = new_bench(dut, offsets=(0.0, 0.0, 0.2, 0.0))
    await bench.reset()
    await lock(bench)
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
    await lock(bench)
    await bench.clear_rtl_errors()
    await stays_locked(bench, 1_200)
    errors = await bench.rtl_errors()
    report(dut, lock_us=bench.microseconds, prbs_errors=errors)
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
    report(dut, relock_us=(bench.cycle - start) * loop.REFERENCE_PERIOD * 1e6)
    await stays_locked(bench, 300)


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


@cocotb.test()
async def vco_walk_off_after_lock(dut):
    bench = new_bench(dut)
    await bench.reset()
    await lock(bench)
    bench.model.kick(bench.controls.band, 0.02)
    start = bench.cycle
    dropped = await bench.run(300, until=lambda b: not b.locked)
    report(dut, drop_us=(bench.cycle - start) * loop.REFERENCE_PERIOD * 1e6)
    assert dropped, "a 2 % walk-off stays locked"
    start = bench.cycle
    await lock(bench, 8_000)
    report(dut, relock_us=(bench.cycle - start) * loop.REFERENCE_PERIOD * 1e6)
    await stays_locked(bench, 300)


# vctrl toward a band end
async def band_end_case(dut, direction):
    bench = new_bench(dut)
    await bench.reset()
    await lock(bench)
    band = bench.controls.band
    bench.model.far_end = "traffic"

    # The ring slows (or speeds up) by 0.3 % a microsecond, which the BB loop can still follow.
    # At 0.6 % it lost lock near 0.45 V, where the reworked ring's Kvco falls to about 5 GHz/V.
    step = -direction * 0.003 * loop.REFERENCE_PERIOD * 1e6

    def ramp(b):
        b.model.drift += step
        return b.last.vhigh or b.last.vlow

    reached = await bench.run(24_000, until=ramp)
    report(dut, drift=bench.model.drift, vctrl=bench.model.vctrl, locked=bench.locked)
    assert reached, "vctrl never reached the window"
    assert bench.locked, "lost lock before vctrl reached the window"
    researched = await bench.run(200, until=lambda b: b.controls.hold_mid)
    assert researched, "no band search after vwin"
    await lock(bench)
    report(dut, band_before=band, band_after=bench.controls.band, vctrl=bench.model.vctrl)
    assert (bench.controls.band - band) * direction > 0
    assert 0.26 <= bench.model.vctrl <= 0.44


@cocotb.test()
async def band_end_high(dut):
    await band_end_case(dut, +1)


@cocotb.test()
async def band_end_low(dut):
    await band_end_case(dut, -1)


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
    await lock(bench)
    report(dut, band=bench.controls.band, expected=expected, vctrl=bench.model.vctrl)
    assert bench.controls.band == expected
    assert abs(bench.model.vctrl - bench.model.blocks.vmid) < 0.055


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
