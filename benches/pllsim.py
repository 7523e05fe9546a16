"""Runs ngspice decks for the PLL's command benches.

A command bench of signoff/pll.toml starts in the project's root with SIGNOFF_HEADER (models,
temperature, corner parameters) and SIGNOFF_NETLIST (the cells it holds) set. Each deck written here
includes both, runs in its own folder under SIGNOFF_DIR with one ngspice thread, and fails loudly:
an ngspice error, an aborted run (the kit's models can abort with exit code 0) or a measure that a
caller needs and that did not print all raise SimError. Only figures go to standard output, as
'name = number'; everything else goes to standard error.

Side by side (benches model and divider): a bench sets a fixed count of worker slots (set_workers(n));
every child process (ngspice, Icarus) holds one slot while it runs, so at most n run at once, each in
its own folder with one thread. Task(fn, ...) runs one stage in a thread of its own: its log lines are
kept and printed by emit() where the bench wants them, so the log reads in a fixed order whatever
finishes first; its child processes' CPU time is summed in task.cpu. A waiting child process takes the
next free slot by its stage's priority (lower first), then in the order it asked. Without
set_workers() there is one slot and nothing changes for a bench that starts no Task. signoff counts
one core a command bench, so the child processes of a bench with more than one slot run at niceness
POOLED_NICE: beside the single-run benches (the 14-minute transistor loop first of all) they take the
cores those leave, and never slow them (docs/notes/134).
"""

import contextlib
import fcntl
import hashlib
import heapq
import itertools
import json
import os
import re
import signal
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI_KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# Lines of an ngspice log that void a run. A failed gmin stepping is not among them: ngspice goes on
# to source stepping, and only a failure of that voids the operating point.
_FATAL = re.compile(
    r"(?im)^.*(\berror\b|aborted|timestep too small|singular matrix|"
    r"could not find|unknown subckt|no such vector|simulation interrupted|"
    r"source stepping failed|too few nodes|ic on non-existent node).*$")
# Lines that contain the word error but are not one (ngspice prints these on success).
_BENIGN = re.compile(r"(?i)(reltol|abstol|vntol|chgtol|trtol|error_|%error|errors? = 0)")
_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.\[\]()]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimError(RuntimeError):
    """A simulation that failed, or printed less than its caller needs."""


class Corner:
    """The corner a bench runs at, from the SIGNOFF_* variables that signoff sets."""

    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise SystemExit("pllsim: %s not set; run the bench through "
                             "'signoff sim signoff/pll.toml BENCH --corner tt'" % ", ".join(missing))
        e = os.environ
        self.name = e["SIGNOFF_CORNER"]
        self.process = e.get("SIGNOFF_PROCESS", "")
        self.vdd = float(e["SIGNOFF_VDD"])
        self.temp = float(e.get("SIGNOFF_TEMP", "25"))
        self.rfac = float(e.get("SIGNOFF_RFAC", "1"))
        self.cfac = float(e.get("SIGNOFF_CFAC", "1"))
        self.wire = float(e.get("SIGNOFF_WIRE", "1"))
        self.vt_sigma_1fin = float(e.get("SIGNOFF_VT_SIGMA_1FIN", "0.01"))
        self.mc_seeds = int(float(e.get("SIGNOFF_MC_SEEDS", "1")))
        self.header = Path(e["SIGNOFF_HEADER"])
        self.netlist = Path(e["SIGNOFF_NETLIST"])
        self.dir = Path(e["SIGNOFF_DIR"])


def log(*args):
    """Diagnostics: standard error only, so that nothing but figures reaches signoff. Inside a Task
    the line is kept for the task's emit()."""
    c = getattr(_local, "ctx", None)
    if c is not None and c.lines is not None:
        c.lines.append(" ".join(str(a) for a in args))
    else:
        print(*args, file=sys.stderr, flush=True)


def figure(name, value, fmt="%.6g"):
    """One figure for signoff: 'name = number' on standard output."""
    print(("%s = " + fmt) % (name, value), flush=True)


def junctions(nfin):
    """The plan's junction rule (architecture.md, Blocks), as cells/nfet.sym and pfet.sym write it."""
    a, pe = "{%d * 27n * 34n}" % nfin, "{%d * 27n + 68n}" % nfin
    return "asej=%s adej=%s psej=%s pdej=%s" % (a, a, pe, pe)


def _spiceinit(folder):
    osdi = [OSDI_KIT] + sorted((ROOT / "build" / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += ["osdi %s" % p for p in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(corner, name, body, need=(), netlist=None, title=None):
    """Writes deck NAME in its own folder, includes the corner's header and the bench's cells, runs it.

    body: the deck's own lines (sources, instances, .tran, a .control block that prints values).
    need: names that must appear as 'name = number' in the output; a missing one raises SimError.
    netlist: another cells file in place of SIGNOFF_NETLIST (a mismatch copy, say).
    Returns (values, folder): values maps each printed name to its last number.
    """
    folder = corner.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    deck = folder / (name + ".sp")
    text = ["* %s at %s" % (title or name, corner.name),
            ".include %s" % corner.header,
            ".include %s" % (netlist or corner.netlist),
            body.strip(), ".end", ""]
    deck.write_text("\n".join(text))
    logf = folder / (name + ".log")
    code = call(["ngspice", "-b", deck.name], folder, logf)
    out = logf.read_text(errors="replace")
    bad = [m.group(0) for m in _FATAL.finditer(out) if not _BENIGN.search(m.group(0))]
    if code != 0 or bad:
        raise SimError("%s: ngspice %s: %s (log %s)" % (name, "exit %d" % code,
                                                         "; ".join(bad[:3]) or "failed", logf))
    values = {}
    for line in out.splitlines():
        m = _VALUE.match(line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    missing = [k for k in need if k not in values]
    if missing:
        raise SimError("%s: no value printed for %s (log %s)" % (name, ", ".join(missing), logf))
    return values, folder


# ---------------------------------------------------------------- runs shared by the benches of one corner
_SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*")


def _cells_used(text, body):
    """The .subckt blocks of text that body's X lines reach, in a fixed order."""
    blocks = {m.group(1).lower(): m.group(0) for m in _SUBCKT.finditer(text)}

    def called(lines):
        return [t.lower() for w in (line.split() for line in lines.splitlines())
                if w and w[0][:1].lower() == "x" for t in w[1:] if t.lower() in blocks]

    seen, todo = [], called(body)
    if not todo:
        raise SimError("shared run: the deck places no cell of the netlist")
    while todo:
        name = todo.pop()
        if name not in seen:
            seen.append(name)
            todo += called(blocks[name])
    return [blocks[n] for n in sorted(seen)]


def shared_key(corner, body):
    """Key of a deck at this corner: its header, the cells that body's X lines reach, body."""
    cells = _cells_used(corner.netlist.read_text(), body)
    return hashlib.sha256("\0".join([corner.header.read_text(), *cells, body.strip()])
                          .encode()).hexdigest()[:20]


@contextlib.contextmanager
def shared_lock(corner, key):
    """with shared_lock(corner, key) as store: the corner's store of shared runs, key's lock held."""
    store = corner.dir.parents[1] / "shared-runs"
    store.mkdir(parents=True, exist_ok=True)
    with open(store / (key + ".lock"), "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        yield store


def run_shared(corner, name, body, need):
    """run() of a deck that several benches at one corner give alike (the ring's table, say): the
    first bench runs it, the others take its values (key: shared_key())."""
    key = shared_key(corner, body)
    with shared_lock(corner, key) as store:
        done = store / (key + ".json")
        if done.is_file():
            got = json.loads(done.read_text())
            missing = [k for k in need if k not in got["values"]]
            if missing:
                raise SimError("%s: shared run %s printed no %s" % (name, got["folder"], ", ".join(missing)))
            log("%s: values of the same deck run in %s" % (name, got["folder"]))
            return got["values"], Path(got["folder"])
        values, folder = run(corner, name, body, need)
        tmp = done.with_suffix(".tmp")
        tmp.write_text(json.dumps({"folder": str(folder), "values": values}))
        tmp.replace(done)
        return values, folder


def read_wrdata(path):
    """Reads an ngspice wrdata file (pairs of time and value columns) into (t, [v1, v2, ...])."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimError("%s: no data" % path)
    t = data[:, 0]
    return t, [data[:, i] for i in range(1, data.shape[1], 2)]


def crossings(t, v, level, rising=True):
    """Times at which v crosses level (linear interpolation), rising or falling."""
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = -s[idx] / (s[idx + 1] - s[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


# ---------------------------------------------------------------- the detector's clock drivers
# Review L-8: ref through the kit's BUFx4 (spice/pll_refbuf.spice) from a source with REF_EDGE edges,
# fb through a copy of pll_div456's output stage with fdiv's whole load (spice/pll_fbdrv.spice, review
# W-2) from an ideal pulse.
REF_EDGE = 50e-12       # board reference into its on-chip buffer
FB_EDGE = 20e-12        # d2's edge at the output stage, as the loop's old ideal edge
DRIVERS = [ROOT / "spice" / "pll_refbuf.spice", ROOT / "spice" / "pll_clkroot.spice",
           ROOT / "spice" / "pll_fbdrv.spice"]


def driver_lines():
    """Deck lines: both drivers' subcircuits inline (a shared run's key then holds them), refin to ref
    and fbin to fb."""
    return [p.read_text() for p in DRIVERS] + ["XDR vdd vss refin ref pll_refbuf",
                                               "XDF vdd vss fbin fb pll_fbdrv"]


def lockwin_load(corner):
    """pll_lockwin of the bench's netlist as subcircuit pll_lockwin_load, less its FinFETs whose drain,
    source and bulk share one net (the delay line's MOS capacitors, two gates behind up, dn and ref):
    in an operating point their inner nodes made the matrix singular (docs/notes/149, 181)."""
    m = re.search(r"(?ims)^\.subckt\s+pll_lockwin\s.*?^\.ends\b[^\n]*", corner.netlist.read_text())
    if not m:
        raise SimError("lockwin_load: no pll_lockwin in %s" % corner.netlist)
    out, cut = [], 0
    for line in m.group(0).splitlines():
        w = line.split()
        if w and w[0][:1] in "Nn" and len(w) > 4 and w[1] == w[3] == w[4]:
            cut += 1
            continue
        out.append(line)
    if cut != 2:
        raise SimError("lockwin_load: %d MOS capacitors in pll_lockwin, 2 expected" % cut)
    out[0] = re.sub(r"(?i)^\.subckt\s+pll_lockwin\b", ".subckt pll_lockwin_load", out[0])
    return "\n".join(out)


def driver_delays(corner):
    """(ref, fb) rising delays (s) of the drivers at this corner, source mid-swing to vdd/2, each
    loaded as in the loop: pll_pfd's inputs, pll_lockwin's ref, 1 fF x wire each (pll_cp loads neither).
    One shared 5 ns run a corner, read at the third edge; kept on the corner."""
    if getattr(corner, "drv_delays", None):
        return corner.drv_delays
    vdd, t3 = corner.vdd, 4.5e-9
    body = "\n".join([".options method=trap"] + driver_lines() + [
        "Vdd vdd 0 pwl(0 0 50p %g)" % vdd, "Vss vss 0 0",
        "Vri refin 0 pulse(0 %g %g %g %g %g 2n)" % (vdd, 0.5e-9 - REF_EDGE / 2, REF_EDGE, REF_EDGE,
                                                     1e-9 - REF_EDGE),
        "Vfi fbin 0 pulse(0 %g %g %g %g %g 2n)" % (vdd, 0.5e-9 - FB_EDGE / 2, FB_EDGE, FB_EDGE,
                                                    1e-9 - FB_EDGE),
        "Ven en 0 pwl(0 0 0.15n 0 0.165n %g)" % vdd,
        "XP vdd vss ref fb en up dn pll_pfd", "XW vdd vss ref up dn inwin pll_lockwin",
        "C_ref ref vss {1f*wire}", "C_fb fb vss {1f*wire}", "C_up up vss {1f*wire}",
        "C_dn dn vss {1f*wire}", "C_iw inwin vss {1f*wire}",
        ".control", "tran 0.5p 5n 0 1p",
        "meas tran tr when v(ref)=%g td=%g rise=1" % (vdd / 2, t3 - 0.2e-9),
        "meas tran tf when v(fb)=%g td=%g rise=1" % (vdd / 2, t3 - 0.2e-9),
        "let drv_ref = tr - %g" % t3, "let drv_fb = tf - %g" % t3, "print drv_ref drv_fb", ".endc"])
    values, _ = run_shared(corner, "drivers", body, ("drv_ref", "drv_fb"))
    d = (values["drv_ref"], values["drv_fb"])
    if not all(0 < x < 0.3e-9 for x in d):
        raise SimError("drivers: delays %.4g, %.4g s out of 0..300 ps" % d)
    log("drivers at %s: ref %.2f ps, fb %.2f ps (source mid-swing to vdd/2)"
        % (corner.name, d[0] * 1e12, d[1] * 1e12))
    corner.drv_delays = d
    return d


def clock_pulse(corner, which, t_mid, period=2e-9):
    """pulse() values of the source ahead of driver `which` ("ref" or "fb") whose output rises through
    vdd/2 at t_mid, with a half-period high."""
    edge = REF_EDGE if which == "ref" else FB_EDGE
    td = t_mid - driver_delays(corner)[0 if which == "ref" else 1] - edge / 2
    if td < 0:
        raise SimError("%s driver: edge at %.4g s needs a source before 0" % (which, t_mid))
    return "0 %g %.9g %g %g %.9g %g" % (corner.vdd, td, edge, edge, period / 2 - edge, period)


# ---------------------------------------------------------------- worker slots and stages
class _Ctx:
    """What a thread's child processes and log lines go to: lines (None: standard error), the CPU-s
    of its child processes, its priority for a slot."""

    def __init__(self, lines, prio):
        self.lines, self.prio, self.cpu = lines, prio, 0.0


_local = threading.local()


def _ctx():
    c = getattr(_local, "ctx", None)
    if c is None:
        c = _local.ctx = _Ctx(None, 0)
    return c


class _Slots:
    """A fixed count of slots for child processes, handed out by priority, then in order of asking."""

    def __init__(self, n):
        self.n, self.busy, self.queue = n, 0, []
        self.cond = threading.Condition()
        self.seq = itertools.count()
        self.cancelled = False
        self.procs = set()

    def acquire(self, prio):
        with self.cond:
            me = (prio, next(self.seq))
            heapq.heappush(self.queue, me)
            while not self.cancelled and (self.busy >= self.n or self.queue[0] != me):
                self.cond.wait()
            if self.cancelled:
                self.queue.remove(me)
                heapq.heapify(self.queue)
                self.cond.notify_all()
                raise SimError("cancelled: another stage of the bench failed")
            heapq.heappop(self.queue)
            self.busy += 1
            self.cond.notify_all()

    def release(self):
        with self.cond:
            self.busy -= 1
            self.cond.notify_all()

    def cancel(self):
        """No further child process starts; those running are killed (the bench has failed)."""
        with self.cond:
            self.cancelled = True
            for p in self.procs:
                _kill(p)
            self.cond.notify_all()


def _kill(proc):
    """SIGKILL to a child process that call() has not reaped yet (call() holds it in _SLOTS.procs)."""
    try:
        os.kill(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


_SLOTS = _Slots(1)
_TASKS = []
POOLED_NICE = 5        # niceness of the child processes of a bench with more than one slot


def set_workers(n):
    """At most n child processes of this bench at once (a fixed count, set before any Task starts)."""
    _SLOTS.n = int(n)


def call(cmd, cwd, out):
    """Runs cmd in cwd in a worker slot, standard output and error to the file out; returns its exit
    code. Its CPU time (user + system, from wait4) is added to the calling thread's stage."""
    c = _ctx()
    _SLOTS.acquire(c.prio)
    try:
        with open(out, "w") as fh:
            if _SLOTS.n > 1:
                cmd = ["nice", "-n", str(POOLED_NICE)] + list(cmd)
            proc = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT)
            with _SLOTS.cond:
                _SLOTS.procs.add(proc)
                if _SLOTS.cancelled:
                    _kill(proc)
            try:
                _, status, ru = os.wait4(proc.pid, 0)
                proc.returncode = os.waitstatus_to_exitcode(status)
            finally:
                with _SLOTS.cond:
                    _SLOTS.procs.discard(proc)
        c.cpu += ru.ru_utime + ru.ru_stime
    finally:
        _SLOTS.release()
    return proc.returncode


class Task:
    """fn(*args) in a thread of its own: a stage of a bench. Its child processes take worker slots at
    priority prio (lower first; the caller's when None); its log lines are kept until emit().
    result() waits and returns fn's value or raises its exception; cpu: its child processes' CPU-s."""

    def __init__(self, fn, *args, prio=None, **kw):
        self.prio = _ctx().prio if prio is None else prio
        self.lines, self.cpu, self.value, self.error = [], 0.0, None, None
        self._emitted = False
        self._thread = threading.Thread(target=self._main, args=(fn, args, kw), daemon=True)
        _TASKS.append(self)
        self._thread.start()

    def _main(self, fn, args, kw):
        c = _local.ctx = _Ctx(self.lines, self.prio)
        try:
            self.value = fn(*args, **kw)
        except BaseException as e:  # noqa: B902  (handed to result())
            self.error = e
        finally:
            self.cpu = c.cpu

    def result(self):
        self._thread.join()
        if self.error is not None:
            raise self.error
        return self.value

    def emit(self):
        """The task's log lines, once, into the caller's log (standard error, or the calling task's)."""
        self._thread.join()
        if not self._emitted:
            self._emitted = True
            for line in self.lines:
                log(line)


def parallel(fns, prio=None):
    """Runs each of fns (callables without arguments) as a Task side by side; returns their values in
    order, with their log lines emitted in order and their CPU-s added to the caller's stage. The first
    failure in order is raised after all have ended."""
    tasks = [Task(fn, prio=prio) for fn in fns]
    for t in tasks:
        t.emit()
        _ctx().cpu += t.cpu
    return [t.result() for t in tasks]


def _drain():
    """After a failure: stops the bench's other stages and prints what they logged, in order."""
    _SLOTS.cancel()
    for t in list(_TASKS):
        t._thread.join()
    left = [t for t in _TASKS if not t._emitted and t.lines]
    if left:
        log("(log lines of the stages not printed before the failure follow)")
        for t in left:
            t.emit()


def main(bench):
    """Runs bench(corner) and turns a failed simulation into a non-zero exit, as signoff needs."""
    try:
        bench(Corner())
    except SimError as err:
        _drain()
        log("bench failed: %s" % err)
        sys.exit(1)
    except BaseException:
        _drain()
        raise
