"""Datasheet plots of the canary bank, from the curves its benches write.

canary_static writes canary_static.raw (DC sweep of the rail: vvc, q, qb of the four centre cells) and
canary_dwell writes canary_dwell.raw (the calibration staircase on a 0.2 us grid: rail, q, qb and the
four fail outputs) into their run folders under build/signoff/. This script reads those ngspice binary
raw files and draws two PNGs; it simulates nothing.

usage: python3 docs/canary_plots.py OUTDIR STATIC_RUNDIR DWELL_RUNDIR "run label"
"""
import os
import sys

import numpy as np
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

THRESHOLD_MV = 55  # the detector's built-in threshold at tt (detector_threshold, cm 0)
CODE_US = 14.0     # one staircase code: 2 us settle, 1 us write, 10 us dwell, strobe
GRID_US = 0.2      # canary_dwell's linearised grid


from rawfile import read_raw as _read_any  # noqa: E402


def read_raw(path):
    """Read an ngspice binary raw file of a DC or transient run: {vector name: numpy array}."""
    vectors = _read_any(path)
    if any(np.iscomplexobj(v) for v in vectors.values()):
        raise ValueError('%s: complex data, expected a DC or transient run' % path)
    return vectors


def vec(d, name):
    for key in (name, 'v(%s)' % name):
        if key in d:
            return d[key]
    raise KeyError('vector %s not in the raw file (has %s)' % (name, ', '.join(sorted(d))))


def plot_static(raw, out, label):
    d = read_raw(raw)
    vr = vec(d, 'vddr') * 1e3
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.5, 3.4))
    for i in range(4):
        vvc = vec(d, 'xbank.xt%d.vvc' % i) * 1e3
        q, qb = vec(d, 'xbank.q%d' % i) * 1e3, vec(d, 'xbank.qb%d' % i) * 1e3
        a1.plot(vr, vvc, label='category %d (vctrl %d mV)' % (i, 40 * i))
        a2.plot(vr, np.minimum(q, vvc) - qb, label='category %d' % i)
    a1.plot(vr, vr, 'k:', lw=0.8, label='vvc = vddr')
    a1.set_xlabel('rail vddr (mV)')
    a1.set_ylabel('centre-cell supply vvc (mV)')
    a1.legend(fontsize=7)
    a2.axhline(THRESHOLD_MV, color='k', ls='--', lw=0.8, label='detector threshold (tt)')
    a2.set_xlabel('rail vddr (mV)')
    a2.set_ylabel('held q - qb (mV), q capped at vvc')
    a2.legend(fontsize=7)
    for a in (a1, a2):
        a.set_xlim(200, 700)
        a.grid(alpha=0.3)
    fig.suptitle('canary_static: DC down-sweep, schematic, %s' % label, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def plot_dwell(raw, out, label):
    d = read_raw(raw)
    vr = vec(d, 'vddr')
    n = len(vr)
    ncode = int(round(n * GRID_US / CODE_US))
    per = int(round(CODE_US / GRID_US))
    fig, ax = plt.subplots(figsize=(6.5, 3.4))
    for i in range(4):
        q, qb, f = vec(d, 'xbank.q%d' % i), vec(d, 'xbank.qb%d' % i), vec(d, 'fail%d' % i)
        rails, dq, fails = [], [], []
        for k in range(ncode):
            ir, ip = per * k + per - 1, per * k + per - 6  # read 13.8 us in, q - qb 12.8 us in
            if ir >= n:
                break
            rails.append(vr[ir] * 1e3)
            dq.append((q[ip] - qb[ip]) * 1e3)
            fails.append(f[ir] > 0.9)
        rails, dq, fails = np.array(rails), np.array(dq), np.array(fails)
        line, = ax.plot(rails, dq, '-', lw=0.8, label='category %d' % i)
        ax.plot(rails[~fails], dq[~fails], 'o', ms=3, color=line.get_color())
        ax.plot(rails[fails], dq[fails], 'x', ms=4, color=line.get_color())
    ax.axhline(THRESHOLD_MV, color='k', ls='--', lw=0.8, label='detector threshold (tt)')
    ax.set_xlabel('rail code (mV)')
    ax.set_ylabel('q - qb before the strobe (mV)')
    ax.set_xlim(200, 700)
    ax.set_ylim(-100, 600)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, title='o pass, x fail', title_fontsize=7)
    ax.set_title('canary_dwell: write, 10 us dwell, strobe per code; schematic, %s' % label, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__)
    outdir, static_dir, dwell_dir, label = argv[1:]
    for path in (os.path.join(static_dir, 'canary_static.raw'), os.path.join(dwell_dir, 'canary_dwell.raw')):
        if not os.path.isfile(path):
            sys.exit('missing %s: run the bench through signoff sim first' % path)
    plot_static(os.path.join(static_dir, 'canary_static.raw'), os.path.join(outdir, 'canary_static.png'), label)
    plot_dwell(os.path.join(dwell_dir, 'canary_dwell.raw'), os.path.join(outdir, 'canary_dwell.png'), label)


if __name__ == '__main__':
    main(sys.argv)
