# ---------------------------------------------------------------------------
# test_cases.py  self-checking cases of the logic around the model
# ---------------------------------------------------------------------------
import math
import os
import time

import cocotb

import scenario
from harness import (CTRL, ENABLE, FA_RETURNS, FAIL, HALF_RATE, IDLE, OFF, REF_PS, REF_S, SSC_EN,
                     STATES, STATUS, Harness, Results, out_folder)
from model.data import HALF_RATE as HALF_BIT_RATE
from model.data import DataSource
from model.link import Link

# ---------------------------------------------------------------------------
# Limits and bounds
# ---------------------------------------------------------------------------
COLD_LOCK_LIMIT_US   = 150.0
WAKE_LIMIT_US        = 25.0
QUIET_AFTER_READY_US = 10.0
PPM                  = 1000.0
SJ_UIPP              = 0.2
SJ_HZ                = 1e6
PPM_SPAN_US          = 2000.0
SSC_PPM              = 5000.0
SSC_HZ               = 33e3
SSC_SPAN_US          = 1000.0
SSC_TOLERANCE_PPM    = -300.0
SSC_TOLERANCE_US     = 8 / SSC_HZ * 1e6
SSC_PHASES           = 8
SSC_EXIT_COUNTS      = 5
BAND_POSITION        = (0.3, 0.7)
BAND_OFFSET          = 0.002
CORRUPT_US           = 2.0
SYNC_BITS            = 64

COLD_STARTS_UI   = (0.4, 0.3, 0.5, -0.3, -0.4)
WAKE_START_UI    = 0.5
PPM_START_UI     = 0.4
SETTLED_PHASE_UI = 0.25
WAKE_PHASES      = 8
WINDOW_CYCLES    = 2048
IDLE_CYCLES      = 625
TARGET_BANDS     = (5, 8, 11)

# step bounds, one step per rx_clk cycle or per stopped ref_clk cycle
COLD_STEPS          = 40_000
WAKE_STEPS          = 8_000

# A lock that never reaches a clean ready is printed as its whole bound, which lies beyond
# the limit, so that a broken loop fails its row with a figure instead of leaving none.
COLD_BOUND_US = COLD_STEPS * REF_PS * 1e-6
RATE_HOLD_US  = 10.0
WAKE_BOUND_US = WAKE_STEPS * REF_PS * 1e-6
SEARCH_STEPS        = 4_000
CAL_FAIL_REF_CYCLES = 2_048
SETTLE_STEPS        = 250


def ppm_span_us():
    return float(os.environ.get("OKAPI_LOGIC_PPM_US", PPM_SPAN_US))


def ssc_span_us():
    return float(os.environ.get("OKAPI_LOGIC_SSC_US", SSC_SPAN_US))


def spread_data(ssc_phase=0.0, ppm=0.0):
    """Down-spread data with the jitter of the +1000 ppm case, ssc_phase of a period in at t = 0."""
    return DataSource(ppm=ppm, sj_uipp=SJ_UIPP, sj_hz=SJ_HZ, start_ui=PPM_START_UI,
                      ssc_ppm=SSC_PPM, ssc_hz=SSC_HZ, ssc_phase=ssc_phase)


class Case:
    """One case's harness, results and CPU clock."""

    def __init__(self, dut, name, trace_ps=100_000):
        self.name = name
        self.harness = Harness(dut, trace_ps=trace_ps)
        self.results = Results(name)
        self.cpu = time.process_time()
        self.params = scenario.load_params()
        if os.environ.get("OKAPI_LOGIC_DEAD_LOOP") == "1":
            self.results.notes.append("phase loop dead: up_step = dn_step = 0, no integral pump")

    def finish(self):
        folder = out_folder()
        self.harness.save_trace(folder / f"{self.name}_trace.csv")
        if self.harness.x_outputs:
            self.results.check("outputs_resolved", sorted(self.harness.x_outputs), ok=False)
        self.results.write(folder, time.process_time() - self.cpu, self.harness.steps)
        summary = ", ".join(f"{name} = {value}" for name, value in self.results.figures.items())
        self.harness.dut._log.info("%s: %s (%s)", self.name,
                                   "pass" if self.results.passed else "FAIL", summary)
        failed = [check["name"] for check in self.results.checks if not check["ok"]]
        assert self.results.passed, f"{self.name} failed: {', '.join(failed) or 'no check ran'}"


# ---------------------------------------------------------------------------
# Shared steps
# ---------------------------------------------------------------------------

def ready_or_fail(harness):
    return harness.out["ready"] == 1 or harness.out["cal_fail"] == 1


def snapshot(harness):
    word = harness.word
    return {"time_ps": harness.now_ps, "band": harness.out["band"],
            "vctrl": getattr(word, "vctrl", None), "phase_ui": getattr(word, "phase_ui", None),
            "phase_mean_ui": harness.mean_phase(),
            "errors": harness.errors_total, "harness_errors": harness.harness_errors}


async def wait_ready(harness, since_ps, max_steps):
    """Time from since_ps to the rise of ready in us, and the state there; None when it never rose."""
    await harness.run(max_steps, ready_or_fail)
    rises = harness.edges("ready", 1, since_ps)
    if not rises or harness.out["cal_fail"] == 1:
        return None, snapshot(harness)
    return (rises[0] - since_ps) * 1e-6, snapshot(harness)


async def run_to(harness, end_ps):
    """Step until end_ps, bounded by one step for every 2 ns."""
    steps = (end_ps - harness.now_ps) // 2000 + 16
    if not await harness.run(steps, lambda h: h.now_ps >= end_ps):
        raise RuntimeError(f"{end_ps} ps not reached within {steps} steps")


def dither(span):
    return None if span is None else round(span[1] - span[0], 4)


async def quiet_after_ready(harness, duration_us):
    """Checker errors and ready drops over a span after ready, and the dither over its second
    half, once the loop has pulled in."""
    errors = harness.errors_total
    by_harness = harness.harness_errors
    start = harness.now_ps
    await run_to(harness, start + round(duration_us * 0.5e6))
    harness.phase_span()
    await run_to(harness, start + round(duration_us * 1e6))
    span = harness.phase_span()
    await harness.refresh()
    drops = len(harness.edges("ready", 0, start))
    phase = getattr(harness.word, "phase_ui", None)
    return {"errors": harness.errors_total - errors,
            "harness_errors": harness.harness_errors - by_harness, "ready_drops": drops,
            "phase_ui": phase, "phase_mean_ui": harness.mean_phase(),
            "vctrl": getattr(harness.word, "vctrl", None), "dither_uipp": dither(span)}


def check_settled(results, label, quiet):
    """The phase loop must have pulled the sampling phase towards the eye centre."""
    phase = quiet["phase_ui"]
    results.check(f"{label}_settled_phase_ui", None if phase is None else round(abs(phase), 4),
                  high=SETTLED_PHASE_UI)


async def cold_start(harness, link, mode=0):
    await harness.start(link)
    enable_ps = await harness.write(CTRL, ENABLE | mode)
    lock_us, state = await wait_ready(harness, enable_ps, COLD_STEPS)
    return enable_ps, lock_us, state


async def idle_then_wake(harness, idle_cycles, temperature=None, mode=0):
    """Idle for idle_cycles of ref_clk, optionally change the die temperature, and wake."""
    idle_ps = await harness.write(CTRL, ENABLE | IDLE | mode)
    end_ps = idle_ps + idle_cycles * REF_PS
    if not await harness.run(idle_cycles + 64, lambda h: h.now_ps >= end_ps - REF_PS):
        raise RuntimeError("idle span not reached")
    if temperature is not None:
        harness.link.temperature = temperature
    exit_ps = await harness.write(CTRL, ENABLE | mode)
    return exit_ps


def judge_quiet(results, label, quiet):
    """Checks of the span after ready; True when no error and no ready drop came."""
    results.check(f"{label}_errors_after_ready", quiet["errors"], high=0)
    results.check(f"{label}_harness_errors_after_ready", quiet["harness_errors"], high=0)
    results.check(f"{label}_ready_drops", quiet["ready_drops"], high=0)
    check_settled(results, label, quiet)
    return quiet["errors"] == 0 and quiet["ready_drops"] == 0


async def timed_cold_lock(harness, results, link, label, mode=0):
    """One cold lock and the quiet span after ready; returns its time and its record.

    A lock with errors or a ready drop after ready counts as the whole bound."""
    _, lock_us, state = await cold_start(harness, link, mode)
    record_lock(results, label, lock_us, COLD_LOCK_LIMIT_US)
    run = {"lock_us": lock_us, "at_ready": state}
    if lock_us is None:
        return COLD_BOUND_US, run
    run["after_ready"] = quiet = await quiet_after_ready(harness, QUIET_AFTER_READY_US)
    return (lock_us if judge_quiet(results, label, quiet) else COLD_BOUND_US), run


async def timed_wake(harness, results, exit_ps, label, quiet_us):
    """One wake from exit_ps and the quiet span after ready; returns its time, None when it
    failed, and its record."""
    wake_us, state = await wait_ready(harness, exit_ps, WAKE_STEPS)
    record_lock(results, label, wake_us, WAKE_LIMIT_US)
    run = {"wake_us": wake_us, "at_ready": state}
    if wake_us is None:
        return None, run
    run["after_ready"] = quiet = await quiet_after_ready(harness, quiet_us)
    return (wake_us if judge_quiet(results, label, quiet) else None), run


async def held_after_lock(harness, enable_ps, at_lock, span_us):
    """Returns to acquisition, checker and harness errors and window counts over span_us from
    the first ready after enable_ps."""
    lock_ps = harness.edges("ready", 1, enable_ps)[0]
    await harness.refresh()
    returns_before = harness.regs[FA_RETURNS]
    harness.diff_range = None

    # 2 ns per step is far below the shortest rx_clk cycle
    end_ps = lock_ps + round(span_us * 1e6)
    harness.phase_span()
    await harness.run(int(span_us * 1e6 / 2000) + 64, lambda h: h.now_ps >= end_ps)
    span = harness.phase_span()
    await harness.refresh()

    register_returns = harness.regs[FA_RETURNS] - returns_before
    edge_returns = len(harness.edges("fa_sel", 1, lock_ps))
    low, high = harness.diff_range or (None, None)
    return {"run_us": round((harness.now_ps - lock_ps) * 1e-6, 3),
            "returns": max(register_returns, edge_returns),
            "register_returns": register_returns, "fa_sel_rises": edge_returns,
            "errors": harness.errors_total - at_lock["errors"],
            "harness_errors": harness.harness_errors - at_lock["harness_errors"],
            "count_diff_low": low, "count_diff_high": high,
            "phase_error_peak_ui": None if span is None else round(max(-span[0], span[1]), 4),
            "end": {"vctrl": harness.word.vctrl, "phase_ui": harness.word.phase_ui}}


def record_hold(results, held, span_us, names):
    """Figures and checks of a hold after lock, under the case's names for returns, time and
    checker errors."""
    returns, run_us, errors = names
    results.figure(returns, held["returns"])
    results.figure(run_us, held["run_us"])
    results.figure(errors, held["errors"])
    results.figure("harness_bit_errors", held["harness_errors"])
    results.check(returns, held["returns"], high=0)
    results.check(run_us, held["run_us"], low=span_us)
    results.check(errors, held["errors"], high=0)
    results.check("harness_bit_errors", held["harness_errors"], high=0)


def record_lock(results, label, lock_us, limit):
    results.check(f"{label}_locked", lock_us is not None, ok=lock_us is not None)
    if lock_us is not None:
        results.check(f"{label}_us", round(lock_us, 3), high=limit)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def record_dither(results, name):
    """The worst dither over the starts, each over the second half of its quiet span."""
    dithers = [run.get("after_ready", {}).get("dither_uipp") for run in results.runs]
    dithers = [value for value in dithers if value is not None]
    if dithers:
        results.figure(name, max(dithers))


async def cold_lock_case(dut, name, rate, mode):
    """Cold locks from every data start at one rate."""
    case = Case(dut, name)
    harness, results = case.harness, case.results
    times = []
    for start_ui in COLD_STARTS_UI:
        link = Link(case.params, DataSource(start_ui=start_ui, **rate))
        lock_us, run = await timed_cold_lock(harness, results, link, f"start_{start_ui:+.1f}ui",
                                             mode)
        times.append(lock_us)
        results.runs.append({"start_ui": start_ui, **run})
    return case, times


@cocotb.test()
async def cold_lock(dut):
    case, times = await cold_lock_case(dut, "cold_lock", {}, 0)
    results = case.results
    results.figure("cold_lock_us", round(max(times), 3))
    record_dither(results, "cold_lock_dither_uipp")
    record_lane_start(results)
    case.finish()


def record_lane_start(results):
    """Band, vctrl and phase of the first start at ready and after its quiet span, which the
    transistor lane starts from."""
    first = results.runs[0]["at_ready"]
    if results.runs[0]["lock_us"] is not None:
        results.figure("lock_band", first["band"])
        results.figure("lock_vctrl_v", first["vctrl"])
        results.figure("lock_phase_ui", first["phase_mean_ui"])
        results.figure("lock_phase_last_ui", first["phase_ui"])
        # ready rises about 0.1 us after the handover, while the phase loop still pulls in, so
        # the lane starts from the loop as it stands at the end of the quiet span after ready
        settled = results.runs[0].get("after_ready") or {}
        results.figure("lock_settled_phase_ui", settled.get("phase_mean_ui"))
        results.figure("lock_settled_vctrl_v", settled.get("vctrl"))


@cocotb.test()
async def half_cold_lock(dut):
    case, times = await cold_lock_case(dut, "half_cold_lock", {"rate": HALF_BIT_RATE}, HALF_RATE)
    results = case.results
    results.figure("half_cold_lock_us", round(max(times), 3))

    # what the model assumes, and the dither once the loop has pulled in
    record_dither(results, "half_dither_uipp")
    results.figure("half_rj_rms_ps", round(1e12 * case.params.rj_rms, 3))
    results.figure("half_noise_mv_rms", 0.0)
    results.figure("half_mux_delay_ps", round(1e12 * case.params.half_rate_mux(), 3))
    results.figure("half_mux_delay_estimated", 1 if case.params.mux_delay is None else 0)
    record_lane_start(results)
    case.finish()


async def wake_case(dut, name, rate, mode):
    """A cold lock and then wakes at every place in the lock window, at one rate."""
    case = Case(dut, name)
    harness, results = case.harness, case.results
    link = Link(case.params, DataSource(start_ui=WAKE_START_UI, **rate))
    _, lock_us, _ = await cold_start(harness, link, mode)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)

    times = []
    if lock_us is not None:
        await harness.run_us(2.0)
        for phase in range(WAKE_PHASES):
            idle_cycles = IDLE_CYCLES + phase * WINDOW_CYCLES // WAKE_PHASES
            exit_ps = await idle_then_wake(harness, idle_cycles, mode=mode)
            wake_us, run = await timed_wake(harness, results, exit_ps, f"phase_{phase}", 2.0)
            results.runs.append({"phase": phase, "idle_cycles": idle_cycles, **run})
            times.append(WAKE_BOUND_US if wake_us is None else wake_us)
            if wake_us is None:
                break

    times = times or [WAKE_BOUND_US]
    results.figure("worst_phase", times.index(max(times)))
    return case, round(max(times), 3)


@cocotb.test()
async def wake(dut):
    case, worst = await wake_case(dut, "wake", {}, 0)
    case.results.figure("wake_lock_us", worst)
    case.finish()


@cocotb.test()
async def half_wake(dut):
    case, worst = await wake_case(dut, "half_wake", {"rate": HALF_BIT_RATE}, HALF_RATE)
    case.results.figure("half_wake_lock_us", worst)
    case.finish()


@cocotb.test()
async def drift_wake(dut):
    case = Case(dut, "drift_wake")
    harness, results = case.harness, case.results
    times = []
    for search_at, wake_at in (("cold", "hot"), ("hot", "cold")):
        label = f"{search_at}_to_{wake_at}"
        link = Link(case.params, DataSource(start_ui=WAKE_START_UI), temperature=search_at)
        _, lock_us, state = await cold_start(harness, link)
        record_lock(results, f"{label}_search", lock_us, COLD_LOCK_LIMIT_US)
        run = {"search_at": search_at, "wake_at": wake_at, "search_band": state["band"],
               "cold_lock_us": lock_us}
        wake_us = None
        if lock_us is not None:
            await harness.run_us(2.0)
            exit_ps = await idle_then_wake(harness, IDLE_CYCLES, temperature=wake_at)
            wake_us, state = await wait_ready(harness, exit_ps, WAKE_STEPS)
            record_lock(results, label, wake_us, WAKE_LIMIT_US)
            run.update(wake_us=wake_us, at_ready=state)
        results.runs.append(run)
        times.append(WAKE_BOUND_US if wake_us is None else wake_us)

    results.figure("drift_wake_us", round(max(times), 3))
    case.finish()


async def ppm_case(dut, name, rate, mode, names):
    """+1000 ppm with sinusoidal jitter, held from the first ready over the span, at one rate."""
    case = Case(dut, name, trace_ps=1_000_000)
    harness, results = case.harness, case.results
    span_us = ppm_span_us()
    data = DataSource(ppm=PPM, sj_uipp=SJ_UIPP, sj_hz=SJ_HZ, start_ui=PPM_START_UI, **rate)
    link = Link(case.params, data)
    enable_ps, lock_us, at_lock = await cold_start(harness, link, mode)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)

    held = None
    if lock_us is not None:
        held = await held_after_lock(harness, enable_ps, at_lock, span_us)
        record_hold(results, held, span_us, names)
        results.runs.append({"lock_us": lock_us, "at_lock": at_lock, **held})
    else:
        # no data lock, so no span after it and no checker count from it
        await harness.refresh()
        results.figure(names[0], harness.regs[FA_RETURNS])
        results.figure(names[1], 0.0)
    return case, held


@cocotb.test()
async def ppm_jitter(dut):
    case, _ = await ppm_case(dut, "ppm_jitter", {}, 0,
                             ("fa_returns", "fa_run_us", "ppm_checker_errors"))
    case.finish()


@cocotb.test()
async def half_ppm_jitter(dut):
    case, held = await ppm_case(dut, "half_ppm_jitter", {"rate": HALF_BIT_RATE}, HALF_RATE,
                                ("half_fa_returns", "half_fa_run_us", "half_ppm_checker_errors"))
    if held is not None and held["phase_error_peak_ui"] is not None:
        case.results.figure("half_phase_error_peak_ui", held["phase_error_peak_ui"])
    case.finish()


async def rate_through_idle(harness, data, old_mode, new_mode):
    """Idle at the old rate, the new data and the new rate written in idle, and the idle exit.

    Returns the exit time and the half_rate output just before the exit."""
    idle_ps = await harness.write(CTRL, ENABLE | IDLE | old_mode)
    await run_to(harness, idle_ps + IDLE_CYCLES // 2 * REF_PS)
    harness.link.feed(data)
    await harness.write(CTRL, ENABLE | IDLE | new_mode)
    await run_to(harness, idle_ps + IDLE_CYCLES * REF_PS)
    rate_in_idle = harness.out["half_rate"]
    exit_ps = await harness.write(CTRL, ENABLE | new_mode)
    return exit_ps, rate_in_idle


RATES = {"full": ({}, 0), "half": ({"rate": HALF_BIT_RATE}, HALF_RATE)}


@cocotb.test()
async def rate_change(dut):
    case = Case(dut, "rate_change")
    harness, results = case.harness, case.results
    link = Link(case.params, DataSource(start_ui=WAKE_START_UI))
    _, lock_us, _ = await cold_start(harness, link)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)

    times = []
    if lock_us is not None:
        await harness.run_us(2.0)
        for old, new in (("full", "half"), ("half", "full")):
            label = f"{old}_to_{new}"
            rate, mode = RATES[new]
            band = harness.out["band"]
            exit_ps, rate_in_idle = await rate_through_idle(
                harness, DataSource(start_ui=WAKE_START_UI, **rate), RATES[old][1], mode)
            results.check(f"{label}_rate_taken_in_idle", rate_in_idle, ok=rate_in_idle == bool(mode))
            wake_us, run = await timed_wake(harness, results, exit_ps, label, 2.0)
            results.check(f"{label}_band_kept", harness.out["band"], ok=harness.out["band"] == band)
            results.runs.append({"change": label, "band": band, **run})
            times.append(WAKE_BOUND_US if wake_us is None else wake_us)
            if wake_us is None:
                break

    times = times or [WAKE_BOUND_US]
    results.figure("rate_change_us", round(max(times), 3))
    case.finish()


@cocotb.test()
async def rate_write_in_lock(dut):
    """A rate written while the loop runs must wait for the next idle, in both directions."""
    case = Case(dut, "rate_write_in_lock")
    harness, results = case.harness, case.results
    link = Link(case.params, DataSource(start_ui=WAKE_START_UI))
    _, lock_us, _ = await cold_start(harness, link)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)
    if lock_us is None:
        case.finish()
        return

    await harness.run_us(2.0)
    for old, new in (("full", "half"), ("half", "full")):
        label = f"{old}_to_{new}"
        old_mode, new_mode = RATES[old][1], RATES[new][1]

        # written in lock: nothing may change
        write_ps = await harness.write(CTRL, ENABLE | new_mode)
        quiet = await quiet_after_ready(harness, RATE_HOLD_US)
        changes = len([t for t, name, _ in harness.events
                       if name == "half_rate" and t >= write_ps])
        results.check(f"{label}_rate_held_in_lock", changes, high=0)
        results.check(f"{label}_status_rate_held", harness.regs[STATUS] >> 12 & 1,
                      ok=(harness.regs[STATUS] >> 12 & 1) == bool(old_mode))
        results.check(f"{label}_errors_in_lock", quiet["errors"], high=0)
        results.check(f"{label}_harness_errors_in_lock", quiet["harness_errors"], high=0)
        results.check(f"{label}_ready_drops_in_lock", quiet["ready_drops"], high=0)

        # taken at the next idle, and the wake runs at the new rate
        exit_ps, rate_in_idle = await rate_through_idle(
            harness, DataSource(start_ui=WAKE_START_UI, **RATES[new][0]), new_mode, new_mode)
        results.check(f"{label}_rate_taken_in_idle", rate_in_idle, ok=rate_in_idle == bool(new_mode))
        wake_us, run = await timed_wake(harness, results, exit_ps, label, 2.0)
        await harness.refresh()
        results.check(f"{label}_status_rate_taken", harness.regs[STATUS] >> 12 & 1,
                      ok=(harness.regs[STATUS] >> 12 & 1) == bool(new_mode))
        results.runs.append({"change": label, "write_ps": write_ps, "in_lock": quiet, **run})
        if wake_us is None:
            break
    case.finish()


@cocotb.test()
async def ssc_cold_lock(dut):
    case = Case(dut, "ssc_cold_lock")
    harness, results = case.harness, case.results
    times = []
    for index in range(SSC_PHASES):
        ssc_phase = index / SSC_PHASES
        link = Link(case.params, spread_data(ssc_phase))
        lock_us, run = await timed_cold_lock(harness, results, link, f"spread_{ssc_phase:.3f}",
                                             SSC_EN)
        times.append(lock_us)
        results.runs.append({"ssc_phase": ssc_phase, **run})

    results.figure("ssc_cold_lock_us", round(max(times), 3))
    results.figure("worst_ssc_phase", times.index(max(times)) / SSC_PHASES)
    case.finish()


def idle_to_spread_phase(harness, ssc_phase):
    """Idle cycles from now to an idle exit at ssc_phase of the spread, at least IDLE_CYCLES."""
    now = (harness.now_ps - harness.offset_ps) * 1e-12
    start_phase = harness.link.wave.ssc_phase
    earliest = (now + IDLE_CYCLES * REF_S) * SSC_HZ + start_phase
    exit_cycles = math.ceil(earliest - ssc_phase) + ssc_phase
    return round(((exit_cycles - start_phase) / SSC_HZ - now) / REF_S)


@cocotb.test()
async def ssc_wake(dut):
    case = Case(dut, "ssc_wake")
    harness, results = case.harness, case.results
    link = Link(case.params, spread_data())
    _, lock_us, _ = await cold_start(harness, link, SSC_EN)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)

    # every idle exit falls at its own place in the spread
    times = []
    if lock_us is not None:
        await harness.run_us(2.0)
        for index in range(SSC_PHASES):
            ssc_phase = index / SSC_PHASES
            idle_cycles = idle_to_spread_phase(harness, ssc_phase)
            exit_ps = await idle_then_wake(harness, idle_cycles, mode=SSC_EN)
            wake_us, run = await timed_wake(harness, results, exit_ps, f"spread_{ssc_phase:.3f}",
                                            QUIET_AFTER_READY_US)
            results.runs.append({"ssc_phase": ssc_phase, "idle_cycles": idle_cycles, **run})
            times.append(WAKE_BOUND_US if wake_us is None else wake_us)
            if wake_us is None:
                break

    times = times or [WAKE_BOUND_US]
    results.figure("ssc_wake_lock_us", round(max(times), 3))
    results.figure("worst_ssc_phase", times.index(max(times)) / SSC_PHASES)
    case.finish()


@cocotb.test()
async def ssc_track(dut):
    case = Case(dut, "ssc_track")
    harness, results = case.harness, case.results
    span_us = ssc_span_us()

    # the spread as specified, from enable on
    enable_ps, lock_us, at_lock = await cold_start(harness, Link(case.params, spread_data()),
                                                   SSC_EN)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)
    results.figure("ssc_track_lock_us", round(COLD_BOUND_US if lock_us is None else lock_us, 3))
    if lock_us is not None:
        held = await held_after_lock(harness, enable_ps, at_lock, span_us)
        record_hold(results, held, span_us, ("ssc_fa_returns", "ssc_run_us", "ssc_checker_errors"))
        results.runs.append({"run": "spread", "lock_us": lock_us, "at_lock": at_lock, **held})

        # the windows must have read beyond the exit that holds without ssc_en
        low = held["count_diff_low"]
        results.figure("ssc_count_diff_low", low)
        results.check("spread_beyond_plain_exit", low, high=-SSC_EXIT_COUNTS)
    else:
        # no data lock, so no span after it and no checker count from it
        await harness.refresh()
        results.figure("ssc_fa_returns", harness.regs[FA_RETURNS])
        results.figure("ssc_run_us", 0.0)

    # the transmitter 300 ppm slow as well
    enable_ps, lock_us, at_lock = await cold_start(
        harness, Link(case.params, spread_data(ppm=SSC_TOLERANCE_PPM)), SSC_EN)
    record_lock(results, "tolerance_cold", lock_us, COLD_LOCK_LIMIT_US)
    if lock_us is not None:
        held = await held_after_lock(harness, enable_ps, at_lock, SSC_TOLERANCE_US)
        results.runs.append({"run": "tolerance", "ppm": SSC_TOLERANCE_PPM, "lock_us": lock_us,
                             **held})
        results.check("tolerance_fa_returns", held["returns"], high=0)
        results.check("tolerance_checker_errors", held["errors"], high=0)
        results.check("tolerance_harness_bit_errors", held["harness_errors"], high=0)

    # without ssc_en the same spread must end the lock
    await harness.start(Link(case.params, spread_data()))
    enable_ps = await harness.write(CTRL, ENABLE)
    handed = await harness.run(COLD_STEPS, lambda h: h.out["fa_sel"] == 0)
    returned = False
    if handed:
        handover_ps = harness.now_ps
        returned = await harness.run(int(4 / SSC_HZ / REF_S) + 64,
                                     lambda h: h.out["fa_sel"] == 1)
        return_us = (harness.now_ps - handover_ps) * 1e-6 if returned else None
        results.runs.append({"run": "without ssc_en", "return_us": return_us,
                             "handover_us": (handover_ps - enable_ps) * 1e-6})
    results.check("return_without_ssc_en", returned, ok=returned)
    case.finish()


@cocotb.test()
async def band_target(dut):
    case = Case(dut, "band_target")
    harness, results = case.harness, case.results
    positions = []
    for side, offset in (("above", BAND_OFFSET), ("below", -BAND_OFFSET)):
        for target_band in TARGET_BANDS:
            # 500 MHz 0.2 % above or below band k at vc_mid, so band k is the nearest by far
            f_band = scenario.frequency(case.params, target_band, scenario.vc_mid(case.params))
            factor = scenario.F_TARGET / (1 + offset) / f_band
            params = scenario.scale_vco(case.params, factor)
            link = Link(params, DataSource(start_ui=WAKE_START_UI))
            await harness.start(link)
            enable_ps = await harness.write(CTRL, ENABLE)
            ended = await harness.run(SEARCH_STEPS, lambda h: (h.out["vc_hold"] == 0
                                                                or h.out["cal_fail"] == 1))
            label = f"{side}_band_{target_band}"
            chosen = harness.out["band"]
            position = scenario.band_position(params, chosen)
            results.check(f"{label}_search_ended", ended and harness.out["cal_fail"] == 0,
                          ok=ended and harness.out["cal_fail"] == 0)
            results.check(f"{label}_nearest_band", chosen, ok=chosen == target_band)
            results.check(f"{label}_position", round(position, 4), *BAND_POSITION)
            positions.append(position)
            results.runs.append({"side": side, "band": target_band, "scale": factor,
                                 "chosen": chosen, "nearest": target_band, "position": position,
                                 "search_us": (harness.now_ps - enable_ps) * 1e-6})
    results.figure("band_position_min", round(min(positions), 4))
    results.figure("band_position_max", round(max(positions), 4))
    case.finish()


@cocotb.test()
async def corrupt_wake(dut):
    case = Case(dut, "corrupt_wake")
    harness, results = case.harness, case.results
    link = Link(case.params, DataSource(start_ui=WAKE_START_UI))
    _, lock_us, _ = await cold_start(harness, link)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)
    if lock_us is None:
        case.finish()
        return
    await harness.run_us(2.0)
    span_ps = round(CORRUPT_US * 1e6)
    sync_ps = SYNC_BITS * 500

    # first 2 us of data after the idle exit
    exit_ps = await idle_then_wake(harness, IDLE_CYCLES)
    harness.corrupt_spans = [(exit_ps, exit_ps + span_ps)]
    wake_us, state = await wait_ready(harness, exit_ps, WAKE_STEPS)
    record_lock(results, "exit_corrupted", wake_us, WAKE_LIMIT_US)
    run = {"span": "idle exit", "corrupt_ps": harness.corrupt_spans[0], "wake_us": wake_us}
    if wake_us is not None:
        ready_ps = exit_ps + round(wake_us * 1e6)
        results.check("exit_corrupted_ready_after_span", ready_ps - exit_ps - span_ps,
                      low=sync_ps)
        quiet = await quiet_after_ready(harness, 2.0)
        run["after_ready"] = quiet
        results.check("exit_corrupted_errors_after_ready", quiet["errors"], high=0)
    results.runs.append(run)

    # 2 us of corrupted data from the lock, when the checker must sync afresh
    harness.corrupt_spans = []
    await harness.run_us(2.0)
    exit_ps = await idle_then_wake(harness, IDLE_CYCLES)
    handed = await harness.run(WAKE_STEPS, lambda h: h.out["fa_sel"] == 0 or h.out["cal_fail"] == 1)
    run = {"span": "lock"}
    if handed and harness.out["fa_sel"] == 0:
        lock_ps = harness.now_ps
        harness.corrupt_spans = [(lock_ps, lock_ps + span_ps)]
        wake_us, state = await wait_ready(harness, exit_ps, WAKE_STEPS)
        run.update(corrupt_ps=harness.corrupt_spans[0], wake_us=wake_us)
        results.check("lock_corrupted_locked", wake_us is not None, ok=wake_us is not None)
        if wake_us is not None:
            ready_ps = exit_ps + round(wake_us * 1e6)
            results.check("lock_corrupted_ready_after_span", ready_ps - lock_ps - span_ps,
                          low=sync_ps)
            quiet = await quiet_after_ready(harness, 2.0)
            run["after_ready"] = quiet
            results.check("lock_corrupted_errors_after_ready", quiet["errors"], high=0)
    else:
        results.check("lock_corrupted_handover", False, ok=False)
    results.runs.append(run)
    results.figure("corrupt_wake_us", wake_us)
    case.finish()


@cocotb.test()
async def cal_fail(dut):
    case = Case(dut, "cal_fail")
    harness, results = case.harness, case.results
    vc = scenario.vc_mid(case.params)
    slowest = scenario.frequency(case.params, 0, vc)
    fastest = scenario.frequency(case.params, 15, vc)
    tables = (("slow", 0.90 * scenario.F_TARGET / fastest),
              ("fast", 1.10 * scenario.F_TARGET / slowest))
    for label, factor in tables:
        link = Link(scenario.scale_vco(case.params, factor), DataSource(start_ui=WAKE_START_UI))
        await harness.start(link)
        enable_ps = await harness.write(CTRL, ENABLE)
        raised = await harness.run(CAL_FAIL_REF_CYCLES * 4,
                                   lambda h: h.out["cal_fail"] == 1 or h.out["ready"] == 1)
        rises = harness.edges("cal_fail", 1, enable_ps)
        cycles = int(rises[0] - enable_ps) // REF_PS if rises else None
        results.check(f"{label}_cal_fail_cycles", cycles, high=CAL_FAIL_REF_CYCLES)
        results.check(f"{label}_no_ready", len(harness.edges("ready", 1, enable_ps)), high=0)

        await harness.run(SETTLE_STEPS)
        await harness.refresh()
        held = harness.out["cal_fail"] == 1 and harness.state == FAIL
        results.check(f"{label}_held_in_fail", STATES[harness.state] if harness.state < len(STATES)
                      else harness.state, ok=held)

        await harness.write(CTRL, 0)
        await harness.run(SETTLE_STEPS)
        await harness.refresh()
        cleared = harness.out["cal_fail"] == 0 and harness.state == OFF
        results.check(f"{label}_cleared_by_disable", harness.out["cal_fail"], ok=cleared)
        results.runs.append({"table": label, "scale": factor, "raised": raised,
                             "cal_fail_cycles": cycles})
    results.figure("cal_fail_cycles", max((run["cal_fail_cycles"] or 0) for run in results.runs))
    case.finish()

