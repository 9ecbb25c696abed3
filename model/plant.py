# -----------------------------------------------------------------------------
# plant.py    analog loop around the logic, one reference period a step
# -----------------------------------------------------------------------------

import math

from alfa_lanes.calibration import BANDS, REFERENCE_HZ
from model.params import WINDOW

PERIOD     = 1 / REFERENCE_HZ
SUBSTEP    = PERIOD / 4
TABLE_STEP = 1e-3
FAULTS     = {"dead_v2i", "railed_short", "slow_bands", "fast_bands"}

# fault sizes
RAIL_SHORT = 0.975
BAND_SLACK = 0.10


class Plant:
    """Pump, filter, tune_force, tuning path, ring and divider around the logic's outputs.

    The reference rises at the start of every step. Before each step the
    logic's outputs are copied into en_bias, en_ring, en_pump, force,
    force_sel, band, pump_code, p and s; step() returns the times of the fdiv
    rising edges in that period, counted from its start.
    """

    def __init__(self, parameters, faults=()):
        unknown = set(faults) - FAULTS
        if unknown:
            raise ValueError(f"unknown plant faults: {sorted(unknown)}")
        self.parameters = parameters
        self.faults = frozenset(faults)
        self.frequency_scale = 1.0

        # logic outputs
        self.en_bias = self.en_ring = self.en_pump = self.force = 0
        self.force_sel = self.band = self.pump_code = self.s = 0
        self.p = 3

        # state
        self._time = 0.0
        self._vctrl = self._vc1 = self._tuned = 0.0
        self._cycles = 0.0
        self._next_edge = None
        self._arrivals = []
        self._ring_enabled_at = None
        self._up = self._down = False
        self._reset_until = None
        self._phase_error = float("nan")
        self._edges = []

        # filter and tap buffer
        r1, c1, c2 = parameters.r1_ohm, parameters.c1_f, parameters.c2_f
        self._r1, self._c1, self._c2 = r1, c1, c2
        self._tau_c1 = r1 * c1
        self._tau_pole = r1 * c1 * c2 / (c1 + c2)
        self._tau_force = parameters.tap_settle_s / math.log(100)

        # dense band curves for fast lookup
        points = int(round(parameters.vdd / TABLE_STEP)) + 1
        self._tables = [[parameters.frequency_hz(band, index * TABLE_STEP) for index in range(points)]
                        for band in range(BANDS)]
        self._top = max(parameters.frequency_hz(band, WINDOW[1]) for band in range(BANDS))
        self._bottom = min(parameters.frequency_hz(band, WINDOW[0]) for band in range(BANDS))

    # -------------------------------------------------------------------------
    # read-only state
    # -------------------------------------------------------------------------

    @property
    def vctrl(self):
        return self._vctrl

    @property
    def frequency_hz(self):
        return self._frequency(self._tuned) if self._running(self._time) else 0.0

    @property
    def phase_error_s(self):
        """fdiv edge minus the nearest reference edge, for the latest fdiv edge."""
        return self._phase_error

    @property
    def n_div(self):
        return 4 * self.p + self.s

    def disturb(self, phase_s):
        """Advance the oscillator's phase by PHASE_S seconds at its present frequency."""
        self._cycles += phase_s * self.frequency_hz

    def start_in_lock(self, vctrl, phase_error_s):
        """Released loop with the filter at rest at VCTRL and the ring running, placed so that
        the next fdiv edge reaches the PFD PHASE_ERROR_S after the next reference edge."""
        if not 0 <= phase_error_s < PERIOD / 2:
            raise ValueError("the fdiv edge must follow the reference edge by less than half a period")
        self.en_bias = self.en_ring = self.en_pump = 1
        self.force = 0
        self._vctrl = self._vc1 = self._tuned = vctrl
        self._ring_enabled_at = self._time - self.parameters.ring_start_s
        self._up = self._down = False
        self._reset_until = None
        self._arrivals = []
        self._cycles = 0.0
        lead = phase_error_s - self.parameters.divider_delay_s
        frequency = self._frequency(vctrl)
        if lead >= 0:
            self._next_edge = frequency * lead
        else:
            self._arrivals.append(self._time + phase_error_s)
            self._next_edge = self.n_div + frequency * lead

    # -------------------------------------------------------------------------
    # oscillator
    # -------------------------------------------------------------------------

    def _curve(self, tuned):
        table = self._tables[self.band]
        position = min(max(tuned / TABLE_STEP, 0.0), len(table) - 1.000001)
        index = int(position)
        share = position - index
        return table[index] + share * (table[index + 1] - table[index])

    def _frequency(self, tuned):
        """Ring frequency at the TUNED voltage, vctrl as the tuning path has passed it on."""
        target = self.n_div * REFERENCE_HZ
        if "dead_v2i" in self.faults:
            tuned = self.parameters.taps["mid"]
        frequency = self._curve(tuned) * self.frequency_scale
        if "slow_bands" in self.faults:
            frequency *= (1 - BAND_SLACK) * target / self._top
        if "fast_bands" in self.faults:
            frequency *= (1 + BAND_SLACK) * target / self._bottom
        if "railed_short" in self.faults:
            frequency = min(frequency, RAIL_SHORT * target)
        return max(frequency, 0.0)

    def _running(self, time):
        return (self._ring_enabled_at is not None
                and time >= self._ring_enabled_at + self.parameters.ring_start_s)

    # -------------------------------------------------------------------------
    # filter, pump and tune_force
    # -------------------------------------------------------------------------

    def _forcing(self):
        return bool(self.force and self.en_bias)

    def _pumping(self):
        return bool(self.en_pump and self.en_bias and not self._forcing())

    def _current(self):
        if not self._pumping():
            return 0.0
        current = 0.0
        gain = self.parameters.pulse_gain
        if self._up:
            current += gain * self.parameters.pump_up(self.pump_code, self._vctrl)
        if self._down:
            current -= gain * self.parameters.pump_down(self.pump_code, self._vctrl)
        # The net charge at equal phase, measured with the core's drivers into
        # the PFD, is spread over the reset pulse.
        if self._reset_until is not None:
            current += self.parameters.offset_charge(self.pump_code, self._vctrl) / self.parameters.pfd_reset_s
        return current

    def _filter(self, span, current):
        """vctrl, the C1 voltage and the tuned voltage after SPAN seconds of a constant pump CURRENT.

        The charge on C1 and C2 grows with the current, and their difference
        voltage relaxes through R1 with the pole's time constant, so vctrl
        runs as level + slope t + part exp(-t / pole).
        """
        c1, c2 = self._c1, self._c2
        charge = c1 * self._vc1 + c2 * self._vctrl
        settled = current * self._r1 * c1 / (c1 + c2)
        start = self._vctrl - self._vc1 - settled
        difference = settled + start * math.exp(-span / self._tau_pole)
        vc1 = (charge + current * span - c2 * difference) / (c1 + c2)

        share = c1 / (c1 + c2)
        level, slope, part = charge / (c1 + c2) + share * settled, current / (c1 + c2), share * start
        return vc1 + difference, vc1, self._tuned_after(span, level, slope, part, self._tau_pole)

    def _forced(self, span):
        """vctrl, the C1 voltage and the tuned voltage after SPAN seconds with the tap buffer driving vctrl."""
        side = ("low", "mid", "high", "high")[self.force_sel & 3]
        tap = self.parameters.taps[side]
        buffer, pole = self._tau_force, self._tau_c1
        fast, slow = math.exp(-span / buffer), math.exp(-span / pole)
        vctrl = tap + (self._vctrl - tap) * fast
        vc1 = tap + (self._vc1 - tap) * slow + (self._vctrl - tap) * buffer / (buffer - pole) * (fast - slow)
        return vctrl, vc1, self._tuned_after(span, tap, 0.0, self._vctrl - tap, buffer)

    def _tuned_after(self, span, level, slope, part, pole):
        """Tuned voltage after SPAN seconds of vctrl = level + slope t + part exp(-t / pole).

        The tuning path is one pole at its lag for the present tuned voltage.
        The part's response is part pole / (pole - lag) (exp(-t / pole) -
        exp(-t / lag)), taken through expm1 where the pole nears the lag.
        """
        lag = self.parameters.tuning_lag(self._tuned)
        decay = math.exp(-span / lag)
        rate = 1 / lag - 1 / pole
        if abs(rate * span) < 1:
            growth = math.expm1(rate * span) / rate if rate else span
            response = part / lag * decay * growth
        else:
            response = part / (lag * rate) * (math.exp(-span / pole) - decay)
        return level + slope * (span - lag) + (self._tuned - level + slope * lag) * decay + response

    def _state_after(self, span, current):
        return self._forced(span) if self._forcing() else self._filter(span, current)

    def _interval(self, span):
        """State and oscillator cycles after SPAN seconds, by Simpson's rule on the frequency."""
        current = self._current()
        end = self._state_after(span, current)
        if not self._running(self._time):
            return end, 0.0
        middle = self._state_after(span / 2, current)
        frequency = self._frequency
        cycles = span * (frequency(self._tuned) + 4 * frequency(middle[2]) + frequency(end[2])) / 6
        return end, cycles

    # -------------------------------------------------------------------------
    # phase detector
    # -------------------------------------------------------------------------

    def _pfd_edge(self, side, time):
        if not self._pumping():
            return
        if self._reset_until is not None:
            return
        if side == "ref":
            self._up = True
        else:
            self._down = True
        if self._up and self._down:
            self._reset_until = time + self.parameters.pfd_reset_s

    def _fdiv_arrival(self, time):
        self._edges.append(time)
        nearest = round(time / PERIOD) * PERIOD
        self._phase_error = time - nearest
        self._pfd_edge("fdiv", time)

    # -------------------------------------------------------------------------
    # one reference period
    # -------------------------------------------------------------------------

    def step(self):
        start = self._time
        end = start + PERIOD
        self._edges = []

        # enables at the reference edge
        if self.en_bias and self.en_ring:
            if self._ring_enabled_at is None:
                self._ring_enabled_at = start
                self._cycles = 0.0
                self._next_edge = None
        else:
            self._ring_enabled_at = None
        if not self._pumping():
            self._up = self._down = False
            self._reset_until = None

        self._pfd_edge("ref", start)
        while self._time < end:
            self._advance(end)
        self._time = end
        return [edge - start for edge in self._edges]

    def _advance(self, end):
        events = [end, self._time + SUBSTEP]
        events += [arrival for arrival in self._arrivals if arrival > self._time]
        if self._reset_until is not None:
            events.append(self._reset_until)
        if self._ring_enabled_at is not None and not self._running(self._time):
            events.append(self._ring_enabled_at + self.parameters.ring_start_s)
        stop = min(events)
        span = stop - self._time

        state, cycles = self._interval(span)
        if self._running(self._time) and self._next_edge is None:
            self._next_edge = self._cycles + self.n_div
        if cycles > 0 and self._cycles + cycles >= self._next_edge:
            span = self._crossing(span, cycles)
            state, cycles = self._interval(span)
            self._commit(state, self._next_edge, span)
            self._next_edge += self.n_div
            self._arrivals.append(self._time + self.parameters.divider_delay_s)
        else:
            self._commit(state, self._cycles + cycles, span)

        # events that fall due
        due = [arrival for arrival in self._arrivals if arrival <= self._time + 1e-18]
        self._arrivals = [arrival for arrival in self._arrivals if arrival > self._time + 1e-18]
        for arrival in due:
            self._fdiv_arrival(arrival)
        if self._reset_until is not None and self._time >= self._reset_until - 1e-18:
            self._up = self._down = False
            self._reset_until = None

    def _crossing(self, span, cycles):
        """Time into the interval at which the oscillator reaches the next fdiv edge."""
        needed = self._next_edge - self._cycles
        guess = span * needed / cycles
        for _ in range(6):
            _, reached = self._interval(guess)
            frequency = max(self._frequency(self._tuned), 1.0)
            guess = min(max(guess + (needed - reached) / frequency, 0.0), span)
        return guess

    def _commit(self, state, cycles, span):
        self._vctrl, self._vc1, self._tuned = state
        self._cycles = cycles
        self._time += span
