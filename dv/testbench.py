"""cocotb side of the logic bench: clocks, registers, the comparator stand-in and the monitors."""

import json
import math
import os
import random
from dataclasses import dataclass, field
from pathlib import Path

from cocotb import start_soon
from cocotb.triggers import ClockCycles, Edge, Event, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from dv import stream
from romux.calibration import ClockWake, Comparator, ImpedanceCurves

WORD_PS = 12860
COMPARATOR_DELAY_NS = 1.0

MODE, DEEMPH, OVERRIDE_UP, OVERRIDE_DOWN, CONTROL, STATUS, CODES = range(7)
DATA, PRBS7, PRBS31, IDLE = range(4)
STATES = ("reset", "bias", "cal_up", "cal_down", "data", "idle", "wake", "fail")
CODES_AT_RESET = (0, 32, 32)

# status bits
CAL_FAIL, FIFO_ERROR, BACKGROUND_FAIL, CLOCK_LOST, CLOCK_TIMEOUT = 5, 7, 8, 9, 10

# word clocks that the sequencer waits in BIAS for the serial clock before it fails
CLOCK_TIMEOUT_CLOCKS = 786432


class CaseFailure(Exception):
    """A check that stops the case."""


def bundle_codes(bundle):
    return bundle >> 12 & 0x1F, bundle >> 6 & 0x3F, bundle & 0x3F


@dataclass
class Sample:
    """One clk_par falling edge, where mux16to4 captures data[15:0]."""
    word_clock: int
    time_ps: int
    data: int
    first_half: bool
    sending: bool
    bundle: int
    drv_en: bool


@dataclass
class Segment:
    """Samples of one stretch with the driver enabled."""
    samples: list = field(default_factory=list)

    @property
    def halves(self):
        return [sample.data for sample in self.samples]


def case_parameters():
    return json.loads(Path(os.environ["ROMUX_CASE"]).read_text())


def write_result(result):
    Path(os.environ["ROMUX_RESULT"]).write_text(json.dumps(result, indent=1))


class Bench:
    def __init__(self, tb, parameters):
        self.tb = tb
        self.logic = tb.dut
        self.parameters = parameters
        self.curves = ImpedanceCurves.from_json(Path(parameters["curves"]).read_text())
        self.wake = ClockWake(**parameters["wake"])
        self.temp_c = float(parameters["temp_c"])
        self.comparator = Comparator(parameters.get("offset_v", 0.0))
        self.stuck = None
        self.random = random.Random(parameters["seed"])
        self.failures = []
        self.figures = {}
        self.word_clock = 0
        self.sent = []
        self.sent_set = set()
        self.prbs_words = []
        self.offered = []
        self.samples = []
        self.comparisons = 0
        self.trace = []
        self.replica_clocks = 0
        self.word_hooks = []
        self.recording = True
        self.slot_written = [[] for _ in range(4)]
        self.writes = []
        self.occupancy = set()
        self.unsettled_reads = 0
        self.paused = False
        self.resumed = Event()

    # checks
    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
        return condition

    def value(self, handle):
        text = str(handle.value)
        if any(character not in "01" for character in text):
            raise CaseFailure(f"{handle._name} is {text}")
        return int(text, 2)

    # start and reset
    async def start(self, cycles=4):
        tb = self.tb
        tb.wake_latency.value = round(self.wake.latency_s * 1e12)
        tb.cdc_seed.value = int(self.parameters["seed"])
        tb.rst_n.value = 0
        await Timer(1, unit="ns")
        for task in (self.word_side, self.par_side, self.comparator_side, self.replica_side):
            start_soon(self.monitor(task))
        for _ in range(cycles):
            await RisingEdge(tb.clk_word)
        await FallingEdge(tb.clk_word)
        tb.rst_n.value = 1

        # the clk_word domain leaves reset two edges later
        for _ in range(3):
            await RisingEdge(tb.clk_word)

    async def monitor(self, task):
        try:
            await task()
        except CaseFailure as failure:
            self.failures.append(f"{task.__name__}: {failure}")

    async def clocks(self, count):
        for _ in range(count):
            await RisingEdge(self.tb.clk_word)

    def pause(self):
        """Stops the per-clock monitors, so that a wait of milliseconds costs Icarus time only."""
        self.paused = True
        self.resumed.clear()

    def resume(self):
        # the word count follows the clock: rising edges of clk_word fall at WORD_PS / 2 + n WORD_PS
        self.word_clock = (get_sim_time("ps") - WORD_PS // 2) // WORD_PS + 1
        self.paused = False
        self.resumed.set()

    async def leave(self, states, limit, what):
        """Waits on the state register alone until the sequencer is in none of states."""
        deadline = get_sim_time("ps") + limit * WORD_PS
        while self.state() in states:
            remaining = deadline - get_sim_time("ps")
            if remaining <= 0:
                raise CaseFailure(f"{what} not reached within {limit} word clocks")
            await First(Edge(self.logic.state), Timer(remaining, unit="ps"))

    async def until(self, condition, limit, what):
        for _ in range(limit):
            if condition():
                return
            await RisingEdge(self.tb.clk_word)
        if not condition():
            raise CaseFailure(f"{what} not reached within {limit} word clocks")

    # registers
    async def write(self, address, value):
        tb = self.tb
        await FallingEdge(tb.clk_word)
        tb.reg_request.value = 1
        tb.reg_write.value = 1
        tb.reg_address.value = address
        tb.reg_write_data.value = value
        await RisingEdge(tb.clk_word)
        taken = get_sim_time("ps")
        await FallingEdge(tb.clk_word)
        tb.reg_request.value = 0
        tb.reg_write.value = 0
        return taken

    async def read(self, address):
        tb = self.tb
        await FallingEdge(tb.clk_word)
        tb.reg_request.value = 1
        tb.reg_write.value = 0
        tb.reg_address.value = address
        await FallingEdge(tb.clk_word)
        tb.reg_request.value = 0
        return self.value(tb.reg_read_data)

    def state(self):
        return STATES[self.value(self.logic.state)]

    def driver_codes(self):
        return self.value(self.tb.dem), self.value(self.tb.pu), self.value(self.tb.pd)

    def code_registers(self):
        """Loop codes, the clk_word holding register and the bundle at the driver pins."""
        logic = self.logic
        return {"loop": (self.value(logic.code_up), self.value(logic.code_down)),
                "held": bundle_codes(self.value(logic.bundle_held)),
                "driver": self.driver_codes()}

    # framer, code bundles and hooks on clk_word
    async def word_side(self):
        tb, logic = self.tb, self.logic
        while True:
            await RisingEdge(tb.clk_word)
            if self.paused:
                await self.resumed.wait()
                continue
            self.word_clock += 1
            word = self.random.getrandbits(32)
            while word in self.sent_set:
                word = self.random.getrandbits(32)
            tb.word.value = word
            if self.value(logic.words.write_enable):
                written = get_sim_time("ps")
                self.slot_written[self.value(logic.words.write_pointer) & 3].append(written)
                self.writes.append(written)
            if self.recording:
                self.sent.append(word)
                self.sent_set.add(word)
                if self.value(logic.words.write_enable) and self.value(logic.mode) in (PRBS7, PRBS31):
                    self.prbs_words.append(self.value(logic.write_data))
                bundle = self.value(logic.bundle)
                if not self.offered or self.offered[-1] != bundle:
                    self.offered.append(bundle)
            for hook in self.word_hooks:
                hook()

    # data and codes at each clk_par falling edge
    async def par_side(self):
        tb, logic = self.tb, self.logic
        window = int(tb.capture_window.value)
        while True:
            await FallingEdge(tb.clk_par)
            if self.paused:
                await self.resumed.wait()
                continue
            if self.value(logic.serial.second_half):
                # words held just before the read at the last rising edge, a write at that same instant
                # counted as after it; the word read must have been written outside the capture window
                read_at = get_sim_time("ps") - WORD_PS // 4
                later = sum(1 for written in self.writes[-2:] if written >= read_at)
                before = self.value(logic.words.write_pointer) - later - self.value(logic.words.read_pointer) + 1
                self.occupancy.add(before % 8)
                slot = (self.value(logic.words.read_pointer) - 1) & 3
                if any(abs(written - read_at) <= window for written in self.slot_written[slot][-2:]):
                    self.unsettled_reads += 1
            if not self.recording:
                continue
            bundle = self.value(tb.dem) << 12 | self.value(tb.pu) << 6 | self.value(tb.pd)
            self.samples.append(Sample(
                self.word_clock, get_sim_time("ps"), self.value(tb.data), bool(self.value(logic.serial.second_half)),
                bool(self.value(logic.words.started)), bundle, bool(self.value(tb.drv_en))))

    # StrongARM stand-in on the curves, read at each comparator clock edge
    async def comparator_side(self):
        tb = self.tb
        while True:
            await RisingEdge(tb.cmp_clk)
            self.check(self.value(tb.rep_en) == 1, f"comparator clocked with the replicas off at word clock {self.word_clock}")
            up, down = self.value(tb.rep_pu), self.value(tb.rep_pd)
            if self.value(tb.cmp_sel):
                level = self.curves.v_stack(up, down, self.temp_c)
            else:
                level = self.curves.v_rext(up, self.temp_c)
            decision = self.comparator.decide(level, self.curves.v_reference())
            if self.stuck is not None:
                decision = self.stuck
            self.comparisons += 1
            self.trace.append((self.word_clock, round(self.temp_c, 2), self.value(tb.cmp_sel), up, down,
                               int(decision)) + self.driver_codes()[1:])
            await Timer(COMPARATOR_DELAY_NS, unit="ns")
            tb.cmp_out.value = decision

    async def replica_side(self):
        tb = self.tb
        while True:
            await RisingEdge(tb.rep_en)
            codes = (self.value(tb.rep_pu), self.value(tb.rep_pd), self.value(tb.cmp_sel))
            start = self.word_clock
            await FallingEdge(tb.rep_en)
            self.replica_clocks += self.word_clock - start
            now = (self.value(tb.rep_pu), self.value(tb.rep_pd), self.value(tb.cmp_sel))
            self.check(now == codes, f"replica codes moved inside a comparison window at word clock {self.word_clock}")

    # sequences
    async def bring_up(self, mode=DATA, deemph=None, limit=1200):
        """Reset, then calibration into the given mode; returns the codes and fail flag."""
        await self.start()
        if mode != DATA:
            await self.write(MODE, mode)
        if deemph is not None:
            await self.write(DEEMPH, deemph)
        await self.until(lambda: self.state() in ("data", "idle", "fail"), limit, "end of bring-up")
        status = await self.read(STATUS)
        codes = await self.read(CODES)
        return codes & 0x3F, codes >> 8 & 0x3F, bool(status >> 5 & 1)

    async def wake_from_idle(self, mode=DATA, limit=40):
        """Wake request to the driver enabled; returns the request time and the drv_en edge time."""
        enabled = start_soon(self.rising(self.tb.drv_en))
        requested = await self.write(MODE, mode)
        timeout = ClockCycles(self.tb.clk_word, limit)
        fired = await First(enabled, timeout)
        if fired is timeout:
            enabled.cancel()
            raise CaseFailure(f"drv_en not raised within {limit} word clocks of the wake request")
        return requested, enabled.result()

    async def rising(self, signal):
        await RisingEdge(signal)
        return get_sim_time("ps")

    async def enter_idle(self, limit=8):
        await self.write(MODE, IDLE)
        await self.until(lambda: self.state() == "idle", limit, "idle")

    # analysis of the recorded samples
    def segments(self):
        segments, current = [], None
        for sample in self.samples:
            if sample.drv_en:
                if current is None:
                    current = Segment()
                    segments.append(current)
                current.samples.append(sample)
            else:
                current = None
        return segments

    def segment_errors(self, segment, sent):
        """Mismatched halves of a segment against sent words, and the time from which it is clean."""
        samples = segment.samples
        if len(samples) < 3:
            raise CaseFailure("a segment too short to check")
        flags = stream.half_word_mismatches([s.data for s in samples], samples[0].first_half, sent)
        last_bad = max((i for i, bad in enumerate(flags) if bad), default=None)
        if last_bad is None:
            clean_from = None
        elif last_bad + 1 < len(samples):
            clean_from = samples[last_bad + 1].time_ps
        else:
            clean_from = math.inf
        return sum(flags), clean_from

    def segment_after(self, time_ps):
        for segment in self.segments():
            if segment.samples[0].time_ps >= time_ps:
                return segment
        raise CaseFailure(f"no data with the driver enabled after {time_ps} ps")

    def check_data(self, sent=None, what="data"):
        """Every stretch with the driver enabled carries the sent words in order, and nothing else."""
        sent = self.sent if sent is None else sent
        errors = 0
        for segment in self.segments():
            errors += self.segment_errors(segment, sent)[0]
        self.check(errors == 0, f"{errors} wrong half-words of {what}")
        return errors

    def wake_clocks(self, requested_ps, enabled_ps, sent=None):
        """Word clocks from a wake request to error-free data, with the data after it checked."""
        segment = self.segment_after(enabled_ps)
        errors, clean_from = self.segment_errors(segment, self.sent if sent is None else sent)
        self.check(errors == 0, f"{errors} wrong half-words after the wake at {requested_ps} ps")
        clean = enabled_ps if clean_from is None else max(clean_from, enabled_ps)
        return math.ceil((clean - requested_ps) / WORD_PS - 1e-9) if math.isfinite(clean) else 10 ** 6

    def boundary_violations(self):
        """Driver code changes that did not come with the first half of a word."""
        count = 0
        for before, after in zip(self.samples, self.samples[1:]):
            if after.bundle != before.bundle and after.sending and not after.first_half:
                count += 1
        return count

    def finish(self, name):
        self.figures.setdefault("comparisons", self.comparisons)
        if self.occupancy:
            self.figures.update(fifo_occupancy_min=min(self.occupancy), fifo_occupancy_max=max(self.occupancy))
            self.check(min(self.occupancy) >= 2 and max(self.occupancy) <= 3,
                       f"FIFO held {min(self.occupancy)} to {max(self.occupancy)} words at a read")
        self.check(self.unsettled_reads == 0, f"{self.unsettled_reads} FIFO reads of a word written at the same edge")
        write_result({"case": name, "failures": self.failures, "figures": self.figures, "trace": self.trace})
