# ---------------------------------------------------------------------------
# test_cases.py  self-checking cases of the logic around the model
# ---------------------------------------------------------------------------
import os
import time

import cocotb

import scenario
from harness import (CTRL, ENABLE, FA_RETURNS, FAIL, IDLE, OFF, REF_PS, STATES, Harness,
                     Results, out_folder)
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
WAKE_BOUND_US = WAKE_STEPS * REF_PS * 1e-6
SEARCH_STEPS        = 4_000
CAL_FAIL_REF_CYCLES = 2_048
SETTLE_STEPS        = 250


def ppm_span_us():
    return float(os.environ.get("OKAPI_LOGIC_PPM_US", PPM_SPAN_US))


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
            "errors": harness.errors_total, "harness_errors": harness.harness_errors}


async def wait_ready(harness, since_ps, max_steps):
    """Time from since_ps to the rise of ready in us, and the state there; None when it never rose."""
    await harness.run(max_steps, ready_or_fail)
    rises = harness.edges("ready", 1, since_ps)
    if not rises or harness.out["cal_fail"] == 1:
        return None, snapshot(harness)
    return (rises[0] - since_ps) * 1e-6, snapshot(harness)


async def quiet_after_ready(harness, duration_us):
    """Checker errors and ready drops over a span after ready."""
    errors = harness.errors_total
    by_harness = harness.harness_errors
    start = harness.now_ps
    await harness.run_us(duration_us)
    await harness.refresh()
    drops = len(harness.edges("ready", 0, start))
    phase = getattr(harness.word, "phase_ui", None)
    return {"errors": harness.errors_total - errors,
            "harness_errors": harness.harness_errors - by_harness, "ready_drops": drops,
            "phase_ui": phase}


def check_settled(results, label, quiet):
    """The phase loop must have pulled the sampling phase towards the eye centre."""
    phase = quiet["phase_ui"]
    results.check(f"{label}_settled_phase_ui", None if phase is None else round(abs(phase), 4),
                  high=SETTLED_PHASE_UI)


async def cold_start(harness, link):
    await harness.start(link)
    enable_ps = await harness.write(CTRL, ENABLE)
    lock_us, state = await wait_ready(harness, enable_ps, COLD_STEPS)
    return enable_ps, lock_us, state


async def idle_then_wake(harness, idle_cycles, temperature=None):
    """Idle for idle_cycles of ref_clk, optionally change the die temperature, and wake."""
    idle_ps = await harness.write(CTRL, ENABLE | IDLE)
    end_ps = idle_ps + idle_cycles * REF_PS
    if not await harness.run(idle_cycles + 64, lambda h: h.now_ps >= end_ps - REF_PS):
        raise RuntimeError("idle span not reached")
    if temperature is not None:
        harness.link.temperature = temperature
    exit_ps = await harness.write(CTRL, ENABLE)
    return exit_ps


def record_lock(results, label, lock_us, limit):
    results.check(f"{label}_locked", lock_us is not None, ok=lock_us is not None)
    if lock_us is not None:
        results.check(f"{label}_us", round(lock_us, 3), high=limit)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@cocotb.test()
async def cold_lock(dut):
    case = Case(dut, "cold_lock")
    harness, results = case.harness, case.results
    times = []
    for start_ui in COLD_STARTS_UI:
        label = f"start_{start_ui:+.1f}ui"
        link = Link(case.params, DataSource(start_ui=start_ui))
        _, lock_us, state = await cold_start(harness, link)
        record_lock(results, label, lock_us, COLD_LOCK_LIMIT_US)
        run = {"start_ui": start_ui, "lock_us": lock_us, "at_ready": state}
        if lock_us is not None:
            quiet = await quiet_after_ready(harness, QUIET_AFTER_READY_US)
            run["after_ready"] = quiet
            results.check(f"{label}_errors_after_ready", quiet["errors"], high=0)
            results.check(f"{label}_harness_errors_after_ready", quiet["harness_errors"], high=0)
            results.check(f"{label}_ready_drops", quiet["ready_drops"], high=0)
            check_settled(results, label, quiet)
            if quiet["errors"] == 0 and quiet["ready_drops"] == 0:
                times.append(lock_us)
            else:
                times.append(COLD_BOUND_US)
        else:
            times.append(COLD_BOUND_US)
        results.runs.append(run)

    results.figure("cold_lock_us", round(max(times), 3))
    first = results.runs[0]["at_ready"]
    if results.runs[0]["lock_us"] is not None:
        results.figure("lock_band", first["band"])
        results.figure("lock_vctrl_v", first["vctrl"])
        results.figure("lock_phase_ui", first["phase_ui"])
    case.finish()


@cocotb.test()
async def wake(dut):
    case = Case(dut, "wake")
    harness, results = case.harness, case.results
    link = Link(case.params, DataSource(start_ui=WAKE_START_UI))
    _, lock_us, _ = await cold_start(harness, link)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)

    times = []
    if lock_us is not None:
        await harness.run_us(2.0)
        for phase in range(WAKE_PHASES):
            idle_cycles = IDLE_CYCLES + phase * WINDOW_CYCLES // WAKE_PHASES
            exit_ps = await idle_then_wake(harness, idle_cycles)
            wake_us, state = await wait_ready(harness, exit_ps, WAKE_STEPS)
            label = f"phase_{phase}"
            record_lock(results, label, wake_us, WAKE_LIMIT_US)
            run = {"phase": phase, "idle_cycles": idle_cycles, "wake_us": wake_us, "at_ready": state}
            if wake_us is not None:
                quiet = await quiet_after_ready(harness, 2.0)
                run["after_ready"] = quiet
                results.check(f"{label}_errors_after_ready", quiet["errors"], high=0)
                check_settled(results, label, quiet)
                if quiet["errors"] > 0:
                    wake_us = None
            results.runs.append(run)
            times.append(WAKE_BOUND_US if wake_us is None else wake_us)
            if wake_us is None:
                break

    times = times or [WAKE_BOUND_US]
    results.figure("wake_lock_us", round(max(times), 3))
    results.figure("worst_phase", times.index(max(times)))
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


@cocotb.test()
async def ppm_jitter(dut):
    case = Case(dut, "ppm_jitter", trace_ps=1_000_000)
    harness, results = case.harness, case.results
    span_us = ppm_span_us()
    data = DataSource(ppm=PPM, sj_uipp=SJ_UIPP, sj_hz=SJ_HZ, start_ui=PPM_START_UI)
    link = Link(case.params, data)
    _, lock_us, at_lock = await cold_start(harness, link)
    record_lock(results, "cold", lock_us, COLD_LOCK_LIMIT_US)

    if lock_us is not None:
        lock_ps = harness.edges("ready", 1)[0]
        await harness.refresh()
        returns_before = harness.regs[FA_RETURNS]
        errors_before = at_lock["errors"]
        harness_before = at_lock["harness_errors"]
        # 2 ns per step is far below the shortest rx_clk cycle
        end_ps = lock_ps + round(span_us * 1e6)
        await harness.run(int(span_us * 1e6 / 2000) + 64, lambda h: h.now_ps >= end_ps)
        await harness.refresh()

        run_us = (harness.now_ps - lock_ps) * 1e-6
        register_returns = harness.regs[FA_RETURNS] - returns_before
        edge_returns = len(harness.edges("fa_sel", 1, lock_ps))
        returns = max(register_returns, edge_returns)
        errors = harness.errors_total - errors_before
        by_harness = harness.harness_errors - harness_before

        results.figure("fa_returns", returns)
        results.figure("fa_run_us", round(run_us, 3))
        results.figure("ppm_checker_errors", errors)
        results.figure("harness_bit_errors", by_harness)
        results.runs.append({"lock_us": lock_us, "register_returns": register_returns,
                             "fa_sel_rises": edge_returns, "at_lock": at_lock,
                             "end": {"vctrl": harness.word.vctrl,
                                     "phase_ui": harness.word.phase_ui}})
        results.check("fa_returns", returns, high=0)
        results.check("fa_run_us", round(run_us, 3), low=span_us)
        results.check("ppm_checker_errors", errors, high=0)
        results.check("harness_bit_errors", by_harness, high=0)
    else:
        # no data lock, so no span after it and no checker count from it
        await harness.refresh()
        results.figure("fa_returns", harness.regs[FA_RETURNS])
        results.figure("fa_run_us", 0.0)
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

