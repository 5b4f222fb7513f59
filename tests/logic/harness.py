# ---------------------------------------------------------------------------
# harness.py  okapi_logic closed around the bit-by-bit model
# ---------------------------------------------------------------------------
import json
import os
import random
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.link import data_bits

REF_PS       = 8000
REF_S        = REF_PS * 1e-12
BUS_GUARD_PS = 1000

# register map
CTRL, STATUS, COUNT_DIFF, ERRORS, FA_RETURNS, SEARCH_COUNT = range(6)

ENABLE       = 1 << 0
IDLE         = 1 << 1
FORCE_BAND   = 1 << 2
SSC_EN       = 1 << 3
CLEAR_ERRORS = 1 << 8
HALF_RATE    = 1 << 9

STATES = ["OFF", "START", "SEARCH", "PLL", "LOCK", "TRACK", "READY", "IDLE", "FAIL"]
OFF, START, SEARCH, PLL, LOCK, TRACK, READY, IDLE_STATE, FAIL = range(9)

OUTPUTS       = ("vco_en", "div_rst", "band", "fa_sel", "vc_hold", "half_rate", "ready",
                 "cal_fail")
CONTROLS      = ("vco_en", "div_rst", "band", "fa_sel", "vc_hold", "half_rate")
POLLED        = (STATUS, ERRORS, FA_RETURNS, COUNT_DIFF)
POLL_EVERY    = 4
TRACE_COLUMNS = ("time_us", "state", "band", "fa_sel", "vctrl", "phase_ui", "count_diff")

# The loop dithers about its lock point with a period of tens of UI, so the phase handed on at
# ready is a mean over the last words, 256 UI, not one sample.
MEAN_WORDS = 16


class HarnessError(RuntimeError):
    pass


class Controls:
    """What Link.step reads: the logic's outputs towards the analog side."""
    __slots__ = ("en", "div_rst", "band", "fa_sel", "vc_hold", "half_rate")

    def __init__(self, en, div_rst, band, fa_sel, vc_hold, half_rate):
        self.en = en
        self.div_rst = div_rst
        self.band = band
        self.fa_sel = fa_sel
        self.vc_hold = vc_hold
        self.half_rate = half_rate


def prbs7_mispredictions(history, word, count=16):
    """Mispredicted bits of a word of `count` bits after seven earlier bits, and the new history.

    Bit j of the word is predicted as b[j-7] ^ b[j-6], as the logic's checker does.
    """
    stream = history | (word << 7)
    wrong = (stream ^ (stream << 7) ^ (stream << 6)) >> 7
    return (wrong & ((1 << count) - 1)).bit_count(), (stream >> count) & 0x7F


def signed16(value):
    return value - 0x10000 if value & 0x8000 else value


# ---------------------------------------------------------------------------
# Harness
# ---------------------------------------------------------------------------

class Harness:
    """Steps the model once per rx_clk cycle and drives the logic with its words."""

    def __init__(self, dut, trace_ps=100_000):
        self.dut = dut
        self.rx_clk = dut.rx_clk
        self.rx_data = dut.rx_data
        self.reg_write = dut.reg_write
        self.reg_addr = dut.reg_addr
        self.reg_wdata = dut.reg_wdata
        self.reg_rdata = dut.reg_rdata
        self.outputs = {name: getattr(dut, name) for name in OUTPUTS}

        self.link = None
        self.offset_ps = 0
        self.t_model = 0.0
        self.now_ps = 0
        self.steps = 0
        self.words = 0
        self.word = None
        self.recent_phases = deque(maxlen=MEAN_WORDS)
        self.phase_low = self.phase_high = None
        self.rx_running = False

        self.out = {}
        self.x_outputs = set()
        self.events = []

        self.writes = []
        self.write_edge = None
        self.write_times = []
        self.poll_index = 0
        self.poll_tick = 0
        self.poll_addr = None
        self.regs = {addr: 0 for addr in POLLED}
        self.errors_before_sync = 0
        self.diff_range = None          # least and greatest COUNT_DIFF polled since cleared

        self.history = 0
        self.harness_errors = 0
        self.corrupt_spans = []
        self.corrupt_rng = random.Random(0x2B)

        self.trace_ps = trace_ps
        self.next_trace_ps = 0
        self.trace = []
        self._started = False

    # -----------------------------------------------------------------------
    # start-up and run control
    # -----------------------------------------------------------------------

    async def start(self, link, reset_cycles=4):
        """Power-up reset with a fresh model whose time zero is the present ref_clk edge."""
        if not self._started:
            self.rx_clk.value = 0
            self.rx_data.value = 0
            self.reg_write.value = 0
            self.reg_addr.value = STATUS
            self.reg_wdata.value = 0
            self.dut.rst_n.value = 0
            Clock(self.dut.ref_clk, REF_PS, unit="ps", impl="gpi").start(start_high=True)
            for name, handle in self.outputs.items():
                cocotb.start_soon(self._watch(name, handle))
            await Timer(1, unit="ps")
            self.now_ps = 1
            for name, handle in self.outputs.items():
                self.out[name] = self._read(name, handle)
            self._started = True
        else:
            self.dut.rst_n.value = 0
            await self._stop_link()

        # a model starts on a ref_clk rising edge
        edge = -(-self.now_ps // REF_PS) * REF_PS
        if edge > self.now_ps:
            await Timer(edge - self.now_ps, unit="ps")
            self.now_ps = edge
        self.link = link
        self.offset_ps = edge
        self.t_model = 0.0
        self.rx_running = False
        self.recent_phases.clear()
        self.history = 0
        self.writes.clear()
        self.write_edge = None
        self.next_trace_ps = edge
        self.dut.rst_n.value = 0
        await self.run(reset_cycles)
        self.dut.rst_n.value = 1
        await self.run(2)

    async def _stop_link(self):
        if self.link is None:
            return
        for _ in range(2000):
            await self.step()
            if self.word is not None and self.word.period is None and not self.out["vco_en"]:
                return
        raise HarnessError("the VCO did not stop within 2000 steps of reset")

    async def run(self, max_steps, until=None):
        """Step until `until(self)` holds or max_steps have run; True when it held."""
        for _ in range(max_steps):
            await self.step()
            if until is not None and until(self):
                return True
        return until is None

    async def run_us(self, duration_us, max_steps=None):
        """Run for a span of simulated time, bounded by a step count as well."""
        end_ps = self.now_ps + round(duration_us * 1e6)
        if max_steps is None:
            max_steps = int(duration_us * 1e6 / 2000) + 16
        reached = await self.run(max_steps, lambda h: h.now_ps >= end_ps)
        if not reached:
            raise HarnessError(f"{duration_us} us did not pass within {max_steps} steps")

    async def write(self, addr, value, max_steps=64):
        """Register write on ref_clk; returns the ps time of the edge that took it."""
        self.writes.append((addr, value))
        count = len(self.write_times)
        if not await self.run(max_steps, lambda h: len(h.write_times) > count and not h.writes
                              and h.write_edge is None):
            raise HarnessError(f"register write to {addr} not taken within {max_steps} steps")
        return self.write_times[-1]

    # -----------------------------------------------------------------------
    # one model step
    # -----------------------------------------------------------------------

    def controls(self):
        out = self.out
        missing = [name for name in CONTROLS if out.get(name) is None]
        if missing:
            raise HarnessError(f"unknown value on {', '.join(missing)} at {self.now_ps} ps")
        return Controls(bool(out["vco_en"]), bool(out["div_rst"]), int(out["band"]),
                        bool(out["fa_sel"]), bool(out["vc_hold"]), bool(out["half_rate"]))

    async def step(self):
        controls = self.controls()
        word = self.link.step(controls)
        self.word = word
        self.recent_phases.append(getattr(word, "phase_mean_ui", None))
        low, high = getattr(word, "phase_low_ui", None), getattr(word, "phase_high_ui", None)
        if low is not None:
            self.phase_low = low if self.phase_low is None else min(self.phase_low, low)
            self.phase_high = high if self.phase_high is None else max(self.phase_high, high)
        self.steps += 1
        start = self.t_model
        end = word.time
        base = self.offset_ps
        end_ps = base + round(end * 1e12)

        if word.period is None:
            # stopped: rx_clk stays low, bus served at the ref_clk falling edge in this span
            self.rx_running = False
            middle_ps = (self.now_ps - REF_PS // 2) // REF_PS * REF_PS + REF_PS + REF_PS // 2
            if middle_ps < end_ps:
                await self._advance(middle_ps)
                self._bus()
            await self._advance(end_ps)
            if middle_ps == end_ps:
                self._bus()
        else:
            period = end - start
            if abs(word.period - period) > 1e-6 * period:
                raise HarnessError(f"model period {word.period} s disagrees with its times "
                                   f"{start} s to {end} s")
            bits = word.bits
            if self.corrupt_spans and self._corrupted(self.now_ps):
                bits ^= self.corrupt_rng.getrandbits(16)

            # the cycle's rising edge ends the previous word; none after a stop
            if self.rx_running:
                self.rx_clk.value = Immediate(1)
            await self._advance(base + round((start + 0.25 * period) * 1e12))
            self.rx_data.value = Immediate(bits & 0xFF)
            self._bus()
            await self._advance(base + round((start + 0.5 * period) * 1e12))
            self.rx_clk.value = Immediate(0)
            await self._advance(base + round((start + 0.75 * period) * 1e12))
            self.rx_data.value = Immediate(bits >> 8)
            self._bus()
            await self._advance(end_ps)
            self.rx_running = True

            data, count = data_bits(bits, controls.half_rate)
            wrong, self.history = prbs7_mispredictions(self.history, data, count)
            self.harness_errors += wrong
            self.words += 1
        self.t_model = end

        if self.now_ps >= self.next_trace_ps:
            self._trace()
            self.next_trace_ps += self.trace_ps

    async def _advance(self, target_ps):
        # a pending write must be released before the ref_clk edge after the one that takes it
        if self.write_edge is not None and target_ps > self.write_edge + REF_PS - BUS_GUARD_PS:
            release = self.write_edge + REF_PS // 2
            if release > self.now_ps:
                await Timer(release - self.now_ps, unit="ps")
                self.now_ps = release
            self._bus()
        if target_ps > self.now_ps:
            await Timer(target_ps - self.now_ps, unit="ps")
            self.now_ps = target_ps

    def _corrupted(self, time_ps):
        return any(start <= time_ps < end for start, end in self.corrupt_spans)

    # -----------------------------------------------------------------------
    # register bus and polling
    # -----------------------------------------------------------------------

    def _bus(self):
        phase = self.now_ps % REF_PS
        if phase < BUS_GUARD_PS or phase > REF_PS - BUS_GUARD_PS:
            return

        if self.write_edge is not None:
            if self.now_ps > self.write_edge:
                self.reg_write.value = 0
                self.write_times.append(self.write_edge)
                self.write_edge = None
                self.poll_addr = None
            return

        if self.writes:
            addr, value = self.writes.pop(0)
            self.reg_addr.value = addr
            self.reg_wdata.value = value
            self.reg_write.value = 1
            self.write_edge = (self.now_ps // REF_PS + 1) * REF_PS
            self.poll_addr = None
            return

        self.poll_tick = (self.poll_tick + 1) % POLL_EVERY
        if self.poll_tick:
            return
        if self.poll_addr is not None:
            value = self._read_rdata()
            if value is not None:
                self._store(self.poll_addr, value)
        self.poll_index = (self.poll_index + 1) % len(POLLED)
        self.poll_addr = POLLED[self.poll_index]
        self.reg_addr.value = self.poll_addr

    def _read_rdata(self):
        # the raw string read is several times cheaper than building a LogicArray
        text = self.reg_rdata._handle.get_signal_val_binstr()
        try:
            return int(text, 2)
        except ValueError:
            self.x_outputs.add("reg_rdata")
            return None

    def _store(self, addr, value):
        if addr == ERRORS and value < self.regs[ERRORS]:
            self.errors_before_sync += self.regs[ERRORS]
        if addr == COUNT_DIFF:
            diff = signed16(value)
            low, high = self.diff_range or (diff, diff)
            self.diff_range = (min(low, diff), max(high, diff))
        self.regs[addr] = value

    @property
    def state(self):
        return self.regs[STATUS] & 0xF

    @property
    def checker_synced(self):
        return bool(self.regs[STATUS] >> 7 & 1)

    @property
    def count_diff(self):
        return signed16(self.regs[COUNT_DIFF])

    @property
    def errors_total(self):
        """Checker errors over every sync since the model started."""
        return self.errors_before_sync + self.regs[ERRORS]

    async def refresh(self):
        """Read every polled register once, so that the figures are current."""
        for _ in range(2 * POLL_EVERY * (len(POLLED) + 1)):
            await self.step()

    # -----------------------------------------------------------------------
    # output watchers
    # -----------------------------------------------------------------------

    def _read(self, name, handle):
        value = handle.value
        if not value.is_resolvable:
            self.x_outputs.add(name)
            return None
        return int(value)

    async def _watch(self, name, handle):
        while True:
            await handle.value_change
            value = self._read(name, handle)
            if value != self.out.get(name):
                self.events.append((get_sim_time("ps"), name, value))
            self.out[name] = value

    def phase_span(self):
        """Least and greatest sampling phase since the last call, from the eye centre in UI;
        None before any data sample."""
        span = None if self.phase_low is None else (self.phase_low, self.phase_high)
        self.phase_low = self.phase_high = None
        return span

    def mean_phase(self):
        """Mean sampling phase over the last MEAN_WORDS words; None until each of them has one."""
        phases = self.recent_phases
        if len(phases) < MEAN_WORDS or any(phase is None for phase in phases):
            return None
        return sum(phases) / len(phases)

    def edges(self, name, value, after_ps=0):
        """Times at which output `name` took `value`, from after_ps on."""
        return [time for time, signal, level in self.events
                if signal == name and level == value and time >= after_ps]

    # -----------------------------------------------------------------------
    # trace
    # -----------------------------------------------------------------------

    def _trace(self):
        word = self.word
        vctrl = getattr(word, "vctrl", None)
        phase = getattr(word, "phase_ui", None)
        self.trace.append((round(self.now_ps * 1e-6, 4), self.state, self.out.get("band"),
                           self.out.get("fa_sel"),
                           None if vctrl is None else round(float(vctrl), 5),
                           None if phase is None else round(float(phase), 4),
                           self.count_diff))

    def save_trace(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(",".join(TRACE_COLUMNS) + "\n")
            for row in self.trace:
                handle.write(",".join("" if value is None else str(value) for value in row) + "\n")


# ---------------------------------------------------------------------------
# results files
# ---------------------------------------------------------------------------

class Results:
    """Figures and pass rules of one case, written as JSON whatever the outcome."""

    def __init__(self, case):
        self.case = case
        self.figures = {}
        self.checks = []
        self.notes = []
        self.runs = []

    def figure(self, name, value):
        self.figures[name] = value

    def check(self, name, value, low=None, high=None, ok=None):
        if ok is None:
            ok = value is not None and (low is None or value >= low) and (high is None or value <= high)
        self.checks.append({"name": name, "value": value, "min": low, "max": high, "ok": bool(ok)})
        return ok

    @property
    def passed(self):
        return bool(self.checks) and all(check["ok"] for check in self.checks)

    def write(self, folder, cpu_s, steps):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        record = {"case": self.case, "passed": self.passed, "figures": self.figures,
                  "checks": self.checks, "runs": self.runs, "notes": self.notes,
                  "cpu_s": round(cpu_s, 2), "steps": steps}
        path = folder / f"{self.case}.json"
        with open(path, "w") as handle:
            json.dump(record, handle, indent=1)
        return path


def out_folder():
    return Path(os.environ.get("OKAPI_LOGIC_OUT", "build/logic"))
