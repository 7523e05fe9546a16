"""Runs ngspice decks for the PLL's command benches.

A command bench of signoff/pll.toml starts in the project's root with SIGNOFF_HEADER (models,
temperature, corner parameters) and SIGNOFF_NETLIST (the cells it holds) set. Each deck written here
includes both, runs in its own folder under SIGNOFF_DIR with one ngspice thread, and fails loudly:
an ngspice error, an aborted run (the kit's models can abort with exit code 0) or a measure that a
caller needs and that did not print all raise SimError. Only figures go to standard output, as
'name = number'; everything else goes to standard error.
"""

import os
import re
import subprocess
import sys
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
    """Diagnostics: standard error only, so that nothing but figures reaches signoff."""
    print(*args, file=sys.stderr, flush=True)


def figure(name, value, fmt="%.6g"):
    """One figure for signoff: 'name = number' on standard output."""
    print(("%s = " + fmt) % (name, value), flush=True)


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
    with open(logf, "w") as fh:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT)
    out = logf.read_text(errors="replace")
    bad = [m.group(0) for m in _FATAL.finditer(out) if not _BENIGN.search(m.group(0))]
    if proc.returncode != 0 or bad:
        raise SimError("%s: ngspice %s: %s (log %s)" % (name, "exit %d" % proc.returncode,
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


def main(bench):
    """Runs bench(corner) and turns a failed simulation into a non-zero exit, as signoff needs."""
    try:
        bench(Corner())
    except SimError as err:
        log("bench failed: %s" % err)
        sys.exit(1)
