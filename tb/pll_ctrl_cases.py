# -----------------------------------------------------------------------------
# pll_ctrl_cases.py    self-checking cases around the loop model
# -----------------------------------------------------------------------------

from dataclasses import replace

import cocotb

from alfa_lanes import calibration
from loop_harness import (ADDR_CONTROL, ADDR_COUNT_HIGH, ADDR_COUNT_LOW, ADDR_DIVIDER,
                          ADDR_MANUAL, ADDR_STATUS, ADDR_TRIM_INDEX, ADDR_TRIM_LIMIT, CLEAR,
                          COUNT_LAG_PS, MANUAL, PERIOD_PS, START, TAP_HIGH, TAP_LOW, TAP_MID,
                          Expectations, Loop, ReplayMismatch)

CORNERS          = ("tt", "ss", "ff")
DIVIDERS         = (12, 13, 14, 15, 16)
COLD_START_S     = 30e-6
COLD_START_LIMIT = round(COLD_START_S * calibration.REFERENCE_HZ)
RUN_LIMIT        = 2_500
HOLD_CYCLES      = 4 * calibration.LOCK_CYCLES


def divider_codes(divider):
    return (4, 0) if divider == 16 else (3, divider - 12)


def settled(loop):
    controls = loop.controls
    return bool(controls.locked or controls.cal_error or controls.trim_error)


# -----------------------------------------------------------------------------
# shared checks
# -----------------------------------------------------------------------------

def lock_windows(loop, release, end):
    """The bench's own count in each 32-cycle window of the lock detector from RELEASE to END."""
    windows = []
    for window_end in range(release + calibration.LOCK_CYCLES, end + 1, calibration.LOCK_CYCLES):
        begin = loop.edge_ps(window_end - calibration.LOCK_CYCLES) - COUNT_LAG_PS
        windows.append((window_end, loop.edges_between(begin, begin + calibration.LOCK_CYCLES * PERIOD_PS)))
    return windows


def expected_lock_cycle(windows):
    run = 0
    for window_end, count in windows:
        run = run + 1 if count == calibration.LOCK_CYCLES else 0
        if run == calibration.LOCK_WINDOWS:
            return window_end
    return None


def check_windows(loop, expect, since_window):
    """Every RTL count equals the bench's, and band and tap held through each window and its wait."""
    for window in loop.windows[since_window:]:
        bench = loop.window_edges(window)
        expect.check("window count", window.count == bench,
                     f"cycle {window.cycle}: RTL {window.count}, bench {bench}")
        wait = calibration.TAP_WAIT if window.trim else calibration.BAND_WAIT
        first = window.cycle - window.cycles - wait - 2
        held = {(item.band, item.force_sel) for item in map(loop.controls_at, range(first, window.cycle - 1))}
        expect.check("window settings held", held == {(window.band, window.tap)},
                     f"cycle {window.cycle}: {sorted(held)} against band {window.band}, tap {window.tap}")
        expected_tap = ({TAP_LOW, TAP_HIGH} if window.trim else {TAP_MID})
        expect.check("window tap", window.tap in expected_tap, f"cycle {window.cycle}: tap {window.tap}")


def check_sequence(loop, expect, start_cycle, since_window, released):
    """Bias and ring waits from a cold start, and a one-cycle release after the mid-tap wait."""
    cold = start_cycle > 0 and not loop.controls_at(start_cycle - 1).en_bias
    bias = loop.first_cycle("en_bias", start_cycle)
    ring = loop.first_cycle("en_ring", start_cycle)
    if cold and bias == start_cycle and ring is not None:
        expect.check("bias wait", ring - bias >= calibration.BIAS_WAIT, f"en_ring {ring - bias} cycles after en_bias")
        first = loop.windows[since_window] if len(loop.windows) > since_window else None
        if first is not None:
            search_start = first.cycle - first.cycles - calibration.BAND_WAIT - 2
            expect.check("ring wait", search_start - ring >= calibration.RING_WAIT,
                         f"search from {search_start - ring} cycles after en_ring")
    if released is None:
        return
    before = [loop.controls_at(cycle) for cycle in range(released - calibration.TAP_WAIT, released)]
    expect.check("mid tap before release", all(item.en_force and item.force_sel == TAP_MID and not item.en_pump
                                               for item in before))
    after = loop.controls_at(released)
    expect.check("release in one cycle", after.en_pump and not after.en_force, str(after))


def check_calibration(loop, expect, divider, start_cycle, since_window, product=None):
    """Flags, codes and lock of one calibration against the rules replayed on the bench's counts."""
    controls = loop.controls
    try:
        outcome = loop.replay(since_window)
    except ReplayMismatch as mismatch:
        expect.check("search and trim order", False, str(mismatch))
        return None
    check_windows(loop, expect, since_window)

    if product is not None and isinstance(outcome, calibration.Calibration):
        try:
            outcome = replace(outcome, pump_code=calibration.pump_code(outcome.count_low,
                                                                        outcome.count_high, product))
        except calibration.TrimError as error:
            outcome = error

    p, s = divider_codes(divider)
    expect.check("divider codes", (controls.p, controls.s) == (p, s), f"p {controls.p}, s {controls.s}")

    released = loop.first_cycle("en_pump", start_cycle)
    check_sequence(loop, expect, start_cycle, since_window, released)
    loop.dut._log.info("rules on the bench's counts: %r", outcome)
    if isinstance(outcome, calibration.Calibration):
        expect.check("no error flag", not (controls.cal_error or controls.trim_error),
                     f"cal_error {controls.cal_error}, trim_error {controls.trim_error}")
        expect.check("band", controls.band == outcome.band, f"RTL {controls.band}, rules {outcome.band}")
        expect.check("pump code", controls.pump == outcome.pump_code,
                     f"RTL {controls.pump}, rules {outcome.pump_code}")
        locked = loop.first_cycle("locked", start_cycle)
        expect.check("locked", locked is not None, f"not locked after {loop.cycle - start_cycle} cycles")
        if locked is None or released is None:
            return outcome
        expect.check("lock time", locked - start_cycle <= COLD_START_LIMIT,
                     f"{(locked - start_cycle) * PERIOD_PS / 1e6:.2f} us")
        windows = lock_windows(loop, released, locked)
        expected = expected_lock_cycle(windows)
        expect.check("lock flag", expected == locked,
                     f"RTL locked at cycle {locked}, bench expects {expected} from {windows[-10:]}, released {released}, start {start_cycle}")
        loop.log_lock = (locked - start_cycle) * PERIOD_PS / 1e6
    else:
        flag = "cal_error" if isinstance(outcome, calibration.CalibrationError) else "trim_error"
        other = "trim_error" if flag == "cal_error" else "cal_error"
        expect.check(flag, getattr(controls, flag) == 1, f"rules: {outcome}")
        expect.check(f"no {other}", getattr(controls, other) == 0)
        expect.check("loop never released", released is None, f"en_pump at cycle {released}")
        expect.check("never locked", loop.first_cycle("locked", start_cycle) is None)
    return outcome


async def hold_lock(loop, expect, cycles=HOLD_CYCLES):
    """Lock stays, and lock_lost stays low, for CYCLES more cycles."""
    since = loop.cycle
    await loop.run(cycles)
    expect.check("lock held", all(item.locked and not item.lock_lost
                                  for item in map(loop.controls_at, range(since, loop.cycle))))


async def check_status(loop, expect, count_low, count_high):
    status = await loop.read(ADDR_STATUS)
    controls = loop.controls
    expected = (controls.pump << 9 | controls.band << 6 | controls.en_pump << 5
                | controls.trim_error << 3 | controls.cal_error << 2 | controls.lock_lost << 1 | controls.locked)
    expect.check("status register", status & ~0x10 == expected, f"read {status:#05x}, outputs {expected:#05x}")
    low = await loop.read(ADDR_COUNT_LOW)
    high = await loop.read(ADDR_COUNT_HIGH)
    expect.check("trim count registers", (low, high) == (count_low, count_high),
                 f"read {low}, {high}; windows {count_low}, {count_high}")


async def cold_start(dut, corner, divider, faults=()):
    """Reset, N, start, and run to lock or an error flag."""
    loop = Loop(dut, corner, faults)
    await loop.reset()
    await loop.write(ADDR_DIVIDER, divider)
    since_window = len(loop.windows)
    await loop.write(ADDR_CONTROL, START)
    start_cycle = loop.first_cycle("en_bias")
    await loop.run(RUN_LIMIT, until=settled)
    return loop, start_cycle, since_window


# -----------------------------------------------------------------------------
# cases
# -----------------------------------------------------------------------------

@cocotb.test()
async def reset_state(dut):
    """Outputs and registers after reset."""
    expect = Expectations(dut._log)
    loop = Loop(dut)
    await loop.reset()
    controls = loop.controls
    expect.check("enables low", (controls.en_bias, controls.en_ring, controls.en_pump) == (0, 0, 0))
    expect.check("mid tap forced", (controls.en_force, controls.force_sel) == (1, TAP_MID))
    expect.check("flags low", (controls.locked, controls.lock_lost, controls.cal_error, controls.trim_error) == (0, 0, 0, 0))
    expect.check("divider 16", (controls.p, controls.s) == (4, 0))

    registers = {address: await loop.read(address)
                 for address in (ADDR_CONTROL, ADDR_DIVIDER, ADDR_MANUAL, ADDR_STATUS, ADDR_COUNT_LOW, ADDR_COUNT_HIGH)}
    expect.check("register defaults", registers == {ADDR_CONTROL: 0, ADDR_DIVIDER: 16, ADDR_MANUAL: 0,
                                                    ADDR_STATUS: 0, ADDR_COUNT_LOW: 0, ADDR_COUNT_HIGH: 0},
                 str(registers))

    limits, floor = calibration.trim_limits()
    table = []
    for index in range(len(limits) + 1):
        await loop.write(ADDR_TRIM_INDEX, index)
        table.append(await loop.read(ADDR_TRIM_LIMIT))
    expect.check("trim table defaults", table == limits + [floor], f"read {table}")
    expect.finish()


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, divider=DIVIDERS)
async def cold_start_lock(dut, corner, divider):
    """Start-up, band search, trim and lock at N, against the rules on the same counts."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, corner, divider)
    outcome = check_calibration(loop, expect, divider, start_cycle, since_window)
    expect.check("calibrates", isinstance(outcome, calibration.Calibration), f"rules: {outcome}")
    if loop.controls.locked:
        await hold_lock(loop, expect)
        trims = [window.count for window in loop.windows[since_window:] if window.trim][-2:]
        if len(trims) == 2:
            await check_status(loop, expect, *trims)
    dut._log.info("%s N=%d: band %d, pump %d, lock %.2f us", corner, divider, loop.controls.band,
                  loop.controls.pump, getattr(loop, "log_lock", float("nan")))
    expect.finish()


@cocotb.test()
async def target_above_last_band(dut):
    """Every band too slow: cal_error from the counts, loop never released."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 16, faults=("slow_bands",))
    outcome = check_calibration(loop, expect, 16, start_cycle, since_window)
    expect.check("rules give cal_error", isinstance(outcome, calibration.CalibrationError), f"rules: {outcome}")
    await loop.run(HOLD_CYCLES)
    expect.check("stays halted", loop.controls.cal_error and not loop.controls.en_pump and not loop.controls.locked)
    expect.finish()


@cocotb.test()
async def target_below_first_band(dut):
    """Every band too fast: cal_error from the counts, loop never released."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 12, faults=("fast_bands",))
    outcome = check_calibration(loop, expect, 12, start_cycle, since_window)
    expect.check("rules give cal_error", isinstance(outcome, calibration.CalibrationError), f"rules: {outcome}")
    await loop.run(HOLD_CYCLES)
    expect.check("stays halted", loop.controls.cal_error and not loop.controls.en_pump and not loop.controls.locked)
    expect.finish()


@cocotb.test()
async def dead_v2i(dut):
    """Frequency deaf to vctrl: an error flag from the counts, never locked."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 16, faults=("dead_v2i",))
    outcome = check_calibration(loop, expect, 16, start_cycle, since_window)
    expect.check("rules give trim_error", isinstance(outcome, calibration.TrimError), f"rules: {outcome}")
    await loop.run(HOLD_CYCLES)
    expect.check("never locked", loop.first_cycle("locked", start_cycle) is None)
    expect.finish()


async def band_move_case(dut, offset):
    """Both trim taps moved near mid + OFFSET for the first trim only, so that its counts miss 128."""
    expect = Expectations(dut._log)
    loop = Loop(dut)
    await loop.reset()
    since_window = len(loop.windows)
    await loop.write(ADDR_CONTROL, START)
    start_cycle = loop.first_cycle("en_bias")

    # The plant reads its taps every step, so they can move for one trim.
    parameters = loop.plant.parameters
    mid = parameters.taps["mid"]
    await loop.run(RUN_LIMIT, until=lambda item: item.controls.force_sel == TAP_LOW or settled(item))
    # The two taps keep a small spread, so the counts still show a live gain.
    loop.plant.parameters = replace(parameters, taps={"low": mid + offset - 0.05, "mid": mid,
                                                      "high": mid + offset + 0.05})
    searched = loop.controls.band
    await loop.run(RUN_LIMIT, until=lambda item: item.controls.band != searched or settled(item))
    loop.plant.parameters = parameters
    await loop.run(RUN_LIMIT, until=settled)

    outcome = check_calibration(loop, expect, 16, start_cycle, since_window)
    trims = [window for window in loop.windows[since_window:] if window.trim]
    expect.check("trimmed twice", len(trims) == 4, f"{len(trims)} trim windows")
    expect.check("moved one band", len(trims) == 4 and trims[2].band - trims[0].band == (1 if offset < 0 else -1),
                 f"bands {[window.band for window in trims]}")
    return expect, outcome


@cocotb.test()
async def band_move_up(dut):
    """Trim counts both below 128: the band moves up once and is trimmed again."""
    expect, _ = await band_move_case(dut, offset=-0.25)
    expect.finish()


@cocotb.test()
async def band_move_down(dut):
    """Trim counts both above 128: the band moves down once and is trimmed again."""
    expect, _ = await band_move_case(dut, offset=0.25)
    expect.finish()


@cocotb.test()
async def railed_short_from_start(dut):
    """A ring that can't reach the target by 2.5 %: what the rules say, and never locked."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 16, faults=("railed_short",))
    outcome = check_calibration(loop, expect, 16, start_cycle, since_window)
    await loop.run(HOLD_CYCLES)
    expect.check("never locked", loop.first_cycle("locked", start_cycle) is None, f"rules: {outcome}")
    expect.finish()


@cocotb.test()
async def railed_short_after_trim(dut):
    """The ring rails 2.5 % short once the loop is released: never locked, no lock flagged."""
    expect = Expectations(dut._log)
    loop = Loop(dut)
    await loop.reset()
    await loop.write(ADDR_CONTROL, START)
    start_cycle = loop.first_cycle("en_bias")

    # The plant reads its fault set every step, so the rail can start at release.
    released = await loop.run(RUN_LIMIT, until=lambda item: item.controls.en_pump or settled(item))
    expect.check("released", released and loop.controls.en_pump == 1, str(loop.controls))
    loop.plant.faults = frozenset({"railed_short"})
    release = loop.latest
    await loop.run(RUN_LIMIT)

    counts = sorted({count for _, count in lock_windows(loop, release, loop.latest)})
    expect.check("short windows", bool(counts) and min(counts) < calibration.LOCK_CYCLES <= max(counts) + 1
                 and max(counts) <= calibration.LOCK_CYCLES, f"counts {counts}")
    expect.check("never locked", loop.first_cycle("locked", start_cycle) is None)
    expect.check("no lock lost", loop.first_cycle("lock_lost", start_cycle) is None)
    expect.finish()


@cocotb.test()
async def divider_write_while_locked(dut):
    """An accepted N write restarts calibration, and the loop locks again at the new N."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 16)
    check_calibration(loop, expect, 16, start_cycle, since_window)

    since_window = len(loop.windows)
    write_cycle = loop.cycle
    await loop.write(ADDR_DIVIDER, 12)
    expect.check("lock drops", not loop.controls.locked and not loop.controls.en_pump, str(loop.controls))
    expect.check("no lock_lost", not loop.controls.lock_lost)
    restart = loop.first_cycle("en_pump", write_cycle, value=0)
    await loop.run(RUN_LIMIT, until=settled)
    check_calibration(loop, expect, 12, restart, since_window)
    expect.finish()


@cocotb.test()
async def divider_write_refused(dut):
    """N outside 12 to 16 is refused, the old N kept and the error bit set, without a restart."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 14)
    check_calibration(loop, expect, 14, start_cycle, since_window)
    locked_from = loop.cycle

    for value in (11, 17, 0, 0xFFF, 0x10C):
        await loop.write(ADDR_DIVIDER, value)
        expect.check(f"N {value} refused", await loop.read(ADDR_DIVIDER) == 14)
        expect.check(f"N {value} error bit", (await loop.read(ADDR_STATUS)) >> 4 & 1 == 1)
    expect.check("divider codes kept", (loop.controls.p, loop.controls.s) == divider_codes(14))
    expect.check("no restart", all(item.locked and item.en_pump
                                   for item in map(loop.controls_at, range(locked_from, loop.cycle))))

    await loop.write(ADDR_CONTROL, CLEAR)
    expect.check("error bit cleared", (await loop.read(ADDR_STATUS)) >> 4 & 1 == 0)
    expect.finish()


@cocotb.test()
async def loss_of_lock(dut):
    """A phase jump drops lock, sets lock_lost and recalibrates to lock again."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 16)
    check_calibration(loop, expect, 16, start_cycle, since_window)
    release = loop.first_cycle("en_pump", start_cycle)
    await loop.run(2 * calibration.LOCK_CYCLES)
    await loop.run(calibration.LOCK_CYCLES,
                   until=lambda item: (item.cycle - release) % calibration.LOCK_CYCLES == calibration.LOCK_CYCLES - 2)

    # Three quarters of a period, two cycles before a lock window closes, moves one
    # edge into that window. The loop pulls the phase back within about 15 cycles,
    # so a jump elsewhere in the window can leave every count at 32.
    loop.plant.disturb(0.75 * PERIOD_PS * 1e-12)
    disturbed = loop.cycle
    await loop.run(3 * calibration.LOCK_CYCLES, until=lambda item: not item.controls.locked)
    dropped = loop.latest
    expect.check("lock drops", not loop.controls.locked, "still locked after the jump")
    expect.check("lock_lost set", loop.controls.lock_lost == 1)
    expect.check("loop reopened", not loop.controls.en_pump and loop.controls.en_force)
    windows = [item for item in lock_windows(loop, release, dropped) if item[0] > disturbed]
    miss = next((end for end, count in windows if count != calibration.LOCK_CYCLES), None)
    expect.check("drop at the first miscount", miss == dropped,
                 f"windows after the jump {windows[:3]}, dropped at {dropped}")

    since_window = len(loop.windows)
    await loop.run(RUN_LIMIT, until=settled)
    check_calibration(loop, expect, 16, dropped, since_window)
    expect.check("lock_lost held", loop.controls.lock_lost == 1)
    await loop.write(ADDR_CONTROL, CLEAR)
    expect.check("lock_lost cleared", loop.controls.lock_lost == 0 and loop.controls.locked == 1)
    expect.finish()


@cocotb.test()
async def serial_frames(dut):
    """Short, long and cut frames change nothing; a whole frame does."""
    expect = Expectations(dut._log)
    loop = Loop(dut)
    await loop.reset()
    await loop.write(ADDR_MANUAL, 0o25)
    expect.check("manual written", await loop.read(ADDR_MANUAL) == 0o25)

    # A long frame ends on a whole valid word, and a short one is a valid word's last bits.
    manual = 1 << 15 | ADDR_MANUAL << 12 | 0o52
    start = 1 << 15 | ADDR_CONTROL << 12 | START
    divider = 1 << 15 | ADDR_DIVIDER << 12 | 12
    bad = [
        ("15 bits", dict(word=manual & 0x7FFF, bits=15)),
        ("17 bits", dict(word=1 << 16 | manual, bits=17)),
        ("cut after 10 bits", dict(word=manual, cut_after=10)),
        ("cut after 15 bits", dict(word=manual, cut_after=15)),
        ("17-bit start", dict(word=1 << 16 | start, bits=17)),
        ("15-bit N", dict(word=divider & 0x7FFF, bits=15)),
    ]
    for name, frame in bad:
        await loop.transfer(**frame)
        expect.check(f"{name}: manual unchanged", await loop.read(ADDR_MANUAL) == 0o25)
        expect.check(f"{name}: N unchanged", await loop.read(ADDR_DIVIDER) == 16)
        expect.check(f"{name}: not started", not loop.controls.en_bias)

    await loop.write(ADDR_MANUAL, 0o52)
    expect.check("whole frame written", await loop.read(ADDR_MANUAL) == 0o52)

    # back to back, csb high for the shortest gap
    loop.frame(1 << 15 | ADDR_MANUAL << 12 | 0o61)
    loop.frame(1 << 15 | ADDR_DIVIDER << 12 | 13)
    reply = await loop.transfer(ADDR_MANUAL << 12)
    expect.check("back-to-back frames", reply.data == 0o61, f"read {reply.data:#o}")
    expect.check("back-to-back divider", await loop.read(ADDR_DIVIDER) == 13)
    expect.finish()


@cocotb.test()
async def manual_codes(dut):
    """Manual mode skips the search and trim, drives the register's codes and locks."""
    expect = Expectations(dut._log)
    loop, start_cycle, since_window = await cold_start(dut, "tt", 16)
    outcome = check_calibration(loop, expect, 16, start_cycle, since_window)
    expect.check("calibrates", isinstance(outcome, calibration.Calibration), f"rules: {outcome}")
    expect.finish()

    await loop.write(ADDR_MANUAL, outcome.pump_code << 3 | outcome.band)
    since_window = len(loop.windows)
    write_cycle = loop.cycle
    await loop.write(ADDR_CONTROL, MANUAL | START)
    restart = loop.first_cycle("en_ring", write_cycle, value=0)
    await loop.run(RUN_LIMIT, until=settled)
    locked = loop.first_cycle("locked", restart)
    expect.check("no search or trim", len(loop.windows) == since_window)
    expect.check("manual codes driven", (loop.controls.band, loop.controls.pump) == (outcome.band, outcome.pump_code))
    expect.check("locked", locked is not None)
    expect.check("lock time", locked is not None and locked - restart <= COLD_START_LIMIT)
    expect.finish()


async def table_case(dut, product):
    expect = Expectations(dut._log)
    loop = Loop(dut)
    await loop.reset()
    limits, floor = calibration.trim_limits(product)
    for index, value in enumerate(limits + [floor]):
        await loop.write(ADDR_TRIM_INDEX, index)
        await loop.write(ADDR_TRIM_LIMIT, value)
        expect.check(f"table entry {index}", await loop.read(ADDR_TRIM_LIMIT) == value)
    since_window = len(loop.windows)
    await loop.write(ADDR_CONTROL, START)
    start_cycle = loop.first_cycle("en_bias")
    await loop.run(RUN_LIMIT, until=settled)
    outcome = check_calibration(loop, expect, 16, start_cycle, since_window, product=product)
    return expect, outcome


@cocotb.test()
async def trim_table_code(dut):
    """A rewritten threshold table moves the pump code as the rules say."""
    expect, outcome = await table_case(dut, product=3 * calibration.TRIM_PRODUCT // 2)
    expect.check("rules give a code", isinstance(outcome, calibration.Calibration), f"rules: {outcome}")
    expect.finish()


@cocotb.test()
async def trim_table_error(dut):
    """A table whose first limit lies below the count difference gives trim_error."""
    expect, outcome = await table_case(dut, product=calibration.TRIM_PRODUCT // 8)
    expect.check("rules give trim_error", isinstance(outcome, calibration.TrimError), f"rules: {outcome}")
    expect.finish()
