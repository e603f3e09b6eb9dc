#!/usr/bin/env python3
"""Datasheet plots from a `retain` run (schematic): the rail through calibration, standby and wake.

Usage: plots.py RUN_DIR OUT_DIR [LABEL]
RUN_DIR is one run folder of the retain bench (it holds tran.txt and times.txt, written by the deck);
the plot is OUT_DIR/retain_rail.png. LABEL names the run in the title (configuration, corner, sample).
Needs matplotlib (`make plots`).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import retain_post as rp  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(run_dir, out_dir, label="retain, tt"):
    hdr, cols = rp.read_wrdata(os.path.join(run_dir, "tran.txt"))
    t = [x * 1e6 for x in cols[hdr[0]]]
    vddr = rp.column(cols, "v(vddr)", "tran.txt")
    vtgt = rp.column(cols, "v(xreg.xcore.vtgt)", "tran.txt")
    cwr = rp.column(cols, "v(cwr)", "tran.txt")
    strobe = rp.column(cols, "v(strobe)", "tran.txt")
    sleep = rp.column(cols, "v(sleep)", "tran.txt")
    times = rp.read_printed(os.path.join(run_dir, "times.txt"))

    fig, (ax, axz) = plt.subplots(2, 1, figsize=(9, 6.5), gridspec_kw={"height_ratios": [3, 2]})
    for a in (ax, axz):
        a.plot(t, vddr, lw=1.2, label="VDDR")
        a.plot(t, vtgt, lw=0.9, ls="--", label="VTGT (tap mux)")
        a.grid(alpha=0.3)
    top = max(vddr)
    ax.fill_between(t, 0, [top * (c > 0.9) for c in cwr], color="tab:green", alpha=0.25, lw=0,
                    label="canary write (CWR)")
    ax.fill_between(t, 0, [top * (s > 0.9) for s in strobe], color="tab:red", alpha=0.5, lw=0,
                    label="detector strobe")
    ax.fill_between(t, 0, [0.1 * top * (s > 0.9) for s in sleep], color="tab:purple", alpha=0.3, lw=0,
                    label="SLEEP")
    for name, x in (("write", times["tw"]), ("SLEEP", times["ts"]), ("wake", times["tk"])):
        ax.axvline(x * 1e6, color="k", lw=0.6, ls=":")
        ax.text(x * 1e6, top * 0.97, " " + name, fontsize=8, va="top")
    ax.set_ylabel("V")
    ax.set_title(f"Rail through calibration, pattern write, standby and wake ({label}; schematic)",
                 fontsize=10)
    ax.legend(fontsize=8, loc="upper right")
    # zoom on the low rail: each code's settle to VTGT before its canary write, entry and hold
    lo = [v for v in vddr if v < 1.0]
    axz.set_ylim(min(lo) - 0.02, min(max(lo) + 0.02, 1.0))
    axz.set_xlabel("time (us)")
    axz.set_ylabel("V (zoom)")
    axz.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    os.makedirs(out_dir, exist_ok=True)
    out = os.path.join(out_dir, "retain_rail.png")
    fig.savefig(out, dpi=110)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:4])
