"""The loop model closed around rx_logic in loop_harness, one reference cycle at a time."""
import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Edge, First, RisingEdge
from cocotb.utils import get_sim_time

from model import loop

FAR_END = {"prbs7": 0, "traffic": 1, "idle": 2}
VCO_PERIOD_FS = 250_000
REFERENCE_PERIOD_PS = 8_000
AVERAGE_CYCLES = 64
TRACE_COLUMNS = ("cycle", "state", "band", "hold_mid", "sel_bb", "cal", "div_rst", "vctrl_v",
                 "frequency_error_ppm", "pfd_error_ps", "edge_error_ps")

# sequencer states
RESET, BAND, PFD, TRIM, HANDOVER, DATA_LOCK, TRACK, ERROR = range(1, 9)

# registers of rx_logic (word addresses)
CONTROL = 0x0
OVERRIDE = 0x1
TRIM_OVERRIDE = 0x2
COMMAND = 0x3
STATUS = 0x4
PRBS_ERRORS = 0x6


def setting(name):
    """This run's settings, a JSON object in the environment variable of that name."""
    text = os.environ.get(name)
    if text is None:
        raise RuntimeError(f"{name} is not set")
    return json.loads(text)


def trace_file():
    """The file LOOP_TRACE names for a trace of the training run, or None without it."""
    text = os.environ.get("LOOP_TRACE")
    return None if text is None else json.loads(text)


def applied(handle):
    value = handle.value
    return value.to_signed() if value.is_resolvable else 0


class Bench:
    """Steps the loop model on every rising ref edge under the logic's outputs and drives the lane's signals."""

    def __init__(self, dut, blocks, tx_ppm, seed=1, offsets=(0.0, 0.0, 0.0, 0.0)):
        self.dut = dut
        self.model = loop.Loop(blocks, tx_ppm, seed=seed, offsets=offsets)
        self.cycle = 0
        self.reset_cycle = 0
        # The harness keeps its slip and error counts from one test to the next.
        self.slip_total = applied(dut.slip_applied_q)
        self.flip_total = applied(dut.flip_applied_q)
        self.last = None
        self.periods = []
        self.controls = loop.Controls()
        self.locked = False
        self.handover = None
        self.trace = None
        self.forced = {}
        self.state = None
        self.states = []
        self.pump_changes = []
        cocotb.start_soon(self.watch_pump())
        dut.rst_ni.value = 0
        dut.vco_period_fs_i.value = VCO_PERIOD_FS
        dut.far_end_i.value = FAR_END["prbs7"]
        dut.slip_total_i.value = self.slip_total & 0xFFFFFFFF
        dut.flip_total_i.value = self.flip_total & 0xFFFFFFFF
        dut.one_probability_i.value = 0
        for name in ("sig_i", "vlow_i", "vhigh_i", "psel_i", "penable_i", "pwrite_i", "paddr_i", "pwdata_i"):
            getattr(dut, name).value = 0

    # one reference cycle
    def read(self):
        dut = self.dut
        return loop.Controls(band=dut.band_o.value.to_unsigned(), hold_mid=bool(dut.hold_mid_o.value),
                             sel_bb=bool(dut.sel_bb_o.value), icp=dut.icp_o.value.to_unsigned(),
                             cal=bool(dut.cal_o.value), trim=dut.trim_o.value.to_unsigned(),
                             div_rst=bool(dut.div_rst_o.value))

    def tick(self):
        dut = self.dut
        controls = self.read()
        state = dut.u_rx_logic.state.value
        state = state.to_unsigned() if state.is_resolvable else None
        if state != self.state:
            self.states.append((self.cycle, state))
            self.state = state
        was_bang_bang = self.controls.sel_bb
        self.controls = controls
        self.locked = bool(dut.locked_o.value)
        if controls.sel_bb and not was_bang_bang and self.handover is None:
            self.handover = self.frequency_error()
        edges = len(self.model.edge_phases)
        result = self.model.step(controls)
        self.last = result
        self.periods = self.periods[-(AVERAGE_CYCLES - 1):] + [result.vco_period]
        if self.trace is not None:
            self.record(controls, edges)
        # Far off frequency the bits mean nothing, so the harness need not catch up every slip.
        self.slip_total += max(-64, min(64, result.slips))
        self.flip_total += result.errors
        dut.vco_period_fs_i.value = int(round(result.vco_period * 1e15))
        dut.far_end_i.value = FAR_END[self.model.far_end]
        dut.slip_total_i.value = self.slip_total & 0xFFFFFFFF
        dut.flip_total_i.value = self.flip_total & 0xFFFFFFFF
        packed = 0
        for i, probability in enumerate(result.one_probability):
            packed |= int(round(probability * 65536)) << (17 * i)
        dut.one_probability_i.value = packed
        dut.sig_i.value = int(self.forced.get("sig", result.sig))
        dut.vlow_i.value = int(self.forced.get("vlow", result.vlow))
        dut.vhigh_i.value = int(self.forced.get("vhigh", result.vhigh))
        self.cycle += 1

    async def run(self, cycles, until=None):
        """Run up to a number of reference cycles; True as soon as until(bench) holds."""
        for _ in range(cycles):
            await RisingEdge(self.dut.ref_clk_o)
            self.tick()
            if until is not None and until(self):
                return True
        return False

    async def reset(self, cycles=8):
        self.dut.rst_ni.value = 0
        await self.run(cycles)
        self.dut.rst_ni.value = 1
        self.reset_cycle = self.cycle
        self.handover = None
        self.state = None
        self.states = []
        self.pump_changes = []

    async def watch_pump(self):
        """Record each change of sel_bb or icp as (time in ps, ref level after it)."""
        dut = self.dut
        while True:
            await First(Edge(dut.sel_bb_o), Edge(dut.icp_o))
            self.pump_changes.append((get_sim_time("ps"), int(dut.ref_clk_o.value)))

    def pump_changes_off_falling_edge(self):
        # The reference starts low and toggles every half period, so falling edges fall on whole periods.
        return [(time, level) for time, level in self.pump_changes
                if level != 0 or round(time) % REFERENCE_PERIOD_PS != 0]

    def spells(self, state):
        """(first cycle, length in cycles) of each stay in a state since the reset."""
        found = []
        marks = self.states + [(self.cycle, None)]
        for (start, value), (stop, _) in zip(marks, marks[1:]):
            if value == state:
                found.append((start, stop - start))
        return found

    # trace
    def record(self, controls, edges):
        model = self.model
        state = self.dut.u_rx_logic.state.value
        self.trace.append([self.cycle, state.to_unsigned() if state.is_resolvable else None,
                           controls.band, int(controls.hold_mid), int(controls.sel_bb), int(controls.cal),
                           int(controls.div_rst), model.vctrl, self.frequency_error(),
                           self.pfd_error(controls), self.edge_error(edges)])

    def pfd_error(self, controls):
        """Feedback edge less the ref edge that ends the cycle, in ps, while the PFD drives the pump."""
        model = self.model
        if controls.hold_mid or controls.sel_bb or model.divider_start is None:
            return None
        done = ((model.phase - model.divider_start) / loop.DIVIDE) % 1.0
        return -(done - round(done)) * loop.DIVIDE / model.frequency(controls.band) * 1e12

    def edge_error(self, edges):
        """Mean edge sample less the data crossing over the cycle, in ps, while the bang-bang loop runs."""
        recent = self.model.edge_phases[edges:]
        return sum(recent) / len(recent) * 1e12 if recent else None

    def write_trace(self, path):
        columns = {name: [row[index] for row in self.trace] for index, name in enumerate(TRACE_COLUMNS)}
        Path(path).write_text(json.dumps({
            "generated": "written by logic/bench/closed_loop.py for LOOP_TRACE",
            "reference_period_s": loop.REFERENCE_PERIOD, "reset_cycle": self.reset_cycle,
            "tx_ppm": self.model.tx_ppm, "columns": columns}) + "\n")

    # register port
    async def write_register(self, address, data):
        dut = self.dut
        dut.psel_i.value = 1
        dut.penable_i.value = 0
        dut.pwrite_i.value = 1
        dut.paddr_i.value = address
        dut.pwdata_i.value = data
        await self.run(1)
        dut.penable_i.value = 1
        await self.run(16, until=lambda bench: bool(bench.dut.pready_o.value))
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        dut.pwrite_i.value = 0

    async def read_register(self, address):
        dut = self.dut
        dut.psel_i.value = 1
        dut.penable_i.value = 0
        dut.pwrite_i.value = 0
        dut.paddr_i.value = address
        await self.run(1)
        dut.penable_i.value = 1
        await self.run(1)
        data = dut.prdata_o.value.to_unsigned()
        dut.psel_i.value = 0
        dut.penable_i.value = 0
        return data

    async def rtl_errors(self):
        return await self.read_register(PRBS_ERRORS)

    async def clear_rtl_errors(self):
        # The clear crosses into the word domain and the count crosses back, so wait a little.
        await self.write_register(COMMAND, 1)
        await self.run(16)

    # figures
    @property
    def microseconds(self):
        return (self.cycle - self.reset_cycle) * loop.REFERENCE_PERIOD * 1e6

    def frequency_error(self):
        """VCO against the far end's rate, in ppm."""
        far_end = 1 / (4 * self.model.unit_tx)
        return (self.model.frequency(self.controls.band) / far_end - 1) * 1e6

    def mean_vco_error(self):
        """VCO against 4.0 GHz over the last reference cycles, in ppm.

        The ring's walk moves the frequency a few hundred ppm from one cycle to the next, so a
        frequency read from vctrl at one instant says little about the rate the PFD holds."""
        if not self.periods:
            return float("nan")
        cycles = sum(1 / period for period in self.periods) / len(self.periods)
        return (cycles / loop.TARGET_HZ - 1) * 1e6

    def band_error(self, band):
        """Picked band at vmid against 4.0 GHz, in ppm."""
        blocks = self.model.blocks
        return (blocks.vco_frequency(band, blocks.vco_vmid) / loop.TARGET_HZ - 1) * 1e6

    def trim_codes(self):
        codes = []
        for i in range(4):
            sign, magnitude = loop.decode_trim((self.controls.trim >> (6 * i)) & 0x3F)
            codes.append(f"{sign}{magnitude}")
        return codes


async def train(bench, track_bits=100_000, lock_cycles=12_500):
    """From reset to locked_o, then track at least track_bits bits; the figures of the run."""
    trace = trace_file()
    if trace is not None:
        bench.trace = []
    await bench.reset()
    locked = await bench.run(lock_cycles, until=lambda b: b.locked)
    lock_time = bench.microseconds if locked else float("nan")
    result = {"locked": locked, "lock_time_us": lock_time, "lock_run_us": bench.microseconds}
    if locked:
        await bench.clear_rtl_errors()
        bench.model.counting = True
        track_cycles = 2 * track_bits // 128 + 100
        await bench.run(track_cycles, until=lambda b: b.model.bits >= track_bits)
        result["rtl_errors"] = await bench.rtl_errors()
        result["still_locked"] = bench.locked
    model = bench.model
    band = bench.controls.band
    result.update({
        "bits": model.bits, "errors": model.errors,
        "band": band, "band_error_ppm": bench.band_error(band), "icp": bench.controls.icp,
        "start_error_ppm": bench.handover,
        "vctrl_v": model.vctrl,
        "trim": bench.trim_codes(),
        "cal_fail": bench.dut.cal_fail_o.value.to_unsigned(),
        "sampling_phase_ps": model.sampling_phase() * 1e12,
        "sampling_position_ui": model.sampling_position(),
        "sampling_rms_ps": model.sampling_spread() * 1e12,
        "dither_ps": model.dither() * 1e12,
        "tx_ppm": model.tx_ppm,
        "assumed": {name: value for name, (value, _) in loop.assumptions().items() if value is not None},
    })
    if trace is not None:
        bench.write_trace(trace)
    return result
