# ---------------------------------------------------------------------------
# test_spice.py  plain decks, run pool and stopped benches
# ---------------------------------------------------------------------------
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from okapi import spice

ROOT = Path(__file__).resolve().parent.parent

DECK = """* rc step, for the runner's tests
.include header.spice
.include cells.spice
.param rval=1k tstop=2n
.csparam tstop={tstop}
vstep a 0 pulse(0 {vdd} 0 10p 10p 10n 20n)
rload a b {rval}
cload b 0 1p
.save v(b)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p $&tstop
wrdata out.txt v(b)
quit
.endc
.end
"""


@pytest.fixture
def decks(tmp_path, monkeypatch):
    folder = tmp_path / "decks"
    folder.mkdir()
    (folder / "rc.sp").write_text(DECK)
    monkeypatch.setattr(spice, "DECKS", folder)
    return folder


@pytest.fixture
def corner(tmp_path):
    return spice.corner_from_env(workdir=tmp_path / "run", corner="tt", blocks=["bias"])


# ---------------------------------------------------------------------------
# Plain decks
# ---------------------------------------------------------------------------

def test_parameters_replace_the_defaults(decks):
    text = spice.deck_text("rc", {"rval": 2500.0, "tstop": "5n"})
    assert ".param rval=2500 tstop=5n" in text
    assert text.startswith("* rc step")
    assert spice.deck_text("rc") == DECK


def test_a_misspelt_or_doubled_parameter_fails(decks):
    with pytest.raises(spice.SimError, match="rvall"):
        spice.deck_text("rc", {"rvall": 1})
    (decks / "twice.sp").write_text(DECK.replace(".param rval=1k", ".param rval=1k\n.param rval=2k"))
    with pytest.raises(spice.SimError, match="2 times"):
        spice.deck_text("twice", {"rval": 1})
    with pytest.raises(spice.SimError, match="single-word"):
        spice.deck_text("rc", {"rval": "1 k"})


def test_a_deck_without_title_or_file_fails(decks):
    (decks / "bare.sp").write_text(".param a=1\n.end\n")
    with pytest.raises(spice.SimError, match="title"):
        spice.deck_text("bare")
    with pytest.raises(spice.SimError, match="no deck"):
        spice.deck_text("nothere")


def test_a_parameter_reaches_the_simulation(decks, corner):
    slow, fast = spice.parallel([lambda: spice.run_deck(corner, "slow", "rc", {"rval": 4000}),
                                 lambda: spice.run_deck(corner, "fast", "rc", {"rval": 500})])
    # 1 - exp(-2 ns / tau) of a 1.2 V step, tau = R x 1 pF
    assert slow["v(b)"][-1] == pytest.approx(1.2 * (1 - 2.718281828 ** -0.5), rel=0.02)
    assert fast["v(b)"][-1] == pytest.approx(1.2 * (1 - 2.718281828 ** -4), rel=0.02)
    assert (corner.workdir / "slow" / "header.spice").resolve() == Path(corner.header).resolve()


def test_a_failed_run_names_its_deck_and_log(decks, corner):
    (decks / "broken.sp").write_text(DECK.replace("rload a b", "xload a b nosuchcell"))
    with pytest.raises(spice.SimError, match=r"deck .*broken/deck.sp, log .*broken/ngspice.log"):
        spice.run_deck(corner, "broken", "broken")


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

def test_workers_follow_the_machine_and_the_environment(monkeypatch):
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    monkeypatch.delenv("OKAPI_WORKERS", raising=False)
    assert spice.workers() == 8
    monkeypatch.setenv("OKAPI_WORKERS", "2")
    assert spice.workers() == 2
    monkeypatch.setenv("OKAPI_WORKERS", "32")
    assert spice.workers() == 8
    for garbled in ("0", "two", "-1"):
        monkeypatch.setenv("OKAPI_WORKERS", garbled)
        with pytest.raises(spice.SimError, match="OKAPI_WORKERS"):
            spice.workers()


def test_parallel_keeps_order_and_lets_every_call_finish():
    finished = []

    def slow(value):
        time.sleep(0.05 * value)
        finished.append(value)
        return value

    assert spice.parallel([lambda: slow(3), lambda: slow(1), lambda: slow(2)]) == [3, 1, 2]

    def fail():
        raise RuntimeError("first failure")

    finished.clear()
    with pytest.raises(RuntimeError, match="first failure"):
        spice.parallel([fail, lambda: slow(2)])
    assert finished == [2]


def test_runs_are_booked_to_their_account(tmp_path):
    before = spice.ledger()
    spice.parallel([lambda: spice.run_command(["true"], tmp_path, tmp_path / "a.log"),
                    lambda: spice.run_command(["true"], tmp_path, tmp_path / "b.log")],
                   account=["test_first", "test_second"])
    spice.booked("test_first", spice.run_command, ["true"], tmp_path, tmp_path / "c.log")
    after = spice.ledger()
    assert after["test_first"][1] - before.get("test_first", (0, 0, 0))[1] == 2
    assert after["test_second"][1] - before.get("test_second", (0, 0, 0))[1] == 1


def test_nested_runs_keep_the_callers_account(tmp_path):
    def two_runs():
        return spice.parallel([lambda: spice.run_command(["true"], tmp_path, tmp_path / "a.log"),
                               lambda: spice.run_command(["true"], tmp_path, tmp_path / "b.log")])

    before = spice.ledger().get("test_nested", (0, 0, 0))[1]
    spice.booked("test_nested", two_runs)
    spice.parallel([two_runs], account="test_nested")
    assert spice.ledger()["test_nested"][1] - before == 4


def test_an_exit_code_is_returned(tmp_path):
    assert spice.run_command(["sh", "-c", "exit 3"], tmp_path, tmp_path / "x.log") == 3
    assert spice.run_command(["sh", "-c", "echo hello"], tmp_path, tmp_path / "y.log") == 0
    assert (tmp_path / "y.log").read_text() == "hello\n"


def test_stopping_kills_the_running_children(tmp_path):
    codes = []
    worker = threading.Thread(target=lambda: codes.append(
        spice.run_command(["sleep", "30"], tmp_path, tmp_path / "sleep.log")))
    worker.start()
    time.sleep(0.3)
    spice.stop_children()
    worker.join(timeout=5)
    assert not worker.is_alive() and codes and codes[0] != 0


BENCH = """
import sys
sys.path.insert(0, {root!r})
from okapi import spice
spice.on_stop()
spice.parallel([lambda: spice.run_command(["sleep", "60"], {folder!r}, {folder!r} + f"/s{{k}}.log")
                for k in range(3)])
"""


@pytest.mark.parametrize("stop, code", [(signal.SIGTERM, 128 + signal.SIGTERM),
                                         (signal.SIGKILL, -signal.SIGKILL)])
def test_a_stopped_bench_ends_its_runs(tmp_path, stop, code):
    script = tmp_path / "bench.py"
    script.write_text(BENCH.format(root=str(ROOT), folder=str(tmp_path)))
    bench = subprocess.Popen([sys.executable, str(script)], env=dict(os.environ, OKAPI_WORKERS="3"))
    sleepers = []
    for _ in range(50):
        time.sleep(0.1)
        sleepers = children_of(bench.pid)
        if len(sleepers) >= 3:
            break
    assert len(sleepers) >= 3
    bench.send_signal(stop)
    assert bench.wait(timeout=10) == code
    time.sleep(0.3)
    assert not [pid for pid in sleepers if alive(pid)]


def children_of(pid):
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except OSError:
                continue
            if int(fields[1]) == pid:
                found.append(int(entry.name))
    return found


def alive(pid):
    try:
        state = (Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"
