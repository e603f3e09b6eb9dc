"""Datasheet plots of the retention regulator, from the waveforms its benches write.

Each bench writes its waveforms into its own run folder (build/signoff/...): pm writes pm_nom.raw and
pm_boost.raw (loop gain T), entry writes entry.raw, startup writes startup.raw. This script reads
those ngspice binary raw files and draws three PNGs; it simulates nothing.

usage: python3 docs/regulator_plots.py OUTDIR --pm RUNDIR --entry RUNDIR --startup CORNER=RUNDIR ...
"""
import argparse
import os
import sys

import numpy as np
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt


from rawfile import read_raw  # noqa: E402



def pick(vecs, name):
    for k in vecs:
        if k == name or k.endswith('.' + name) or k == 'v(%s)' % name or k.endswith('.%s)' % name):
            return vecs[k]
    raise KeyError(name)


def plot_pm(rundir, out, note):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for fname, label in (('pm_nom.raw', 'BOOST low'), ('pm_boost.raw', 'BOOST high')):
        v = read_raw(os.path.join(rundir, fname))
        f = np.real(v['frequency'])
        t = [v[k] for k in v if k != 'frequency'][0]
        ax1.semilogx(f, 20 * np.log10(np.abs(t)), label=label)
        ax2.semilogx(f, np.unwrap(np.angle(t)) * 180 / np.pi, label=label)
    ax1.axhline(0, color='gray', lw=0.5)
    ax2.axhline(-180, color='gray', lw=0.5)
    ax1.set_ylabel('|T| (dB)')
    ax2.set_ylabel('phase T (deg)')
    ax2.set_xlabel('frequency (Hz)')
    ax1.legend(fontsize=8)
    ax1.set_title('Regulator loop gain, Tian probe at VFB (%s)' % note, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def plot_entry(rundir, out, note):
    v = read_raw(os.path.join(rundir, 'entry.raw'))
    t = np.real(v['time']) * 1e6
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    ax1.plot(t, np.real(pick(v, 'vddr')), label='VDDR')
    ax1.plot(t, np.real(pick(v, 'vtgt')), label='VTGT', lw=0.8)
    ax1.plot(t, np.real(pick(v, 'vstop')), label='VSTOP', lw=0.8)
    ax1.set_ylabel('V')
    ax1.legend(fontsize=8, loc='upper right')
    ax1.set_title('Entry at 8 us, release at 16 us, code 8 to 7 at 30 us, wake at 40 us (%s)' % note, fontsize=8)
    ax2.plot(t, np.real(pick(v, 'vddr')) * 1e3, label='VDDR')
    ax2.plot(t, np.real(pick(v, 'vtgt')) * 1e3, label='VTGT', lw=0.8)
    ax2.set_ylim(320, 400)
    ax2.set_ylabel('mV (zoom)')
    ax2.set_xlabel('time (us)')
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def plot_startup(runs, out, note):
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for corner, rundir in runs:
        v = read_raw(os.path.join(rundir, 'startup.raw'))
        ax.plot(np.real(v['time']) * 1e6, np.real(pick(v, 'vddr')), label='VDDR, ' + corner)
    ax.plot(np.real(v['time']) * 1e6, np.real(pick(v, 'vtgt')), 'k--', lw=0.7, label='VTGT, ' + corner)
    ax.set_xlabel('time (us)')
    ax.set_ylabel('V')
    ax.set_ylim(0, 0.6)
    ax.legend(fontsize=8)
    ax.set_title('Start-up from zero state, supplies ramp in 1 us, BOOST on, code 8 (%s)' % note, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    plt.close(fig)


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument('outdir')
    ap.add_argument('--pm', required=True, help='run folder of pm at tt, iload=10n')
    ap.add_argument('--entry', required=True, help='run folder of entry at tt')
    ap.add_argument('--startup', nargs='+', required=True, help='CORNER=run folder of startup')
    a = ap.parse_args(argv)
    note = 'schematic, no mismatch'
    plot_pm(a.pm, os.path.join(a.outdir, 'regulator_loop_gain.png'), 'tt, 10 nA, ' + note)
    plot_entry(a.entry, os.path.join(a.outdir, 'regulator_entry.png'), 'tt, ' + note)
    runs = [s.split('=', 1) for s in a.startup]
    plot_startup(runs, os.path.join(a.outdir, 'regulator_startup.png'), note)


if __name__ == '__main__':
    main(sys.argv[1:])
