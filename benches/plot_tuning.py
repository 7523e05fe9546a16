"""Tuning curves of the ring from bench `ring`'s bands.csv files, one panel a corner, as a small PNG.

    python3 benches/plot_tuning.py OUT.png RUN_FOLDER/ring/CORNER/bands.csv ...

Each band is drawn through its measured points (vctrl = 0.25 V, 0.4 vdd, 0.5 vdd, 0.6 vdd, 0.45 V; files
without the 0.5 vdd column, from before ringtune's table, through the other four); the targets 4, 5 and
6 GHz are marked, and the logic's window vlo..vhi (0.4-0.6 vdd) is shaded. A missing or empty file is an
error.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

VDD = {"tt": 0.7, "ss": 0.665, "ss_cold": 0.665, "ff": 0.735, "ff_hot": 0.735}


def main(out, files):
    if not files:
        raise SystemExit("usage: plot_tuning.py OUT.png BANDS.csv ...")
    fig, axes = plt.subplots(1, len(files), figsize=(2.2 * len(files), 3), sharey=True)
    axes = axes if len(files) > 1 else [axes]
    for ax, f in zip(axes, files):
        corner = Path(f).parent.name
        rows = list(csv.DictReader(open(f)))
        if len(rows) != 16:
            raise SystemExit("%s: %d bands, not 16" % (f, len(rows)))
        vdd = VDD.get(corner)
        if vdd is None:
            raise SystemExit("%s: corner %r unknown" % (f, corner))
        vs = [0.25, 0.4 * vdd, 0.6 * vdd, 0.45]
        keys = ["f_025_ghz", "f_vlo_ghz", "f_vhi_ghz", "f_045_ghz"]
        if "f_vmid_ghz" in rows[0]:
            vs.append(0.5 * vdd)
            keys.append("f_vmid_ghz")
        ax.axvspan(0.4 * vdd, 0.6 * vdd, color="0.9", lw=0)
        for r in rows:
            pts = sorted(zip(vs, [float(r[k]) for k in keys]))
            ax.plot([p[0] for p in pts], [p[1] for p in pts], lw=0.8)
        for ft in (4, 5, 6):
            ax.axhline(ft, color="k", lw=0.5, ls=":")
        ax.set_title(corner, fontsize=8)
        ax.set_xlabel("vctrl (V)", fontsize=7)
        ax.tick_params(labelsize=6)
    axes[0].set_ylabel("f (GHz), 16 bands", fontsize=7)
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
