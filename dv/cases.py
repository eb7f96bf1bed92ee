"""Cases of the logic bench, one cocotb test each, with parameters from the file in ROMUX_CASE."""

import math

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from dv import standins, stream
from dv.testbench import (BACKGROUND_FAIL, CLOCK_LOST, CLOCK_TIMEOUT, CLOCK_TIMEOUT_CLOCKS, CODES, CODES_AT_RESET,
                          CONTROL, DATA, DEEMPH, FIFO_ERROR, IDLE, MODE, OVERRIDE_DOWN, OVERRIDE_UP, PRBS7, PRBS31, STATUS,
                          WORD_PS, Bench, CaseFailure, bundle_codes, case_parameters, write_result)
from romux import calibration
from romux.calibration import ImpedanceCurves

OUTPUTS = ("reg_read_data", "data", "dem", "pu", "pd", "ck_en", "drv_en", "rep_en", "cmp_clk", "cmp_sel",
           "rep_pu", "rep_pd")


async def run(tb, name, body):
    bench = Bench(tb, case_parameters())
    try:
        await body(bench)
    except CaseFailure as failure:
        bench.failures.append(str(failure))
    except Exception as error:
        # a case that breaks off on what the logic did is a failed case, not a bench that did not run
        bench.failures.append(f"case broke off: {type(error).__name__}: {error}")
    bench.finish(name)
    assert not bench.failures, "; ".join(bench.failures[:5])


def check_stream_integrity(bench):
    bench.check(stream.mixed_bundles(bench.offered, [s.bundle for s in bench.samples]) == 0,
                "the driver saw a code bundle mixed from two")
    bench.check(bench.boundary_violations() == 0, "a driver code changed inside a word")


async def check_calibration(bench, up, down, failed):
    expected = calibration.calibrate(bench.curves, bench.comparator, bench.temp_c)
    bench.figures.update(code_up=up, code_down=down, failed=int(failed))
    bench.check((up, down, failed) == expected,
                f"codes {up}, {down}, fail {failed} against the reference {expected}")
    if not failed:
        error = stream.impedance_error(bench.curves, up, down, bench.temp_c)
        bench.figures["impedance_error_pct"] = round(100 * error, 3)
        bench.check(error <= 0.10, f"driver impedance {100 * error:.1f}% from 50 ohm")


@cocotb.test()
async def calibration_at_corner(tb):
    async def body(bench):
        up, down, failed = await bench.bring_up()
        await check_calibration(bench, up, down, failed)
        await bench.clocks(96)
        bench.check(bench.driver_codes()[1:] == (up, down), "driver codes differ from the calibrated codes")
        bench.check(bench.state() == "data", f"sequencer in {bench.state()} after bring-up")
        bench.check_data()
        check_stream_integrity(bench)
    await run(tb, "calibration_at_corner", body)


def watch_codes(bench, before):
    """Counts word clocks on which a loop code, the holding register or the driver bundle left its value."""
    moved = []

    def look():
        now = bench.code_registers()
        if now != before:
            moved.append((bench.word_clock, now))

    bench.word_hooks.append(look)
    return look, moved


async def failed_bring_up(bench, what):
    """Waits for the end of a bring-up that must fail, then checks the flag, the state and every code."""
    before = bench.code_registers()
    look, moved = watch_codes(bench, before)
    await bench.until(lambda: bench.state() in ("data", "idle", "fail"), 1200, f"end of the {what}")
    await bench.clocks(64)
    bench.word_hooks.remove(look)
    status = await bench.read(STATUS)
    codes = await bench.read(CODES)
    flagged = bool(status >> 5 & 1)
    in_fail = bench.state() == "fail"
    quiet = not any(bench.value(getattr(bench.tb, name)) for name in ("drv_en", "ck_en", "rep_en"))
    read_back = (codes & 0x3F, codes >> 8 & 0x3F) == before["loop"]
    bench.check(flagged, f"{what}: calibration not flagged")
    bench.check(in_fail, f"{what}: sequencer in {bench.state()}")
    bench.check(quiet, f"{what}: driver, clocks or replicas still enabled")
    bench.check(not moved, f"{what}: codes left {before} on {len(moved)} word clocks, first {moved[:1]}")
    bench.check(read_back, f"{what}: codes register reads {codes:#06x} against {before['loop']}")
    return flagged and in_fail and quiet and not moved and read_back


@cocotb.test()
async def calibration_fails(tb):
    """A bring-up step that fails, at power-on and again on a recalibration from calibrated codes."""
    async def body(bench):
        bench.figures["flagged_codes_held"] = 0
        broken = bench.curves
        mended = ImpedanceCurves.load(bench.parameters["mended_curves"])
        await bench.start()
        at_power_on = await failed_bring_up(bench, "bring-up at power-on")
        bench.check(bench.driver_codes() == CODES_AT_RESET,
                    f"driver codes {bench.driver_codes()} not held at {CODES_AT_RESET}")

        # a recalibration once the fault is mended must bring the slice up as at power-on
        bench.curves = mended
        await bench.write(CONTROL, 1)
        await bench.until(lambda: bench.state() == "data", 1200, "data after recalibration")
        codes = await bench.read(CODES)
        status = await bench.read(STATUS)
        expected = calibration.calibrate(bench.curves, bench.comparator, bench.temp_c)
        bench.check((codes & 0x3F, codes >> 8 & 0x3F, bool(status >> 5 & 1)) == expected,
                    f"recalibration reached {codes:#06x}, status {status:#04x}, against {expected}")
        await bench.clocks(64)

        # the same fault again: the calibrated codes must survive the failed recalibration
        bench.curves = broken
        await bench.write(CONTROL, 1)
        await bench.until(lambda: bench.state() in ("reset", "bias"), 4, "recalibration start")
        recalibrated = await failed_bring_up(bench, "recalibration")
        bench.figures["flagged_codes_held"] = int(at_power_on and recalibrated)
    await run(tb, "calibration_fails", body)


def drive_temperature(bench, start_c, end_c, ramp):
    """Moves the die temperature linearly over ramp word clocks from now, then holds it."""
    begin = bench.word_clock

    def follow():
        step = min(max(bench.word_clock - begin, 0), ramp)
        bench.temp_c = start_c + (end_c - start_c) * step / ramp

    bench.word_hooks.append(follow)
    return follow


class DriftWatch:
    """Code moves and the worst impedance error with the driver on, at every word clock from now."""

    def __init__(self, bench):
        self.bench = bench
        self.worst, self.checked, self.moves = 0.0, 0, 0
        self.last = bench.driver_codes()
        bench.word_hooks.append(self.follow)

    def follow(self):
        bench = self.bench
        codes = bench.driver_codes()
        if codes != self.last:
            self.moves += 1
            self.last = codes
        if bench.value(bench.tb.drv_en):
            error = stream.impedance_error(bench.curves, codes[1], codes[2], bench.temp_c)
            self.worst = max(self.worst, error)
            self.checked += 1

    def finish(self, ramp, end_c):
        """Stops watching, then checks the drift's figures and the codes against a fresh calibration at end_c."""
        bench = self.bench
        bench.word_hooks.remove(self.follow)
        bench.figures.update(code_moves=self.moves, final_up=self.last[1], final_down=self.last[2])
        if bench.check(self.checked >= ramp, f"impedance checked on {self.checked} word clocks with the driver on"):
            bench.figures["worst_impedance_error_pct"] = round(100 * self.worst, 2)
        bench.check(self.worst <= 0.10, f"driver impedance {100 * self.worst:.1f}% from 50 ohm during the drift")
        expected = calibration.calibrate(bench.curves, bench.comparator, end_c)
        bench.check(self.last[1:] == expected[:2], f"codes {self.last[1:]} at {end_c} C against {expected[:2]} "
                    "from a fresh calibration there")


async def after_bracket(bench, bracket, limit=16384):
    """Waits until the loop's bracket counter turns to the given value, within limit word clocks."""
    counter = bench.logic.calibration.bracket
    await bench.until(lambda: bench.value(counter) != bracket, limit, f"bracket counter off {bracket}")
    await bench.until(lambda: bench.value(counter) == bracket, limit, f"bracket counter at {bracket}")


@cocotb.test()
async def background_fault(tb):
    """A fault in data mode: the loop must flag it, restore the last good codes and leave the data running."""
    async def body(bench):
        bench.figures["background_caught"] = 0
        fault = bench.parameters["fault"]
        up, down, failed = await bench.bring_up()
        await check_calibration(bench, up, down, failed)
        drift = bench.parameters.get("drift_to_c")
        if drift is not None:
            ramp = int(bench.parameters["ramp_clocks"])
            drive_temperature(bench, bench.temp_c, float(drift), ramp)
            await bench.clocks(ramp)
        await bench.clocks(int(bench.parameters["settle_clocks"]))
        good = bench.curves
        expected = calibration.resting_codes(good, bench.comparator, bench.temp_c)
        before = bench.driver_codes()
        bench.check(before[1:] == expected, f"codes {before[1:]} at rest before the fault, against the "
                    f"neighbours that disagree at {bench.temp_c} C, {expected}")

        # the fault comes just after the pull-up bracket, so that the loop walks longest before it fails
        await after_bracket(bench, 2)
        if fault == "rext_open":
            bench.curves = good.with_rext(math.inf)
        elif fault == "rext_shorted":
            bench.curves = good.with_rext(0.0)
        elif fault in ("stuck_low", "stuck_high"):
            bench.stuck = int(fault == "stuck_high")
        else:
            raise CaseFailure(f"unknown fault {fault!r}")
        begin = bench.word_clock
        seen = {"flagged_at": None, "driver_off": 0, "walked": 0}

        def look():
            if seen["flagged_at"] is None and bench.value(bench.logic.background_fail):
                seen["flagged_at"] = bench.word_clock - begin
            if not bench.value(bench.tb.drv_en):
                seen["driver_off"] += 1
            if seen["flagged_at"] is None:
                _, pu, pd = bench.driver_codes()
                seen["walked"] = max(seen["walked"], abs(pu - expected[0]), abs(pd - expected[1]))

        bench.word_hooks.append(look)
        await bench.clocks(int(bench.parameters["fault_clocks"]))
        frozen_at = bench.driver_codes()
        comparisons = bench.comparisons
        await bench.clocks(int(bench.parameters["frozen_clocks"]))
        bench.word_hooks.remove(look)

        status = await bench.read(STATUS)
        flagged = bool(status >> BACKGROUND_FAIL & 1)
        frozen = bench.driver_codes() == frozen_at and bench.comparisons == comparisons
        restored = frozen_at[1:] == expected
        walked = seen["walked"] <= int(bench.parameters["walk_limit"])
        running = seen["driver_off"] == 0 and bench.state() == "data"
        bench.figures.update(flagged_after=seen["flagged_at"], steps_walked=seen["walked"],
                             good_up=expected[0], good_down=expected[1], brought_up=f"{up}/{down}",
                             frozen_up=frozen_at[1], frozen_down=frozen_at[2])
        bench.check(flagged, f"status {status:#06x} does not flag the background failure")
        bench.check(frozen, "codes or comparisons still moving after the failure")
        bench.check(restored, f"codes frozen at {frozen_at[1:]}, not at the last good pair {expected}")
        bench.check(walked, f"codes walked {seen['walked']} steps from the good pair before the freeze")
        bench.check(running, f"driver off on {seen['driver_off']} word clocks, sequencer in {bench.state()}")
        if drift is not None:
            bench.check(expected != (up, down), f"drift left the good codes at the bring-up codes {expected}")
        running = bench.check_data() == 0 and running
        check_stream_integrity(bench)
        bench.figures["background_caught"] = int(flagged and frozen and restored and walked and running)
    await run(tb, "background_fault", body)


@cocotb.test()
async def temperature_drift(tb):
    """Bring-up cold, then the die heats to 85 C in data mode while the loop tracks."""
    async def body(bench):
        ramp = int(bench.parameters["ramp_clocks"])
        settle = int(bench.parameters["settle_clocks"])
        start_c, end_c = bench.parameters["temperatures_c"]
        bench.temp_c = start_c
        up, down, failed = await bench.bring_up()
        await check_calibration(bench, up, down, failed)
        heating = drive_temperature(bench, start_c, end_c, ramp)
        watch = DriftWatch(bench)
        await bench.clocks(ramp + settle)
        bench.word_hooks.remove(heating)
        watch.finish(ramp, end_c)
        status = await bench.read(STATUS)
        bench.figures["background_fail"] = status >> 8 & 1
        bench.check(status >> 8 & 1 == 0, "drift flagged as a background failure")
        bench.check_data()
        check_stream_integrity(bench)
    await run(tb, "temperature_drift", body)


@cocotb.test()
async def bursty_drift(tb):
    """Bring-up cold, then the die heats while data comes in bursts between short idles."""
    async def body(bench):
        ramp = int(bench.parameters["ramp_clocks"])
        settle = int(bench.parameters["settle_clocks"])
        burst = int(bench.parameters["burst_clocks"])
        idle = int(bench.parameters["idle_clocks"])
        start_c, end_c = bench.parameters["temperatures_c"]
        bench.temp_c = start_c
        up, down, failed = await bench.bring_up()
        await check_calibration(bench, up, down, failed)
        begin = bench.word_clock
        drive_temperature(bench, start_c, end_c, ramp)
        watch = DriftWatch(bench)
        bursts, changed = 0, 0
        while bench.word_clock - begin < ramp + settle:
            await bench.clocks(burst)
            requested = bench.word_clock
            await bench.write(MODE, IDLE)
            await bench.until(lambda: bench.state() == "idle", 8, "idle")
            before = bench.code_registers()
            await bench.clocks(max(idle - (bench.word_clock - requested), 0))
            await bench.wake_from_idle(DATA)

            # a step taken just before idle entry may reach the driver during wake, never a new one
            after = bench.code_registers()
            changed += int(after["loop"] != before["loop"] or after["driver"][1:] != before["loop"]
                           or after["driver"][0] != before["driver"][0])
            bursts += 1
        bench.figures["bursts"] = bursts
        watch.finish(ramp, end_c)
        bench.figures["codes_changed"] = changed
        bench.check(changed == 0, f"codes moved across {changed} of {bursts} idles and wakes")
        status = await bench.read(STATUS)
        bench.check(status >> BACKGROUND_FAIL & 1 == 0, "drift flagged as a background failure")
        bench.check(status >> CLOCK_LOST & 1 == 0, "an idle read as a lost clock")
        bench.check_data()
        check_stream_integrity(bench)
    await run(tb, "bursty_drift", body)


async def start_serial_clock(tb, delay_ps):
    await Timer(delay_ps, unit="ps")
    tb.serial_running.value = 1


@cocotb.test()
async def cold_start(tb):
    """Bring-up with the serial clock starting late, or never, after reset release."""
    async def body(bench):
        delay_us = bench.parameters["clock_delay_us"]
        bench.figures["cold_start_ok"] = 0
        bench.tb.serial_running.value = 0
        await bench.start()
        released = get_sim_time("ps")
        bench.pause()
        if delay_us is not None:
            cocotb.start_soon(start_serial_clock(bench.tb, round(delay_us * 1e6)))
        await bench.leave(("reset", "bias"), CLOCK_TIMEOUT_CLOCKS + 64, "the end of BIAS")
        bench.figures["bias_word_clocks"] = round((get_sim_time("ps") - released) / WORD_PS)
        bench.resume()

        if delay_us is None:
            await bench.clocks(16)
            status = await bench.read(STATUS)
            in_fail = bench.state() == "fail"
            quiet = not any(bench.value(getattr(bench.tb, name)) for name in ("drv_en", "ck_en", "rep_en"))
            bench.check(in_fail, f"sequencer in {bench.state()} with no serial clock")
            bench.check(status >> CLOCK_TIMEOUT & 1 == 1, f"status {status:#06x} does not flag the missing clock")
            bench.check(quiet, "driver, clocks or replicas enabled with no serial clock")
            bench.check(bench.driver_codes() == CODES_AT_RESET, f"driver codes {bench.driver_codes()} moved")
            bench.figures["cold_start_ok"] = int(in_fail and status >> CLOCK_TIMEOUT & 1 == 1 and quiet)
            return

        bench.check(bench.figures["bias_word_clocks"] >= round(delay_us * 1e6 / WORD_PS),
                    "BIAS ended before the serial clock started")
        await bench.until(lambda: bench.state() in ("data", "idle", "fail"), 1200, "end of bring-up")
        status = await bench.read(STATUS)
        codes = await bench.read(CODES)
        up, down, failed = codes & 0x3F, codes >> 8 & 0x3F, bool(status >> 5 & 1)
        expected = calibration.calibrate(bench.curves, bench.comparator, bench.temp_c)
        await bench.clocks(96)
        in_data = bench.state() == "data" and bench.value(bench.tb.drv_en) == 1
        calibrated = (up, down, failed) == expected and bench.driver_codes()[1:] == (up, down)
        flags = status >> CLOCK_TIMEOUT & 1 == 0 and status >> CLOCK_LOST & 1 == 0
        bench.figures.update(code_up=up, code_down=down)
        bench.check(in_data, f"sequencer in {bench.state()} after a late clock")
        bench.check(calibrated, f"codes {up}, {down}, fail {failed} against the reference {expected}")
        bench.check(flags, f"status {status:#06x} flags a clock fault after a late clock")
        clean = bench.check_data() == 0
        check_stream_integrity(bench)
        bench.figures["cold_start_ok"] = int(in_data and calibrated and flags and clean)
    await run(tb, "cold_start", body)


@cocotb.test()
async def clock_loss(tb):
    """The serial clock stops in data or PRBS mode and returns."""
    async def body(bench):
        bench.figures["clock_loss_caught"] = 0
        mode = {"data": DATA, "prbs7": PRBS7}[bench.parameters["mode"]]
        stop = int(bench.parameters["stop_clocks"])
        up, down, failed = await bench.bring_up(mode=mode)
        await check_calibration(bench, up, down, failed)
        await bench.clocks(200)
        before = bench.code_registers()
        visited = []

        def look():
            state = bench.state()
            if not visited or visited[-1][1] != state:
                visited.append((bench.word_clock, state))

        bench.word_hooks.append(look)
        await Timer(bench.random.randrange(WORD_PS), unit="ps")
        bench.tb.serial_running.value = 0
        stopped = bench.word_clock
        await bench.clocks(stop)
        bench.tb.serial_running.value = 1
        returned = bench.word_clock
        await bench.clocks(200)
        bench.word_hooks.remove(look)

        status = await bench.read(STATUS)
        left = [clock for clock, state in visited if state != "data" and clock >= stopped]
        back = [clock for clock, state in visited if state == "data" and clock >= returned]
        flagged = status >> CLOCK_LOST & 1 == 1
        in_data = bench.state() == "data" and bench.value(bench.tb.drv_en) == 1
        held = bench.code_registers() == before
        segments = bench.segments()
        if mode == DATA:
            errors = bench.check_data()
        else:
            errors = sum(stream.prbs7_errors(stream.bits_of(segment.halves, 16)) for segment in segments)
            bench.check(errors == 0, f"{errors} bits off PRBS7")
        occupancy = bool(bench.occupancy) and min(bench.occupancy) >= 2 and max(bench.occupancy) <= 3
        bench.figures.update(detected_after=left[0] - stopped if left else None,
                             data_after_return=back[0] - returned if back else None, segments=len(segments))
        bench.check(flagged, f"status {status:#06x} does not flag the lost clock")
        bench.check(in_data, f"sequencer in {bench.state()} after the clock returned")
        bench.check(held, "codes moved across the lost clock")
        bench.check(len(segments) == 2, f"{len(segments)} stretches of data where two were expected")
        check_stream_integrity(bench)
        bench.figures["clock_loss_caught"] = int(flagged and in_data and held and errors == 0 and occupancy
                                                 and len(segments) == 2 and bench.unsettled_reads == 0)
    await run(tb, "clock_loss", body)


@cocotb.test()
async def steady_rest(tb):
    """Data at a fixed temperature: after bring-up the background loop must not move a code."""
    async def body(bench):
        up, down, failed = await bench.bring_up()
        await check_calibration(bench, up, down, failed)
        changes = [0]
        last = [bench.driver_codes()]
        begin_comparisons = bench.comparisons
        begin_replica = bench.replica_clocks

        def count():
            codes = bench.driver_codes()
            if codes != last[0]:
                changes[0] += 1
                last[0] = codes

        bench.word_hooks.append(count)
        clocks = int(bench.parameters["clocks"])
        await bench.clocks(clocks)
        bench.word_hooks.remove(count)
        background = bench.comparisons - begin_comparisons
        bench.figures.update(background_comparisons=background,
                             replica_duty_pct=round(100 * (bench.replica_clocks - begin_replica) / clocks, 2))
        if bench.check(background >= clocks // 80, "the background loop made too few comparisons"):
            bench.figures["code_changes"] = changes[0]
        bench.check(changes[0] == 0, f"{changes[0]} code changes in steady data")
        bench.check((await bench.read(STATUS)) >> 8 & 1 == 0, "steady data flagged as a background failure")
        bench.check_data()
    await run(tb, "steady_rest", body)


@cocotb.test()
async def deemph_write(tb):
    """De-emphasis written in data mode, with the far-end checker on every bit sent."""
    async def body(bench):
        codes = bench.parameters["deemph_codes"]
        up, down, failed = await bench.bring_up(deemph=codes[0])
        await check_calibration(bench, up, down, failed)
        for code in codes[1:]:
            await bench.clocks(int(bench.parameters["clocks_between"]))
            await bench.write(DEEMPH, code)
        await bench.clocks(int(bench.parameters["clocks_between"]))
        bench.check_data()
        check_stream_integrity(bench)
        link = standins.link(bench.parameters["corner"], bench.parameters["folder"], up, down)
        segments = bench.segments()
        bench.check(len(segments) == 1, f"{len(segments)} stretches of data where one was expected")
        samples = segments[0].samples
        bits = stream.bits_of([s.data for s in samples], 16)
        deemph = np.repeat([bundle_codes(s.bundle)[0] for s in samples], 16)
        seen = sorted(set(int(code) for code in deemph))
        errors = link.far_end_errors(bits, deemph)
        bench.figures.update(far_end_errors=errors, far_end_bits=len(bits), deemph_codes_seen=len(seen))
        bench.check(errors == 0, f"{errors} far-end errors")
        bench.check(seen == sorted(codes), f"de-emphasis codes {seen} reached the driver, not {sorted(codes)}")
    await run(tb, "deemph_write", body)


@cocotb.test()
async def idle_write_pointer(tb):
    """Idle entered at each of the eight write-pointer values, data and codes checked after each wake."""
    async def body(bench):
        await bench.bring_up()
        await bench.clocks(40)
        pointers, wakes, changed = [], [], 0
        logic = bench.logic
        lead = 0
        for attempt in range(16):
            missing = sorted(set(range(8)) - set(pointers))
            if not missing:
                break

            # time the request so that idle entry meets the next missing write-pointer value
            before = bench.driver_codes(), await bench.read(CODES), await bench.read(DEEMPH)
            for _ in range(16):
                await FallingEdge(bench.tb.clk_word)
                now = bench.value(logic.words.write_pointer)
                if (now + lead) % 8 == missing[0]:
                    break
            pointer_task = cocotb.start_soon(pointer_at_hold(bench))
            await bench.enter_idle()
            pointers.append(await pointer_task)
            lead = (pointers[-1] - now) % 8
            await bench.clocks(9 + 3 * attempt)
            requested, enabled = await bench.wake_from_idle(DATA)
            await bench.clocks(48)
            after = bench.driver_codes(), await bench.read(CODES), await bench.read(DEEMPH)
            changed += sum(1 for old, new in zip(flatten(before), flatten(after)) if old != new)
            wakes.append(bench.wake_clocks(requested, enabled))
        bench.figures.update(write_pointers=len(set(pointers)), wake_word_clocks=max(wakes),
                             codes_changed=changed, wakes=len(wakes))
        bench.check(sorted(set(pointers)) == list(range(8)), f"idle entered at write pointers {sorted(set(pointers))}")
        bench.check(changed == 0, f"{changed} codes changed across idle and wake")
        bench.check(max(wakes) <= 16, f"wake took {max(wakes)} word clocks")
        bench.check_data()
        check_stream_integrity(bench)
        status = await bench.read(STATUS)
        bench.check(status >> FIFO_ERROR & 1 == 0, "the FIFO flagged an overflow or underflow")
        bench.check(status >> CLOCK_LOST & 1 == 0, "an idle read as a lost clock")
    await run(tb, "idle_write_pointer", body)


def flatten(codes):
    driver, loop, deemph = codes
    return (*driver, loop & 0x3F, loop >> 8 & 0x3F, deemph)


async def pointer_at_hold(bench, limit=64):
    held = RisingEdge(bench.logic.fifo_hold)
    if await First(held, ClockCycles(bench.tb.clk_word, limit)) is not held:
        raise CaseFailure(f"fifo_hold not raised within {limit} word clocks of the idle request")
    await ReadOnly()
    return bench.value(bench.logic.words.write_pointer)


@cocotb.test()
async def phase_sweep(tb):
    """Wakes at many clk_word to clk_par phases, with code writes crossing on every few words."""
    async def body(bench):
        await bench.bring_up()
        wakes = []
        for offset in bench.parameters["phases_ps"]:
            await bench.enter_idle()
            bench.tb.wake_latency.value = int(bench.parameters["base_latency_ps"]) + int(offset)
            await bench.clocks(5)
            requested, enabled = await bench.wake_from_idle(DATA)
            for _ in range(int(bench.parameters["writes_per_phase"])):
                await bench.clocks(bench.random.randrange(0, 6))
                register = bench.random.choice((DEEMPH, OVERRIDE_UP, OVERRIDE_DOWN))
                value = bench.random.randrange(32) if register == DEEMPH else bench.random.randrange(128)
                await bench.write(register, value)
            await bench.clocks(12)
            wakes.append(bench.wake_clocks(requested, enabled))
        resolved = int(bench.tb.random_captures.value)
        bench.figures.update(phases=len(wakes), wake_word_clocks=max(wakes), random_captures=resolved,
                             bundles_offered=len(bench.offered))
        bench.check(resolved > 0, "no capture fell inside the window, so the sweep tested nothing")
        bench.check(max(wakes) <= 16, f"wake took {max(wakes)} word clocks")
        bench.check_data()
        check_stream_integrity(bench)
        status = await bench.read(STATUS)
        bench.check(status >> FIFO_ERROR & 1 == 0, "the FIFO flagged an overflow or underflow")
        bench.check(status >> CLOCK_LOST & 1 == 0, "an idle read as a lost clock")
    await run(tb, "phase_sweep", body)


@cocotb.test()
async def wake_patterns(tb):
    """PRBS7 after bring-up, idle, wake into PRBS31, idle, wake into PRBS7; streams checked bit by bit."""
    async def body(bench):
        await bench.bring_up(mode=PRBS7)
        await bench.clocks(100)
        wakes, changed, prbs_errors = [], 0, 0
        for pattern in (PRBS31, PRBS7):
            before = bench.driver_codes(), await bench.read(CODES), await bench.read(DEEMPH)
            await bench.enter_idle()
            await bench.clocks(20)
            first_word = len(bench.prbs_words)
            requested, enabled = await bench.wake_from_idle(pattern)
            await bench.clocks(100)
            after = bench.driver_codes(), await bench.read(CODES), await bench.read(DEEMPH)
            changed += sum(1 for old, new in zip(flatten(before), flatten(after)) if old != new)
            wakes.append(bench.wake_clocks(requested, enabled, sent=bench.prbs_words[first_word:]))
            bits = stream.bits_of(bench.segment_after(enabled).halves, 16)
            prbs_errors += stream.prbs31_errors(bits) if pattern == PRBS31 else stream.prbs7_errors(bits)
        first = bench.segments()[0]
        prbs_errors += stream.prbs7_errors(stream.bits_of(first.halves, 16))
        bench.figures.update(wake_word_clocks=max(wakes), codes_changed=changed, prbs_errors=prbs_errors)
        bench.check(prbs_errors == 0, f"{prbs_errors} bits off the PRBS reference")
        bench.check((await bench.read(STATUS)) >> CLOCK_LOST & 1 == 0, "an idle read as a lost clock")
        bench.check(changed == 0, f"{changed} codes changed across idle and wake")
    await run(tb, "wake_patterns", body)


@cocotb.test()
async def reset_outputs(tb):
    """Outputs during and after power-on reset, clk_par stopped throughout."""
    bench = Bench(tb, case_parameters())
    unknown = set()

    def look():
        for name in OUTPUTS:
            text = str(getattr(tb, name).value)
            for position, character in enumerate(text):
                if character not in "01":
                    unknown.add((name, position))

    tb.serial_running.value = 0
    tb.rst_n.value = 0
    await Timer(1, unit="ns")
    look()
    for _ in range(4):
        await RisingEdge(tb.clk_word)
    look()
    await FallingEdge(tb.clk_word)
    tb.rst_n.value = 1
    for _ in range(40):
        await RisingEdge(tb.clk_word)
        look()
    bench.check(str(tb.clk_par.value) == "0", "clk_par ran during the reset test")
    bench.check(not unknown, f"{len(unknown)} output bits X or Z after reset")
    if not unknown:
        bench.check((bench.value(tb.dem), bench.value(tb.pu), bench.value(tb.pd)) == CODES_AT_RESET,
                    "driver codes are not the reset codes")
        bench.check(bench.value(tb.data) == 0 and bench.value(tb.drv_en) == 0, "data or drv_en not reset")
        bench.check(bench.state() == "bias", f"sequencer in {bench.state()} with no serial clock")
    bench.figures["reset_unknown_outputs"] = len(unknown)
    bench.finish("reset_outputs")
    assert not bench.failures, "; ".join(bench.failures)


@cocotb.test()
async def lane(tb):
    """Reset, calibration and PRBS7 data at the lane's de-emphasis code; records what the gearbox sends."""
    bench = Bench(tb, case_parameters())
    half_words = int(bench.parameters["half_words"])
    up, down, failed = await bench.bring_up(mode=PRBS7, deemph=int(bench.parameters["deemph_code"]))
    result = {"code_up": up, "code_down": down, "failed": failed, "halves": [], "words": []}
    if not failed:
        await bench.clocks(half_words // 2 + 8)
        segment = bench.segments()[0]
        start = 0 if segment.samples[0].first_half else 1
        halves = segment.halves[start:start + half_words + half_words % 2]
        words = bench.prbs_words
        first = [i for i, w in enumerate(words) if w >> 16 == halves[0] and w & 0xFFFF == halves[1]]
        if not first:
            raise CaseFailure("the first word sent is not a word of the prbs module")
        words = words[first[0]:first[0] + len(halves) // 2]
        if stream.halves_of(words) != halves:
            raise CaseFailure("the half-words sent are not the prbs module's words in order")
        result.update(halves=halves, words=words, deemph=bench.value(tb.dem))
    write_result({"case": "lane", "failures": bench.failures, "figures": {}, "lane": result})
