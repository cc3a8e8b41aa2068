"""rx_trim_search on measured sampler transfers: each seed's ones count at every code, four seeds a pass."""
import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

LANES = 4
STEPS_MAX = 64


@cocotb.test()
async def trim_search(dut):
    settings = json.loads(os.environ["TRIM_SEARCH"])
    tables = settings["counts"]
    width = int(settings["width"])
    assert tables and all(len(table) == 64 for table in tables), "a count table per seed, 64 codes each"
    cocotb.start_soon(Clock(dut.clk_i, 8, unit="ns").start())
    codes, fails = [], []

    for first in range(0, len(tables), LANES):
        group = tables[first:first + LANES]
        lanes = group + [group[-1]] * (LANES - len(group))

        # reset, then start the search
        dut.rst_ni.value = 0
        dut.active_i.value = 0
        dut.measured_i.value = 0
        dut.ones_i.value = 0
        await ClockCycles(dut.clk_i, 2)
        dut.rst_ni.value = 1
        await FallingEdge(dut.clk_i)
        dut.active_i.value = 1

        # answer each measure request with the counts at the codes it applies
        for _ in range(STEPS_MAX):
            await FallingEdge(dut.clk_i)
            dut.measured_i.value = 0
            if dut.done_o.value:
                break
            if dut.measure_o.value:
                trim = dut.trim_o.value.to_unsigned()
                packed = 0
                for lane, table in enumerate(lanes):
                    count = table[(trim >> (6 * lane)) & 0x3F]
                    assert count >= 0, f"code {(trim >> (6 * lane)) & 0x3F} of a sign that was not measured"
                    packed |= count << (width * lane)
                dut.ones_i.value = packed
                dut.measured_i.value = 1
        else:
            assert False, f"no done_o within {STEPS_MAX} cycles"

        trim = dut.trim_o.value.to_unsigned()
        fail = dut.cal_fail_o.value.to_unsigned()
        for lane in range(len(group)):
            codes.append((trim >> (6 * lane)) & 0x3F)
            fails.append((fail >> lane) & 1)
        dut.active_i.value = 0

    with open(settings["out"], "w") as handle:
        json.dump({"codes": codes, "cal_fail": fails}, handle)
