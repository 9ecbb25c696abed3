# -----------------------------------------------------------------------------
# loop_harness.py    control logic closed around the loop model
# -----------------------------------------------------------------------------

import heapq
from bisect import bisect_left
from dataclasses import dataclass, field

from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from alfa_lanes import calibration
from model.params import load_parameters
from model.plant import Plant

# timing, in ps
PERIOD_PS       = 20_000
HALF_PS         = PERIOD_PS // 2
READ_DELAY_PS   = 1
FDIV_PULSE_PS   = 2_000
FDIV_SPACING_PS = FDIV_PULSE_PS + 1_000
SCLK_HALF_PS    = 50_000
FRAME_GAP_PS    = 100_000
FRAME_DONE_PS   = 160_000

# An odd lead keeps every serial edge off the reference edges.
FRAME_LEAD_PS   = 5_003

# The count that the sequencer stores at a rising edge was sampled on the falling
# edge 1.5 cycles before (falling-edge sample, then a second flop).
COUNT_LAG_PS    = 30_000

# register map
ADDR_CONTROL    = 0
ADDR_DIVIDER    = 1
ADDR_MANUAL     = 2
ADDR_STATUS     = 3
ADDR_TRIM_INDEX = 4
ADDR_TRIM_LIMIT = 5
ADDR_COUNT_LOW  = 6
ADDR_COUNT_HIGH = 7

START  = 0x1
CLEAR  = 0x2
MANUAL = 0x4

TAP_LOW, TAP_MID, TAP_HIGH = 0, 1, 2


class BenchError(RuntimeError):
    """The bench could not drive or read the design as intended."""


class ReplayMismatch(RuntimeError):
    """The RTL measured other bands than the calibration rules ask for."""


# -----------------------------------------------------------------------------
# observed outputs
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Controls:
    en_bias:    int
    en_ring:    int
    en_pump:    int
    en_force:   int
    force_sel:  int
    band:       int
    pump:       int
    p:          int
    s:          int
    locked:     int
    lock_lost:  int
    cal_error:  int
    trim_error: int

    @classmethod
    def from_bits(cls, bits):
        return cls(en_bias=bits >> 20 & 1, en_ring=bits >> 19 & 1, en_pump=bits >> 18 & 1,
                   en_force=bits >> 17 & 1, force_sel=bits >> 15 & 3, band=bits >> 12 & 7,
                   pump=bits >> 9 & 7, p=bits >> 6 & 7, s=bits >> 4 & 3, locked=bits >> 3 & 1,
                   lock_lost=bits >> 2 & 1, cal_error=bits >> 1 & 1, trim_error=bits & 1)


@dataclass(frozen=True)
class Window:
    cycle:  int
    end_ps: int
    trim:   bool
    tap:    int
    band:   int
    count:  int

    @property
    def cycles(self):
        return calibration.TRIM_CYCLES if self.trim else calibration.SEARCH_CYCLES


@dataclass
class Transfer:
    bits:  int
    done:  bool = False
    miso:  list = field(default_factory=list)

    @property
    def data(self):
        """The twelve bits returned after the address."""
        if len(self.miso) != 16:
            raise BenchError(f"read frame returned {len(self.miso)} bits")
        value = 0
        for bit in self.miso[4:]:
            value = value << 1 | bit
        return value


class Expectations:
    """Named checks of one case; the case fails once, at the end, if any failed."""

    def __init__(self, log):
        self.log = log
        self.failed = []

    def check(self, name, passed, detail=""):
        if not passed:
            self.failed.append(f"{name}: {detail}" if detail else name)
            self.log.error("expectation failed: %s %s", name, detail)
        return passed

    def finish(self):
        assert not self.failed, "; ".join(self.failed)


# -----------------------------------------------------------------------------
# loop
# -----------------------------------------------------------------------------

class Loop:
    """The RTL and the plant, one reference period a step, with SPI frames queued in between.

    rst_n is asserted from construction until reset() releases it.
    """

    def __init__(self, dut, corner="tt", faults=()):
        self.dut = dut
        self.corner = corner
        self.plant = Plant(load_parameters(corner), faults=set(faults))
        self.queue = []
        self.order = 0
        self.now = round(get_sim_time("ps"))
        self.next_edge = (self.now // PERIOD_PS + 1) * PERIOD_PS
        self.spi_free_ps = self.now
        self.cycle = 0
        self.bits = None
        self.controls = None
        self.trace = []
        self.edges = []
        self.windows = []
        self.strobe = None

        dut.clk_ref.value = 0
        dut.rst_n.value = 0
        dut.spi_csb.value = 1
        dut.spi_sclk.value = 0
        dut.spi_mosi.value = 0
        dut.fdiv.value = 0

    # event queue
    def push(self, time_ps, action, value=None):
        heapq.heappush(self.queue, (time_ps, self.order, action, value))
        self.order += 1

    async def advance(self, until_ps):
        while self.queue and self.queue[0][0] < until_ps:
            time_ps, _, action, value = heapq.heappop(self.queue)
            if time_ps > self.now:
                await Timer(time_ps - self.now, "ps")
                self.now = time_ps
            if callable(action):
                action()
            else:
                action.value = value
        if until_ps > self.now:
            await Timer(until_ps - self.now, "ps")
            self.now = until_ps

    # one reference period
    async def step(self):
        edge = self.next_edge
        await self.advance(edge)
        self.dut.clk_ref.value = 1
        await self.advance(edge + READ_DELAY_PS)
        self.observe(edge)
        self.push(edge + HALF_PS, self.dut.clk_ref, 0)
        self.next_edge = edge + PERIOD_PS
        self.cycle += 1

    def observe(self, edge):
        try:
            bits = self.dut.controls.value.to_unsigned()
            window = self.dut.window.value.to_unsigned()
        except ValueError:
            raise BenchError(f"unknown output at cycle {self.cycle}: {self.dut.controls.value}") from None

        if bits != self.bits:
            self.bits = bits
            self.controls = Controls.from_bits(bits)
            plant, controls = self.plant, self.controls
            plant.en_bias, plant.en_ring, plant.en_pump = controls.en_bias, controls.en_ring, controls.en_pump
            plant.force, plant.force_sel = controls.en_force, controls.force_sel
            plant.band, plant.pump_code = controls.band, controls.pump
            plant.p, plant.s = controls.p, controls.s
        self.trace.append(bits)

        strobe = window >> 16
        if self.strobe is not None and strobe != self.strobe:
            self.windows.append(Window(cycle=self.cycle, end_ps=edge, trim=bool(window >> 15 & 1),
                                       tap=window >> 13 & 3, band=window >> 10 & 7,
                                       count=window & 0x3FF))
        self.strobe = strobe

        for offset in self.plant.step():
            time_ps = edge + round(offset * 1e12)
            time_ps = max(time_ps, edge + READ_DELAY_PS + 1)
            # keep edges off the clock edges so that every sample is unambiguous
            if time_ps % HALF_PS == 0:
                time_ps += 1
            if self.edges and time_ps < self.edges[-1] + FDIV_SPACING_PS:
                raise BenchError(f"fdiv edges {time_ps - self.edges[-1]} ps apart at cycle {self.cycle}")
            self.edges.append(time_ps)
            self.push(time_ps, self.dut.fdiv, 1)
            self.push(time_ps + FDIV_PULSE_PS, self.dut.fdiv, 0)

    @property
    def latest(self):
        """Index of the last observed cycle."""
        return self.cycle - 1

    async def run(self, cycles, until=None):
        """Run up to CYCLES periods; True once UNTIL(self) holds."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    async def reset(self):
        """Reset, held from construction, released between clock edges."""
        await self.run(4)
        self.push(self.next_edge + 7_000, self.dut.rst_n, 1)
        await self.run(4)

    # serial frames
    def frame(self, word, bits=16, cut_after=None):
        """Queue one SPI mode 0 frame of BITS bits, MSB first; csb rises after CUT_AFTER bits.

        Frames queued back to back leave csb high for FRAME_GAP_PS, the shortest
        gap that the logic allows.
        """
        transfer = Transfer(bits=bits)
        sent = bits if cut_after is None else cut_after
        start = max(self.now, self.spi_free_ps) + FRAME_LEAD_PS
        self.push(start, self.dut.spi_csb, 0)
        for index in range(sent):
            rise = start + (2 * index + 1) * SCLK_HALF_PS
            self.push(start + 2 * index * SCLK_HALF_PS, self.dut.spi_mosi, word >> (bits - 1 - index) & 1)
            self.push(rise, lambda: transfer.miso.append(int(self.dut.spi_miso.value)))
            self.push(rise, self.dut.spi_sclk, 1)
            self.push(rise + SCLK_HALF_PS, self.dut.spi_sclk, 0)
        close = start + (2 * sent + 1) * SCLK_HALF_PS
        self.push(close, self.dut.spi_csb, 1)
        self.push(close, self.dut.spi_mosi, 0)
        self.push(close + FRAME_DONE_PS, lambda: setattr(transfer, "done", True))
        self.spi_free_ps = close + FRAME_GAP_PS
        return transfer

    async def transfer(self, word, bits=16, cut_after=None):
        transfer = self.frame(word, bits, cut_after)
        cycles = (self.spi_free_ps - self.now + FRAME_DONE_PS) // PERIOD_PS + 10
        if not await self.run(cycles, until=lambda loop: transfer.done):
            raise BenchError("SPI frame did not finish")
        return transfer

    async def write(self, address, data):
        await self.transfer(1 << 15 | address << 12 | data & 0xFFF)

    async def read(self, address):
        transfer = await self.transfer(address << 12)
        return transfer.data

    # trace queries
    def first_cycle(self, name, since=0, value=1):
        """First cycle from SINCE on at which output NAME equals VALUE."""
        for index in range(since, len(self.trace)):
            if getattr(Controls.from_bits(self.trace[index]), name) == value:
                return index
        return None

    def controls_at(self, cycle):
        return Controls.from_bits(self.trace[cycle])

    def edges_between(self, begin_ps, end_ps):
        return bisect_left(self.edges, end_ps) - bisect_left(self.edges, begin_ps)

    def window_edges(self, window):
        """fdiv edges that the bench itself drove inside the window that the RTL sampled."""
        end = window.end_ps - COUNT_LAG_PS
        return self.edges_between(end - window.cycles * PERIOD_PS, end)

    def edge_ps(self, cycle):
        """Time of the rising reference edge of CYCLE."""
        return self.next_edge - (self.cycle - cycle) * PERIOD_PS

    # expected calibration
    def replay(self, since):
        """The calibration rules on the bench's own counts of the windows after SINCE."""
        windows = self.windows[since:]
        search = [(window.band, self.window_edges(window)) for window in windows if not window.trim]
        trims = [window for window in windows if window.trim]
        pairs = [(low.band, self.window_edges(low), self.window_edges(high))
                 for low, high in zip(trims[0::2], trims[1::2])]
        for low, high in zip(trims[0::2], trims[1::2]):
            if (low.tap, high.tap, high.band) != (TAP_LOW, TAP_HIGH, low.band):
                raise ReplayMismatch(f"trim at cycle {low.cycle}: taps {low.tap}, {high.tap}, "
                                     f"bands {low.band}, {high.band}")
        asked, trim_asked = [], []

        def search_count(band):
            asked.append(band)
            if len(asked) <= 3:
                measured = search[len(asked) - 1:len(asked)]
                if not measured or measured[0][0] != band:
                    raise ReplayMismatch(f"search step {len(asked)} wants band {band}, RTL measured {measured}")
                return measured[0][1]
            for measured, count in reversed(search[2:4]):
                if measured == band:
                    return count
            raise ReplayMismatch(f"final comparison wants band {band}, RTL measured {search}")

        def trim_counts(band):
            trim_asked.append(band)
            if len(pairs) < len(trim_asked) or pairs[len(trim_asked) - 1][0] != band:
                raise ReplayMismatch(f"trim {len(trim_asked)} wants band {band}, RTL trimmed {pairs}")
            return pairs[len(trim_asked) - 1][1:]

        try:
            outcome = calibration.calibrate(search_count, trim_counts)
        except (calibration.CalibrationError, calibration.TrimError) as error:
            outcome = error
        expected_search = 3 if len(asked) > 3 and asked[3] == calibration.BANDS - 1 else 4
        if len(search) != expected_search or len(pairs) != len(trim_asked) or len(trims) % 2:
            raise ReplayMismatch(f"RTL measured {len(search)} search and {len(trims)} trim windows "
                                 f"where the rules ask for {expected_search} and {2 * len(trim_asked)}")
        return outcome
