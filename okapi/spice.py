# ---------------------------------------------------------------------------
# spice.py  ngspice runs at one corner
# ---------------------------------------------------------------------------
import contextlib
import contextvars
import dataclasses
import fcntl
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "decks"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"

# Leaf blocks in the order the netlist lists them; rx_lane only wires them
# and is included by the lane deck.
BLOCKS = ["rx_pad", "term", "ctle", "slicer", "retime", "bbpd", "demux",
          "pfd", "cp", "lf", "vco", "clkbuf", "div4", "refbuf", "bias"]

# Drawn blocks: hand runs take their extraction where `make merged` has written it
EXTRACTED = {"vco": ROOT / "build" / "merged" / "vco.spice"}

# Hand runs use the same corners as the locked limits
CORNERS = {
    "tt":      dict(process="tt", vdd=1.20, temp=27,  res="typ", cap="typ", hbt="typ", wire=1.0),
    "ss_hot":  dict(process="ss", vdd=1.14, temp=105, res="wcs", cap="wcs", hbt="wcs", wire=1.1),
    "ff_cold": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs", wire=0.9),
}


class SimError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    wire: float
    header: Path
    netlist: Path
    workdir: Path
    seed: int = 0

    def deck(self, title, body, analysis, signals, output="out.txt", step_format=None):
        """Deck text: title, header, cells, body, and a control block that writes `signals`."""
        lines = [f"* {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 body.strip(),
                 ".control",
                 "set num_threads=1",
                 "set wr_singlescale",
                 "set wr_vecnames",
                 "option numdgt=9",
                 analysis.strip(),
                 f"wrdata {output} " + " ".join(signals),
                 "quit",
                 ".endc",
                 ".end", ""]
        return "\n".join(lines)


def _hand_header(name, path, seed=None):
    c = CORNERS[name]
    res = "res_typ" if c["res"] == "typ" else f"res_{c['res']}"
    cap = "cap_typ" if c["cap"] == "typ" else f"cap_{c['cap']}"
    hbt = "hbt_typ" if c["hbt"] == "typ" else f"hbt_{c['hbt']}"
    mos = f"mos_{c['process']}"
    if seed:
        mos, res, cap = mos + "_mismatch", "res_typ_mismatch", "cap_typ_mismatch"
    text = [f"* {name} (hand run)",
            f".lib {MODELS}/cornerMOSlv.lib {mos}",
            f".lib {MODELS}/cornerMOShv.lib {mos}",
            f".lib {MODELS}/cornerRES.lib {res}",
            f".lib {MODELS}/cornerCAP.lib {cap}",
            f".lib {MODELS}/cornerHBT.lib {hbt}",
            f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
            f".option seed={seed or 1}",
            f".temp {c['temp']}",
            f".param vdd={c['vdd']}",
            f".param wire={c['wire']}", ""]
    path.write_text("\n".join(text))


def _hand_netlist(path, blocks=None):
    parts = []
    for block in blocks or BLOCKS:
        source = ROOT / "spice" / f"{block}.sp"
        drawn = EXTRACTED.get(block)
        if drawn is not None and drawn.exists():
            source = drawn
        elif drawn is not None:
            print(f"note: hand run with the schematic of {block}, as {drawn} is missing "
                  f"(make merged)", file=sys.stderr)
        if source.exists():
            parts.append(source.read_text())
    path.write_text("\n".join(parts))


def _netlist_lines(text):
    """Lines of a netlist with comments cut and continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def _element_nodes(words):
    """Nodes of one element line and, for an instance, its subcircuit's name."""
    head = words[0].lower()
    if head[0] == "x":
        fields = [w.lower() for w in words[1:] if "=" not in w]
        return fields[:-1], fields[-1]
    if head[0] in "crlvi":
        return [w.lower() for w in words[1:3]], None
    return [], None


def subckt_bodies(text):
    """Ports and element lines of every subcircuit in a netlist text, the first definition of
    a name winning."""
    bodies, body = {}, None
    for line in _netlist_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            body = ([w.lower() for w in words[2:] if "=" not in w], [])
            bodies.setdefault(words[1].lower(), body)
        elif head.startswith(".ends"):
            body = None
        elif body is not None and not head.startswith((".", "*")):
            body[1].append(words)
    return bodies


def subckt_nodes(text, name):
    """Ports and internal nodes of subcircuit `name` in a netlist text."""
    bodies = subckt_bodies(text)
    if name not in bodies:
        raise ValueError(f"no subcircuit {name}")
    ports, lines = bodies[name]
    nodes = []
    for words in lines:
        if words[0][0].lower() in "vi":
            continue
        for node in _element_nodes(words)[0]:
            if node not in nodes:
                nodes.append(node)
    return ports, [n for n in nodes if n not in ports and n not in ("0", "gnd")]


def instance_nodes(bodies, cell, prefix):
    """Hierarchical names of the internal nodes of `cell` placed as instance `prefix`, those
    of the subcircuits inside it that `bodies` defines included."""
    if cell not in bodies:
        raise ValueError(f"no subcircuit {cell}")
    ports, lines = bodies[cell]
    out = []
    for words in lines:
        nodes, inner = _element_nodes(words)
        for node in nodes:
            name = f"{prefix}.{node}"
            if node not in ports and node not in ("0", "gnd") and name not in out:
                out.append(name)
        if inner in bodies:
            out += [n for n in instance_nodes(bodies, inner, f"{prefix}.{words[0].lower()}")
                    if n not in out]
    return out


def deck_nodes(deck, netlist):
    """Every node of a deck's top level that no voltage source holds, and every internal node
    of its instances, by hierarchical name. deck is the deck's text with its generated
    includes appended, netlist the text that defines its subcircuits."""
    bodies = subckt_bodies(netlist)
    top, held, inside = [], set(), False
    for line in _netlist_lines(deck):
        words = line.split()
        head = words[0].lower()
        if head in (".subckt", ".control"):
            inside = True
        elif head.startswith((".ends", ".endc")):
            inside = False
        if inside or head.startswith((".", "*")):
            continue
        nodes, inner = _element_nodes(words)
        if head[0] == "v":
            held.update(nodes)
        for node in nodes:
            if node not in top:
                top.append(node)
        if inner in bodies:
            top += [n for n in instance_nodes(bodies, inner, head) if n not in top]
    return [n for n in top if n not in held and n not in ("0", "gnd")]


def ic_lines(voltages, form="{:.9g}"):
    """.ic lines, six nodes a line, of a mapping of node to voltage."""
    items = [f"v({node})={form.format(value)}" for node, value in voltages.items()]
    return [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]


def defines(corner, cell):
    """True when the corner's netlist defines subcircuit `cell`."""
    text = Path(corner.netlist).read_text()
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I) is not None


def require_cells(corner, cells):
    missing = [cell for cell in cells if not defines(corner, cell)]
    if missing:
        raise SimError(f"netlist {corner.netlist} has no subcircuit {', '.join(missing)}")


def with_fixtures(corner, blocks):
    """The corner with schematic fixtures added to its netlist: each block of `blocks`
    that the netlist does not define is appended from spice/, so that a bench on one
    drawn block can feed and load it as the lane does."""
    text = Path(corner.netlist).read_text()
    parts = [text]
    for block in blocks:
        if defines(corner, block):
            continue
        source = ROOT / "spice" / f"{block}.sp"
        if not source.exists():
            raise SimError(f"no schematic {source} for fixture {block}")
        parts.append(source.read_text())
    path = Path(corner.workdir) / "cells_with_fixtures.spice"
    path.write_text("\n".join(parts))
    return dataclasses.replace(corner, netlist=path)


def corner_from_env(workdir=None, corner="tt", blocks=None, seed=None):
    """The corner that signoff hands a command bench, or a hand run of `corner`."""
    env = os.environ
    if env.get("SIGNOFF_HEADER"):
        work = Path(workdir or env["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
        return Corner(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_TEMP"]), float(env.get("SIGNOFF_WIRE", "1.0")),
                      Path(env["SIGNOFF_HEADER"]), Path(env["SIGNOFF_NETLIST"]), work,
                      int(env.get("SIGNOFF_SEED") or 0))
    work = Path(workdir or ROOT / "build" / "hand" / corner)
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = work / "header.spice", work / "cells.spice"
    _hand_header(corner, header, seed)
    _hand_netlist(netlist, blocks)
    c = CORNERS[corner]
    return Corner(corner, c["vdd"], c["temp"], c["wire"], header, netlist, work, seed or 0)


def _spiceinit(folder):
    source = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(source, folder / ".spiceinit")


ERROR_PATTERNS = re.compile(r"(^|\s)(error|fatal)\b|could not find|unknown subckt|"
                            r"timestep too small|singular matrix|no such vector|"
                            r"measure .* failed", re.I)


# ---------------------------------------------------------------------------
# Plain decks
# ---------------------------------------------------------------------------

PARAM_LINE = re.compile(r"^\.param\s", re.I)


def deck_path(name):
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise SimError(f"no deck {path}")
    return path


def deck_text(name, params=None):
    """A plain deck of benches/decks with the given .param defaults replaced.

    Every name in `params` must stand as NAME=VALUE on a .param line of the deck, so that a
    misspelt parameter fails instead of leaving the default in place.
    """
    text = deck_path(name).read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise SimError(f"deck {name} has no title line")
    for key, value in (params or {}).items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", key):
            raise SimError(f"bad parameter name {key!r}")
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            value = f"{value:.9g}"
        value = str(value)
        if not value or any(ch.isspace() for ch in value):
            raise SimError(f"parameter {key} of deck {name} has no single-word value")
        pattern = re.compile(rf"(?<![A-Za-z0-9_]){re.escape(key)}=\S+", re.I)
        found = 0
        for k, line in enumerate(lines):
            if PARAM_LINE.match(line):
                line, count = pattern.subn(lambda _: f"{key}={value}", line)
                lines[k] = line
                found += count
        if found != 1:
            raise SimError(f"deck {name} defines parameter {key} {found} times, not once")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Runs: a pool of ngspice processes, one folder and one thread each
# ---------------------------------------------------------------------------

_children = set()
_children_lock = threading.Lock()
_account = contextvars.ContextVar("okapi_account", default="other")
_ledger = {}
_ledger_lock = threading.Lock()
_queue = []
_queue_turn = threading.Condition()

SLOT_POLL = 0.05


def workers():
    """ngspice runs at once on the machine: its cores, lowered by OKAPI_WORKERS where set.

    Every process takes its runs from the first workers() slots of one shared folder, so
    processes given different counts share the larger one.
    """
    count = os.cpu_count() or 1
    limit = os.environ.get("OKAPI_WORKERS", "").strip()
    if limit:
        if not limit.isdigit() or int(limit) < 1:
            raise SimError(f"OKAPI_WORKERS={limit!r} is not a whole number of 1 or more")
        count = min(count, int(limit))
    return count


def slot_folder():
    """Folder of the machine's slot and ticket files: OKAPI_SLOTS, or one per user in /tmp."""
    # A fixed /tmp, not TMPDIR or the project, because the sign-off copies the project for
    # planted faults and every copy must draw on the same count.
    named = os.environ.get("OKAPI_SLOTS", "").strip()
    folder = Path(named) if named else Path("/tmp") / f"okapi-slots-{os.getuid()}"
    try:
        folder.mkdir(mode=0o700, parents=True, exist_ok=True)
    except OSError as error:
        raise SimError(f"no slot folder {folder}: {error}") from error
    return folder


def _lock(path, create=True):
    """An open descriptor holding the exclusive lock of `path`; None when it is taken or gone."""
    flags = os.O_RDWR | os.O_CLOEXEC | (os.O_CREAT if create else 0)
    try:
        descriptor = os.open(path, flags, 0o600)
    except FileNotFoundError:
        if create:
            raise
        return None
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        os.close(descriptor)
        return None
    except BaseException:
        os.close(descriptor)
        raise
    return descriptor


def _ticket_key(name):
    fields = name.split("-")
    if len(fields) != 5 or fields[0] != "wait" or not all(f.isdigit() for f in fields[1:]):
        return None
    return tuple(int(field) for field in fields[1:])


def _waiting_ahead(folder, key, most):
    """Live tickets of `folder` ranked before `key`, counted up to `most`.

    Tickets of dead waiters met on the way are removed.
    """
    ranked = sorted((other, name) for name in os.listdir(folder)
                    if name.startswith("wait-") and (other := _ticket_key(name)) is not None
                    and other < key)
    ahead = 0
    for _, name in ranked:
        if ahead >= most:
            break

        # a waiter holds its ticket's lock for as long as it waits
        path = os.path.join(folder, name)
        descriptor = _lock(path, create=False)
        if descriptor is None:
            ahead += 1
            continue
        try:
            os.unlink(path)
        except FileNotFoundError:
            pass
        os.close(descriptor)
    return ahead


def _take(folder, count, ahead):
    """One slot's descriptor when more than `ahead` of the `count` slots are free, else None."""
    held = []
    for index in range(count):
        descriptor = _lock(folder / f"slot-{index}")
        if descriptor is not None:
            held.append(descriptor)
            if len(held) > ahead:
                break
    kept = held.pop(0) if len(held) > ahead else None
    for descriptor in held:
        os.close(descriptor)
    return kept


def _machine_slot(folder, count, priority, arrival):
    """Wait in the machine's queue, by niceness then arrival, and return a slot's descriptor."""
    owner = f"{os.getpid()}-{threading.get_ident()}"
    key = (priority + 20, arrival, os.getpid(), threading.get_ident())
    ticket = folder / f"wait-{key[0]:02d}-{arrival:020d}-{owner}"

    # lock the ticket before it gets its name, so no other waiter sees it unlocked
    draft = folder / f"draft-{owner}"
    descriptor = _lock(draft)
    if descriptor is None:
        raise SimError(f"ticket {draft} is held by another waiter")
    os.rename(draft, ticket)

    try:
        while True:
            ahead = _waiting_ahead(folder, key, count)
            slot = _take(folder, count, ahead) if ahead < count else None
            if slot is not None:
                return slot
            time.sleep(SLOT_POLL)
    finally:
        try:
            os.unlink(ticket)
        except FileNotFoundError:
            pass
        os.close(descriptor)


@contextlib.contextmanager
def _slot():
    """Hold one of the machine's ngspice slots for the body of the block."""
    count, folder = workers(), slot_folder()
    priority, arrival = os.nice(0), time.time_ns()

    # One thread of a process queues at the machine at a time, in arrival order, so the
    # folder is polled by one thread per bench and not by every waiting run.
    token = object()
    with _queue_turn:
        _queue.append(token)
    try:
        with _queue_turn:
            _queue_turn.wait_for(lambda: _queue[0] is token)
        descriptor = _machine_slot(folder, count, priority, arrival)
    finally:
        with _queue_turn:
            _queue.remove(token)
            _queue_turn.notify_all()

    # the kernel drops the lock when this process dies, however it ends
    try:
        yield
    finally:
        os.close(descriptor)


def _book(seconds, wall):
    label = _account.get()
    with _ledger_lock:
        cpu, runs, busy = _ledger.get(label, (0.0, 0, 0.0))
        _ledger[label] = (cpu + seconds, runs + 1, busy + wall)


def ledger():
    """CPU seconds, run count and summed wall seconds of the child runs, by account."""
    with _ledger_lock:
        return dict(_ledger)


# children die with the thread that started them, even when the bench is killed outright
_DEATH_SIGNAL = ["setpriv", "--pdeathsig", "KILL", "--"] if shutil.which("setpriv") else []


def run_command(args, cwd, log, env=None):
    """Run one child process in a machine slot, its output to `log`; returns its exit code.

    The child's CPU time is booked to the calling account. The child must not take a slot
    itself, because on a full machine it would wait for its parent's slot for ever.
    """
    with _slot():
        start = time.monotonic()
        with open(log, "w") as out:
            proc = subprocess.Popen(_DEATH_SIGNAL + list(args), cwd=cwd, env=env,
                                    stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL)
            with _children_lock:
                _children.add(proc)
            try:
                _, status, usage = os.wait4(proc.pid, 0)
                proc.returncode = os.waitstatus_to_exitcode(status)
            finally:
                with _children_lock:
                    _children.discard(proc)
        _book(usage.ru_utime + usage.ru_stime, time.monotonic() - start)
    return proc.returncode


def stop_children(signum=None, frame=None):
    """Kill every running child; as a signal handler, then leave at once."""
    with _children_lock:
        running = list(_children)
    for proc in running:
        try:
            proc.kill()
        except OSError:
            pass
    if signum is not None:
        print(f"stopped by signal {signum}, {len(running)} runs killed", file=sys.stderr)
        sys.stderr.flush()
        os._exit(128 + signum)


def on_stop():
    """A bench that is stopped ends its runs with it."""
    for signum in (signal.SIGTERM, signal.SIGINT, signal.SIGHUP):
        signal.signal(signum, stop_children)


def run(corner, name, deck, output="out.txt", files=None):
    """Run one deck in its own folder and return the columns of its wrdata file.

    deck is the deck's text. The folder gets header.spice and cells.spice, the corner's
    header and netlist, which plain decks include, and any generated `files`.
    """
    folder = corner.workdir / name
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    for link, target in (("header.spice", corner.header), ("cells.spice", corner.netlist)):
        path = folder / link
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(Path(target).resolve())
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2",
               OMP_NUM_THREADS="1")
    code = run_command(["ngspice", "-b", "deck.sp"], folder, folder / "ngspice.log", env)
    log = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in log.splitlines() if ERROR_PATTERNS.search(line)
           and "warning" not in line.lower()]
    if code != 0 or bad:
        raise SimError(f"{name}: ngspice failed (exit {code}): "
                       + "; ".join(bad[:5]) + f" -- deck {folder}/deck.sp, log {folder}/ngspice.log")
    return read_wrdata(folder / output)


def run_deck(corner, name, deck, params=None, output="out.txt", files=None, folder=None):
    """Run plain deck `deck` of benches/decks with `params`, in folder `folder` (default name)."""
    return run(corner, folder or name, deck_text(deck, params), output, files)


def parallel(calls, account=None):
    """Call each of `calls` (functions of no argument) at once in threads; returns their results.

    ngspice runs inside them share the pool's slots. Every call is let finish, then the first
    error is raised. account books their runs' CPU time, a name or one name per call.
    """
    calls = list(calls)
    if not calls:
        return []
    names = account if isinstance(account, (list, tuple)) else [account] * len(calls)
    if len(names) != len(calls):
        raise ValueError("one account per call is needed")

    # each call runs in its own copy of the caller's context, so it keeps the caller's account
    contexts = [contextvars.copy_context() for _ in calls]

    def start(call, label, context):
        if label is not None:
            context.run(_account.set, label)
        return context.run(call)

    if len(calls) == 1:
        return [start(calls[0], names[0], contexts[0])]
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(start, call, label, context)
                   for call, label, context in zip(calls, names, contexts)]
        errors = [f.exception() for f in futures]
    for error in errors:
        if error is not None:
            raise error
    return [f.result() for f in futures]


def booked(account, call, *args, **kwargs):
    """call(*args, **kwargs) with its runs booked to `account`."""
    context = contextvars.copy_context()
    context.run(_account.set, account)
    return context.run(call, *args, **kwargs)


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"no output {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimError(f"empty output {path}")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as err:
        raise SimError(f"unreadable output {path}: {err}") from err
    if data.shape[1] != len(names):
        raise SimError(f"{path}: {data.shape[1]} columns for {len(names)} names")

    # a complex vector is written as two columns of one name, real then imaginary
    columns = {}
    i = 0
    while i < len(names):
        if i + 1 < len(names) and names[i + 1] == names[i]:
            columns[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            if names[i] in columns:
                raise SimError(f"{path}: vector {names[i]} written twice")
            columns[names[i]] = data[:, i]
            i += 1
    return columns


def cpu_seconds():
    """CPU time of this process and its finished children."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system
