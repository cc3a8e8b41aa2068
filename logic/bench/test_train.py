"""Training from reset to lock and tracking, the run that model/train.py asks for."""
import json
import math
from pathlib import Path

import cocotb

import closed_loop
from model import loop


@cocotb.test()
async def train(dut):
    settings = closed_loop.setting("LOOP_TRAIN")
    blocks = loop.load(settings["parameters"])
    bench = closed_loop.Bench(dut, blocks, settings["tx_ppm"], seed=settings.get("seed", 1))
    result = await closed_loop.train(bench, track_bits=settings.get("track_bits", 100_000))
    result["parameters"] = str(settings["parameters"])
    Path(settings["result"]).write_text(json.dumps(result, indent=1) + "\n")
    assert result["locked"], "never locked"
    assert math.isfinite(result["lock_time_us"])
