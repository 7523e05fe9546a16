"""Row moves: each row's worst value in two signoff runs, side by side (docs/notes/136)."""
import csv
import sys
import tomllib
from pathlib import Path


def limits(root):
    rows = {}
    for f in ("signoff/pll.limits.toml", "signoff/pll.toml"):
        for s in tomllib.loads((Path(root) / f).read_text()).get("spec", []):
            rows[s["name"]] = ("max", s["max"]) if "max" in s else ("min", s["min"])
    return rows


def worst(path, rows):
    out = {}
    for r in csv.DictReader(open(path)):
        if r["row"] not in rows:
            raise SystemExit("%s: row %s has no limit" % (path, r["row"]))
        try:
            v = float(r["value"])
        except ValueError:
            raise SystemExit("%s: row %s reads %r" % (path, r["row"], r["value"]))
        sense = rows[r["row"]][0]
        old = out.get(r["row"])
        if old is None or (v > old[0] if sense == "max" else v < old[0]):
            out[r["row"]] = (v, r["where"], r["unit"])
    return out


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: row_moves.py ROOT BEFORE.csv AFTER.csv")
    rows = limits(sys.argv[1])
    a, b = worst(sys.argv[2], rows), worst(sys.argv[3], rows)
    print("| row | limit | before (worst, where) | after (worst, where) | unit |")
    print("|---|---|---|---|---|")
    for name in rows:
        if name not in a and name not in b:
            continue
        fa = "%.5g at %s" % a[name][:2] if name in a else "not in the run"
        fb = "%.5g at %s" % b[name][:2] if name in b else "not in the run"
        unit = (b.get(name) or a.get(name))[2]
        print("| %s | %s %g | %s | %s | %s |" % (name, "at most" if rows[name][0] == "max" else "at least",
                                                rows[name][1], fa, fb, unit))


if __name__ == "__main__":
    main()
