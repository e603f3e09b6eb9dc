#!/usr/bin/env python3
"""Measurements of the `retain` bench (whole gladrv circuit, one mismatch instance).

The runs of the deck (benches/retain.sp, benches/retain_run.sh) leave these files in the run folder:
  leak_18.txt,        the array's supply current with the cells in the written pattern, held at 4 mV
  leak_hold.txt       above and released at 1.8 V and at the held rail (after the transient)
  dc_a.txt, dc_b.txt  forced-rail DC down-sweeps from 0.704 V, chunk by chunk (each chunk's first point
                      held), every array cell set to the checkerboard (a) or its inverse (b), the
                      canaries held; wrdata with a name header a chunk
  dc_c.txt            the same with the canary centre cells set to 1 and released, the array held
  tran.txt            the transient: calibration, pattern write, standby, wake and read-back
  run.sp              the deck as run (for vdd and the bench's timing parameters)

Two uses:
  retain_post.py chunk DIR a|b|c  during the DC part, after each chunk of a sweep: DIR/stop.raw holds
                                  stop = 1 once an array cell (a, b) or category c's canary (c) has lost
                                  its state
  retain_post.py start-code DIR   after the DC part: the canary category's static failure rail, the start
                                  code two codes above it, written as DIR/start_code.raw for the deck
  retain_post.py [DIR]            after the run (signoff's post): prints every figure as "name = number"

Definitions (the specification and the architecture):
  DRV of a cell      the rail at which its stored state vanishes (hold SNM = 0) in the down-sweep, the higher
                     of its two stored values; drv_worst_mv is the highest over the 256 cells. All cells
                     share the forced rail, so if ngspice had to re-solve the whole circuit at a cell's
                     flip (the sweep raises Newton's iteration limit so that it need not), other, still
                     bistable cells could be put off their states at that rail: a cell's own figure can
                     then read high, never low. The first loss in the sweep is the worst cell's own, so
                     drv_worst_mv is exact to the sweep step either way; no mean is printed.
  static rail of c   the rail at which canary c's centre cell (set to 1) loses its state in the down-sweep
  rail_mv            the held rail: mean of VDDR over the last 5 us before SLEEP falls
  margin_mv          rail_mv - drv_worst_mv
  leak_ratio_pct     array supply current at the held rail over its value at a 1.8 V rail, cells in the
                     written pattern, in percent
  wake_us            SLEEP falling to the moment Q first holds the correct word of a read
  bits_ok            bits of the 16 read-back words equal to the written checkerboard
  entry_undershoot_mv  rail_mv minus the lowest VDDR between SLEEP rising and SLEEP falling
  cal_settle_mv      the largest |VDDR - VTGT| at the rising edges of the canary write in the calibration
                     (design-review finding R1: the rail is at its code before each canary write)

Any missing file, column or event is an error: the script prints the reason and exits non-zero, and prints
no figure, so a run never shows an old or made-up value.
"""

import math
import os
import re
import sys

VTGT0 = 0.20      # code 0 target (V)
STEP = 0.02       # one code (V)
NCODE = 32
NROW = 16
NCOL = 16
TCLK = 100e-9     # host CLK period in the bench


class MeasureError(Exception):
    """A measurement that cannot be made: missing input or an event that did not happen."""


# ---------------------------------------------------------------------------------------------------
# input

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames: a header of names and
    then rows of numbers. Returns (names, columns) with columns[name] a list of floats."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise MeasureError(f"{path}: no header line")
        cols = {n: [] for n in header}
        for lineno, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{lineno}: {len(parts)} values for {len(header)} names")
            try:
                vals = [float(p) for p in parts]
            except ValueError as exc:
                raise MeasureError(f"{path}:{lineno}: not a number ({exc})") from None
            for n, v in zip(header, vals):
                cols[n].append(v)
    if not cols[header[0]]:
        raise MeasureError(f"{path}: no data rows")
    return header, cols


def column(cols, name, path):
    key = name.lower()
    for n in cols:
        if n.lower() == key:
            return cols[n]
    raise MeasureError(f"{path}: no column {name}")


def deck_param(deck_text, name):
    """Last value given to .param NAME in the deck as run (signoff appends its own at the end)."""
    pat = re.compile(r"^\.param\s+.*?\b" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", re.I | re.M)
    found = pat.findall(deck_text)
    if not found:
        raise MeasureError(f"the deck sets no .param {name}")
    return float(found[-1])


# ---------------------------------------------------------------------------------------------------
# DC: data retention

def state_loss_rail(v, q, qb, stored):
    """Rail at which a cell loses its stored value in a down-sweep. v runs from high to low. stored is 1
    (q above qb) or 0. Returns the interpolated rail where q - qb crosses zero for the first time, or the
    sweep's last rail if the state survives the whole sweep (DRV at or below it)."""
    if not (len(v) == len(q) == len(qb)) or len(v) < 2:
        raise MeasureError("sweep vectors of unequal or too short length")
    if v[0] < v[-1]:
        raise MeasureError("sweep does not run downward")
    sign = 1.0 if stored else -1.0
    diff = [sign * (a - b) for a, b in zip(q, qb)]
    if diff[0] <= 0:
        raise MeasureError("the cell does not hold its set value at the sweep's start")
    for i in range(1, len(v)):
        if diff[i] <= 0:
            d0, d1 = diff[i - 1], diff[i]
            return v[i - 1] + (v[i] - v[i - 1]) * d0 / (d0 - d1)
    return v[-1]


def checker_bit(row, col, pattern):
    """Stored bit of the checkerboard (pattern 0) or its inverse (pattern 1)."""
    return (row + col + pattern) % 2


def array_drv(sweeps):
    """sweeps: {0: (v, cols), 1: (v, cols)} for the checkerboard and its inverse. Returns a dict
    {(row, col): drv} with each cell's DRV, the higher of its two stored values."""
    drv = {}
    for r in range(NROW):
        for c in range(NCOL):
            worst = -math.inf
            for pat, (v, cols, path) in sweeps.items():
                q = column(cols, f"v(xarr.xc{c}.xb{r}.q)", path)
                qb = column(cols, f"v(xarr.xc{c}.xb{r}.qb)", path)
                worst = max(worst, state_loss_rail(v, q, qb, checker_bit(r, c, pat)))
            drv[(r, c)] = worst
    return drv


def check_states(cols, pattern, path, at=0):
    """Every array cell holds the checkerboard (or its inverse) at one point of the data."""
    for r in range(NROW):
        for c in range(NCOL):
            q = column(cols, f"v(xarr.xc{c}.xb{r}.q)", path)[at]
            qb = column(cols, f"v(xarr.xc{c}.xb{r}.qb)", path)[at]
            if (q - qb) * (1 if checker_bit(r, c, pattern) else -1) <= 0:
                raise MeasureError(f"{path}: cell row {r} column {c} is not in its set state")


def read_chunks(path):
    """An ngspice wrdata file appended to chunk by chunk (set appendwrite), each chunk with its own name
    header. Returns a list of (names, columns)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    chunks = []
    names = None
    with open(path) as f:
        for lineno, line in enumerate(f, start=1):
            parts = line.split()
            if not parts:
                continue
            try:
                vals = [float(x) for x in parts]
            except ValueError:
                names = parts
                chunks.append((names, {n: [] for n in names}))
                continue
            if names is None:
                raise MeasureError(f"{path}:{lineno}: numbers before a name header")
            if len(vals) != len(names):
                raise MeasureError(f"{path}:{lineno}: {len(vals)} values for {len(names)} names")
            for n, v in zip(names, vals):
                chunks[-1][1][n].append(v)
    if not chunks or any(len(c[names[0]]) == 0 for names, c in chunks):
        raise MeasureError(f"{path}: no data, or an empty chunk")
    return chunks


def released_sweep(path):
    """A DC down-sweep run in chunks, each chunk's first point holding the set states by the bench's
    fixture: the released points of all chunks in order. Returns (v, columns, path)."""
    chunks = read_chunks(path)
    names = chunks[0][0]
    cols = {n: [] for n in names}
    for cnames, c in chunks:
        if cnames != names:
            raise MeasureError(f"{path}: chunks with different vectors")
        if len(c[names[0]]) < 2:
            raise MeasureError(f"{path}: a chunk with no released point")
        for n in names:
            cols[n].extend(c[n][1:])
    return cols[names[0]], cols, path


def chunk_status(run_dir, sweep):
    """After a chunk of the DC part: in sweeps a and b, has the first array cell lost its state; in
    sweep c, has category c's canary?"""
    v, cols, path = released_sweep(os.path.join(run_dir, f"dc_{sweep}.txt"))
    if sweep == "c":
        deck = open(os.path.join(run_dir, "run.sp")).read()
        cat = int(round(deck_param(deck, "cat")))
        return state_loss_rail(v, column(cols, f"v(xcan.q{cat})", path),
                               column(cols, f"v(xcan.qb{cat})", path), 1) > v[-1]
    pat = 0 if sweep == "a" else 1
    return any(state_loss_rail(v, column(cols, f"v(xarr.xc{c}.xb{r}.q)", path),
                               column(cols, f"v(xarr.xc{c}.xb{r}.qb)", path),
                               checker_bit(r, c, pat)) > v[-1]
               for r in range(NROW) for c in range(NCOL))


def highest_failing_code(rail):
    """Highest code whose target lies below a failure rail, or -1 if even code 0 lies above it."""
    k = math.ceil((rail - VTGT0) / STEP - 1e-9) - 1
    return max(-1, min(NCODE - 1, k))


def start_code(static_rail):
    """Calibration start: two codes above the highest code at which the category fails statically."""
    k = highest_failing_code(static_rail) + 2
    if k > NCODE - 1:
        raise MeasureError(f"static failure rail {static_rail:.3f} V leaves no start code two above it")
    return max(k, 2)


def interp(x, y, at):
    """Linear interpolation of y(x) at x = at; x may run either way."""
    pts = sorted(zip(x, y))
    if not pts[0][0] <= at <= pts[-1][0]:
        raise MeasureError(f"{at} lies outside the data ({pts[0][0]} to {pts[-1][0]})")
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        if x0 <= at <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    return pts[-1][1]


def read_raw_values(path):
    """The values of a one-point ASCII raw file written by write_raw."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    lines = open(path).read().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not a raw file") from None
    names = [lines[iv + 1 + i].split()[1] for i in range(nvar)]
    vals = [float(l.split()[-1]) for l in lines[ival + 1: ival + 1 + nvar]]
    if len(vals) != nvar:
        raise MeasureError(f"{path}: {len(vals)} values for {nvar} names")
    return dict(zip(names, vals))


def write_raw(path, vectors):
    """An ngspice ASCII raw file of one point, so that the deck can `load` the values it needs."""
    names = list(vectors)
    with open(path, "w") as f:
        f.write("Title: retain start code\nDate: -\nPlotname: start code\nFlags: real\n")
        f.write(f"No. Variables: {len(names)}\nNo. Points: 1\nVariables:\n")
        for i, n in enumerate(names):
            f.write(f"\t{i}\t{n}\tnotype\n")
        f.write("Values:\n")
        for i, n in enumerate(names):
            f.write(f"{' 0' if i == 0 else ''}\t{vectors[n]!r}\n")


# ---------------------------------------------------------------------------------------------------
# transient

def read_printed(path):
    """Lines 'name = number' as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    vals = {}
    for line in open(path):
        m = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


def crossing(t, y, level, rising, after=0.0):
    """First time after `after` at which y crosses `level` in the given direction (interpolated)."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = y[i - 1], y[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            x = t[i - 1] + (t[i] - t[i - 1]) * (level - a) / (b - a)
            if x > after:
                return x
    return None


def value_at(t, y, at):
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"time {at:.4g} s outside the transient")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def settle_error(t, vddr, vtgt, cwr, vdd, until):
    """Largest |VDDR - VTGT| at the rising edges of the canary write before `until`."""
    worst, at = None, 0.0
    while True:
        edge = crossing(t, cwr, vdd / 2, True, after=at)
        if edge is None or edge > until:
            break
        err = abs(value_at(t, vddr, edge) - value_at(t, vtgt, edge))
        worst = err if worst is None else max(worst, err)
        at = edge + 1e-9
    if worst is None:
        raise MeasureError("no canary write during the calibration")
    return worst


def word_at(t, qcols, at, vdd):
    """The 16-bit word on Q at a time, bit c from Q[c] against vdd/2."""
    w = 0
    for c in range(NCOL):
        if value_at(t, qcols[c], at) > vdd / 2:
            w |= 1 << c
    return w


def expected_word(row, pattern):
    return sum(checker_bit(row, c, pattern) << c for c in range(NCOL))


def mean_between(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1]."""
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("averaging window outside the transient")
    pts = [(t0, value_at(t, y, t0))] + [(a, b) for a, b in zip(t, y) if t0 < a < t1] + \
          [(t1, value_at(t, y, t1))]
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))
    return area / (t1 - t0)


def analyse(run_dir):
    deck = open(os.path.join(run_dir, "run.sp")).read()
    vdd = deck_param(deck, "vdd")
    pattern = int(round(deck_param(deck, "pattern")))
    guard = int(round(deck_param(deck, "guard")))
    figs = {}

    # ---- DC part ----
    sweeps = {}
    for pat, name in ((0, "dc_a.txt"), (1, "dc_b.txt")):
        path = os.path.join(run_dir, name)
        sweeps[pat] = released_sweep(path)
    drv = array_drv(sweeps)
    drv_worst = max(drv.values())
    figs["drv_worst_mv"] = 1e3 * drv_worst

    # ---- transient ----
    tpath = os.path.join(run_dir, "tran.txt")
    header, cols = read_wrdata(tpath)
    t = cols[header[0]]
    vddr = column(cols, "v(vddr)", tpath)
    sleep = column(cols, "v(sleep)", tpath)
    cal_done = column(cols, "v(cal_done)", tpath)
    cal_err = column(cols, "v(cal_err)", tpath)
    qcols = [column(cols, f"v(q{c})", tpath) for c in range(NCOL)]
    code_cols = [column(cols, f"v(code{b})", tpath) for b in range(5)]
    times = read_printed(os.path.join(run_dir, "times.txt"))
    try:
        tw, ts, tk = times["tw"], times["ts"], times["tk"]
    except KeyError as exc:
        raise MeasureError(f"times.txt lacks {exc}") from None
    start = int(round(read_raw_values(os.path.join(run_dir, "start_code.raw"))["start_code"]))

    t_done = crossing(t, cal_done, vdd / 2, True)
    if t_done is None or t_done > tw:
        raise MeasureError("calibration did not finish before the pattern write (CAL_DONE never rose)")
    if value_at(t, cal_err, tw) > vdd / 2:
        raise MeasureError("calibration ended with CAL_ERR")

    def code_at(at):
        return sum((1 << b) for b in range(5) if value_at(t, code_cols[b], at) > vdd / 2)

    hold_cal = code_at(tw)
    # R1: the rail at VTGT before each canary write of the calibration (at each CWR rising edge)
    cwr = column(cols, "v(cwr)", tpath)
    vtgt = column(cols, "v(xreg.xcore.vtgt)", tpath)
    figs["cal_settle_mv"] = 1e3 * settle_error(t, vddr, vtgt, cwr, vdd, t_done)
    t_sleep_up = crossing(t, sleep, vdd / 2, True, after=ts - 50e-9)
    t_sleep_dn = crossing(t, sleep, vdd / 2, False, after=t_sleep_up or ts)
    if t_sleep_up is None or t_sleep_dn is None:
        raise MeasureError("SLEEP edges not found")
    rail = mean_between(t, vddr, t_sleep_dn - 5e-6, t_sleep_dn)
    lowest = min(v for a, v in zip(t, vddr) if t_sleep_up <= a <= t_sleep_dn)
    figs["start_code"] = start
    figs["stop_code"] = hold_cal - guard
    figs["hold_code"] = code_at(t_sleep_dn - 0.1e-6)
    figs["rail_mv"] = 1e3 * rail
    figs["margin_mv"] = 1e3 * (rail - drv_worst)
    figs["entry_undershoot_mv"] = 1e3 * (rail - lowest)

    # ---- leakage of the array at the held rail against 1.8 V, cells in the written pattern ----
    ileak = {}
    for name in ("leak_18.txt", "leak_hold.txt"):
        path = os.path.join(run_dir, name)
        hdr, lcols = read_wrdata(path)
        v = lcols[hdr[0]]
        if len(v) != 2:
            raise MeasureError(f"{path}: expected the held point and the released one")
        check_states(lcols, pattern, path, at=-1)
        ileak[name] = (v[-1], abs(column(lcols, "xarr:vddr#branch", path)[-1]))
    v18, i18 = ileak["leak_18.txt"]
    vh, ih = ileak["leak_hold.txt"]
    if abs(v18 - 1.8) > 1e-6 or abs(vh - rail) > 2e-3 or i18 <= 0:
        raise MeasureError("leakage points not at 1.8 V and the held rail")
    figs["leak_ratio_pct"] = 100.0 * ih / i18

    # ---- wake and read-back: Q sampled mid-cycle after each rising CLK of the wake window ----
    first_ok = None
    for k in range(1, 24):
        at = tk + (k + 0.5) * TCLK
        if word_at(t, qcols, at, vdd) == expected_word(0, pattern):
            first_ok = k
            break
    if first_ok is None:
        raise MeasureError("no correct word read in the wake window")
    # the moment the word became correct: the latest Q edge before that sample
    t_edge = tk + first_ok * TCLK
    t_ok = t_edge
    for c in range(NCOL):
        e = crossing(t, qcols[c], vdd / 2, checker_bit(0, c, pattern) == 1, after=t_edge - 0.5 * TCLK)
        if e is not None and e < t_edge + 0.5 * TCLK:
            t_ok = max(t_ok, e)
    figs["wake_us"] = 1e6 * (t_ok - t_sleep_dn)

    bits = 0
    for r in range(NROW):
        at = tk + (25 + r + 0.5) * TCLK
        got = word_at(t, qcols, at, vdd)
        want = expected_word(r, pattern)
        bits += NCOL - bin(got ^ want).count("1")
    figs["bits_ok"] = bits
    figs["errors"] = NROW * NCOL - bits
    return figs


# ---------------------------------------------------------------------------------------------------

def cmd_start_code(run_dir):
    deck = open(os.path.join(run_dir, "run.sp")).read()
    vdd = deck_param(deck, "vdd")
    cat = int(round(deck_param(deck, "cat")))
    v, cols, path = released_sweep(os.path.join(run_dir, "dc_c.txt"))
    q = column(cols, f"v(xcan.q{cat})", path)
    qb = column(cols, f"v(xcan.qb{cat})", path)
    rail = state_loss_rail(v, q, qb, 1)
    code = start_code(rail)
    bits = {f"c{b}v": vdd * ((code >> b) & 1) for b in range(5)}
    write_raw(os.path.join(run_dir, "start_code.raw"),
              {"start_code": float(code), "static_rail": rail, **bits})
    print(f"static_rail_mv = {1e3 * rail:.2f}")
    print(f"start_code = {code}")


def main(argv):
    try:
        if argv and argv[0] == "chunk":
            run_dir, sweep = argv[1], argv[2]
            if sweep not in ("a", "b", "c"):
                raise MeasureError(f"no sweep {sweep}")
            lost = chunk_status(run_dir, sweep)
            write_raw(os.path.join(run_dir, "stop.raw"), {"stop": float(lost)})
            print(f"chunk {sweep}: first loss found {lost}")
            return 0
        if argv and argv[0] == "start-code":
            cmd_start_code(argv[1] if len(argv) > 1 else ".")
            return 0
        run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
        figs = analyse(run_dir)
    except (MeasureError, OSError) as exc:
        print(f"retain: measurement failed: {exc}", file=sys.stderr)
        print(f"retain: measurement failed: {exc}")
        return 1
    for name, val in figs.items():
        print(f"{name} = {val:.6g}" if isinstance(val, float) else f"{name} = {val}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
