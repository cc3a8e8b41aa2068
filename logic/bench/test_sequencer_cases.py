"""Cases of rx_sequencer alone, answered by a stand-in lane, for the retry count over long spells."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

# states of the sequencer
RESET, TRACK, ERROR = 1, 7, 8
PERIOD_NS = 8
RETRY_CLEAR = 125_000
BACKOFF = 12_500


class Lane:
    """Answers the sequencer as a lane that locks at every step, once a falling edge."""

    def __init__(self, dut):
        self.dut = dut
        self.answering = True
        self.vhigh = 0
        self.cycle = 0
        for name in ("sig_i", "vlow_i", "vhigh_i", "band_done_i", "trim_done_i", "fb_valid_i",
                     "slow_valid_i", "fast_valid_i"):
            getattr(dut, name).value = 0
        dut.fb_count_i.value = 256
        dut.slow_count_i.value = 4096
        dut.fast_count_i.value = 512
        dut.start_i.value = 1
        dut.rst_ni.value = 0
        cocotb.start_soon(Clock(dut.clk_i, PERIOD_NS, unit="ns").start())
        cocotb.start_soon(self.answer())

    async def answer(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_i)
            self.cycle += 1
            quiet = not self.answering
            dut.sig_i.value = 1
            dut.vhigh_i.value = self.vhigh
            dut.band_done_i.value = int(not quiet and bool(dut.band_active_o.value) and self.cycle % 40 == 0)
            dut.trim_done_i.value = int(not quiet and bool(dut.trim_active_o.value) and self.cycle % 40 == 0)
            dut.fb_valid_i.value = int(not quiet and self.cycle % 8 == 0)
            dut.slow_valid_i.value = int(not quiet and self.cycle % 16 == 0)
            dut.fast_valid_i.value = int(not quiet and self.cycle % 8 == 0)

    @property
    def state(self):
        return self.dut.state_o.value.to_unsigned()

    @property
    def retries(self):
        return self.dut.retries_q.value.to_unsigned()

    async def until(self, state, cycles=2_000):
        for _ in range(cycles):
            await FallingEdge(self.dut.clk_i)
            if self.state == state:
                return
        assert False, f"state {state} not reached within {cycles} cycles (state {self.state})"

    async def start(self):
        await Timer(4 * PERIOD_NS, "ns")
        self.dut.rst_ni.value = 1
        await self.until(TRACK)

    async def window_restart(self):
        """vhigh until the sequencer leaves Track; the state it goes to."""
        self.vhigh = 1
        for _ in range(40):
            await FallingEdge(self.dut.clk_i)
            if self.state != TRACK:
                break
        self.vhigh = 0
        return self.state


@cocotb.test()
async def window_restarts_give_up(dut):
    lane = Lane(dut)
    await lane.start()
    for retries in (1, 2):
        assert await lane.window_restart() == RESET
        assert lane.retries == retries
        await lane.until(TRACK)
    assert await lane.window_restart() == ERROR, "a third window restart soon after lock does not give up"
    start = lane.cycle
    await lane.until(RESET, BACKOFF + 10)
    dut._log.info(f"back-off {lane.cycle - start} cycles")
    assert abs(lane.cycle - start - BACKOFF) <= 2
    assert lane.retries == 0


@cocotb.test()
async def retries_clear_after_tracking(dut):
    lane = Lane(dut)
    await lane.start()
    for retries in (1, 2):
        assert await lane.window_restart() == RESET
        await lane.until(TRACK)
    assert lane.retries == 2

    # a quiet lane that tracks, for just under the clearing time and then just over it
    lane.answering = False
    await Timer((RETRY_CLEAR - 50) * PERIOD_NS, "ns")
    assert lane.state == TRACK and lane.retries == 2, "retries cleared before 1 ms of tracking"
    await Timer(100 * PERIOD_NS, "ns")
    assert lane.state == TRACK and lane.retries == 0, "retries not cleared after 1 ms of tracking"
    lane.answering = True
    assert await lane.window_restart() == RESET, "a restart after 1 ms of tracking gives up"
    assert lane.retries == 1
