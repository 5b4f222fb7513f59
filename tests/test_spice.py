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


@pytest.fixture(autouse=True)
def slots(tmp_path, monkeypatch):
    folder = tmp_path / "slots"
    monkeypatch.setenv("OKAPI_SLOTS", str(folder))
    return folder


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


def test_a_garbled_count_or_slot_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("OKAPI_WORKERS", "three")
    with pytest.raises(spice.SimError, match="OKAPI_WORKERS"):
        spice.run_command(["true"], tmp_path, tmp_path / "a.log")
    monkeypatch.setenv("OKAPI_WORKERS", "2")
    (tmp_path / "plain").write_text("")
    monkeypatch.setenv("OKAPI_SLOTS", str(tmp_path / "plain"))
    with pytest.raises(spice.SimError, match="slot folder"):
        spice.run_command(["true"], tmp_path, tmp_path / "b.log")
    assert not (tmp_path / "a.log").exists() and not (tmp_path / "b.log").exists()


def test_the_ledger_books_the_childs_cpu_time(tmp_path):
    burn = ("import time\n"
            "while time.process_time() < 0.3: pass\n"
            "print(time.process_time())\n")
    before = spice.ledger().get("test_burn", (0.0, 0, 0.0))
    spice.booked("test_burn", spice.run_command, [sys.executable, "-c", burn],
                 tmp_path, tmp_path / "burn.log")
    after = spice.ledger()["test_burn"]
    reported = float((tmp_path / "burn.log").read_text())
    assert reported >= 0.3
    assert after[0] - before[0] == pytest.approx(reported, rel=0.15)
    assert after[1] - before[1] == 1


# Each child writes its start and end time, in ns, next to the path it is given
RECORD = ["sh", "-c", "date +%s%N > $0.start; sleep 0.2; date +%s%N > $0.end"]

POOL = """
import sys
sys.path.insert(0, {root!r})
from okapi import spice
runs = [lambda k=k: spice.run_command({record!r} + [{folder!r} + f"/{{sys.argv[1]}}{{k}}"],
                                      {folder!r}, {folder!r} + f"/{{sys.argv[1]}}{{k}}.log")
        for k in range(5)]
sys.exit(max(spice.parallel(runs)))
"""


def most_at_once(folder):
    """Most recorded runs in `folder` that overlapped at one instant."""
    events = []
    for start in folder.glob("*.start"):
        end = start.with_suffix(".end")
        events += [(int(start.read_text()), 1), (int(end.read_text()), -1)]
    assert events
    running = most = 0
    for _, step in sorted(events):
        running += step
        most = max(most, running)
    return most


def test_threads_of_one_process_never_share_a_slot(tmp_path, monkeypatch):
    monkeypatch.setenv("OKAPI_WORKERS", "2")
    runs = [lambda k=k: spice.run_command(RECORD + [str(tmp_path / f"r{k}")], tmp_path,
                                          tmp_path / f"r{k}.log") for k in range(6)]
    assert spice.parallel(runs) == [0] * 6
    assert most_at_once(tmp_path) == 2


def test_processes_together_stay_within_the_count(tmp_path, slots):
    script = tmp_path / "pool.py"
    script.write_text(POOL.format(root=str(ROOT), record=RECORD, folder=str(tmp_path)))
    env = dict(os.environ, OKAPI_WORKERS="2", OKAPI_SLOTS=str(slots))
    pools = [subprocess.Popen([sys.executable, str(script), name], env=env)
             for name in ("first", "second", "third")]
    assert [pool.wait() for pool in pools] == [0, 0, 0]
    assert len(list(tmp_path.glob("*.end"))) == 15
    assert most_at_once(tmp_path) == 2


HOLD = """
import os, sys
sys.path.insert(0, {root!r})
from okapi import spice
os.nice(int(sys.argv[2]))
sys.exit(spice.run_command(["sh", "-c", sys.argv[3]], {folder!r}, {folder!r} + f"/{{sys.argv[1]}}.log"))
"""


def start_holder(tmp_path, name, niceness, command, env):
    script = tmp_path / "hold.py"
    if not script.exists():
        script.write_text(HOLD.format(root=str(ROOT), folder=str(tmp_path)))
    return subprocess.Popen([sys.executable, str(script), name, str(niceness), command], env=env)


def wait_for(test, tries=200):
    for _ in range(tries):
        if test():
            return True
        time.sleep(0.05)
    return False


def tickets(folder):
    return [p for p in folder.iterdir() if p.name.startswith("wait-")]


def test_a_killed_holder_frees_its_slot(tmp_path, slots, monkeypatch):
    monkeypatch.setenv("OKAPI_WORKERS", "1")
    env = dict(os.environ)
    holder = start_holder(tmp_path, "holder", 0, f"touch {tmp_path}/held; sleep 60", env)
    assert wait_for(lambda: (tmp_path / "held").exists())
    assert spice._take(slots, 1, 0) is None

    holder.kill()
    holder.wait()
    slot = spice._take(slots, 1, 0)
    assert slot is not None
    os.close(slot)
    assert spice.run_command(["true"], tmp_path, tmp_path / "after.log") == 0


def test_a_dead_waiters_ticket_is_removed_and_a_live_one_counts(slots):
    slots.mkdir()
    dead = slots / f"wait-00-{1:020d}-1-1"
    dead.write_text("")
    live = slots / f"wait-01-{2:020d}-1-2"
    held = spice._lock(live)
    behind = slots / f"wait-30-{3:020d}-1-3"
    behind.write_text("")
    second = spice._lock(slots / f"wait-02-{4:020d}-1-5")
    try:
        assert spice._waiting_ahead(slots, (25, 5, 1, 4), 8) == 2
        assert not dead.exists() and live.exists() and behind.exists()
        assert spice._waiting_ahead(slots, (25, 5, 1, 4), 1) == 1
        assert spice._waiting_ahead(slots, (0, 9, 1, 6), 8) == 0
    finally:
        os.close(held)
        os.close(second)


@pytest.mark.parametrize("older, newer, first", [(8, 2, "newer"), (2, 8, "older"), (4, 4, "older")])
def test_waiters_are_served_by_niceness_then_arrival(tmp_path, slots, older, newer, first):
    env = dict(os.environ, OKAPI_WORKERS="1", OKAPI_SLOTS=str(slots))
    release = tmp_path / "release"
    holder = start_holder(tmp_path, "holder", 0, f"touch {tmp_path}/held; "
                          f"while [ ! -e {release} ]; do sleep 0.05; done", env)
    assert wait_for(lambda: (tmp_path / "held").exists())

    order = tmp_path / "order.txt"
    waiters = []
    for name, niceness in (("older", older), ("newer", newer)):
        waiters.append(start_holder(tmp_path, name, niceness, f"echo {name} >> {order}", env))
        assert wait_for(lambda: len(tickets(slots)) == len(waiters))

    release.write_text("")
    assert [p.wait() for p in [holder] + waiters] == [0, 0, 0]
    assert order.read_text().split()[0] == first
    assert len(order.read_text().split()) == 2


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


# ---------------------------------------------------------------------------
# node lists of a deck, for a run's .ic
# ---------------------------------------------------------------------------

NESTED = """
.subckt inner a y vdd vss
xm1 y a vss vss sg13_lv_nmos w=1u l=0.13u
c1 mid vss 1f
r1 y mid 100
.ends
.subckt outer in out vdd vss
x1 in n1 vdd vss inner
x2 n1 out vdd vss inner
c9 n1 vss 2f
.ends
"""


def test_deck_nodes_name_every_internal_node_and_leave_held_ones_out():
    deck = "\n".join(["* nodes", "Vdd vdd 0 1.2", "Vin src 0 0", "Rin src in 100",
                      "xo in out vdd 0 outer", "Cl out 0 5f", "Cs out out 1f", ".ic v(in)=0",
                      ".control", "let rise = 1", "run", ".endc", ".end"])
    assert spice.deck_nodes(deck, NESTED) == ["in", "out", "xo.n1", "xo.x1.mid", "xo.x2.mid"]
    assert spice.subckt_nodes(NESTED, "inner") == (["a", "y", "vdd", "vss"], ["mid"])
    bodies = spice.subckt_bodies(NESTED)
    assert spice.instance_nodes(bodies, "inner", "xq") == ["xq.mid"]
    with pytest.raises(ValueError, match="no subcircuit"):
        spice.instance_nodes(bodies, "absent", "xq")
