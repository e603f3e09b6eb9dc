"""Short tests of the retain bench's measurement code (benches/retain_post.py): signals with a known
answer, both orders where it picks a worst, and missing or garbled input, which must fail."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import retain_post as rp  # noqa: E402


def sweep(v_cross, stored=1, n=81, v0=0.8, v1=0.0):
    """A down-sweep in which q - qb falls linearly through zero at v_cross (stored 1) or rises (0)."""
    v = [v0 + (v1 - v0) * i / (n - 1) for i in range(n)]
    d = [x - v_cross for x in v]
    if stored:
        return v, [0.5 + x / 2 for x in d], [0.5 - x / 2 for x in d]
    return v, [0.5 - x / 2 for x in d], [0.5 + x / 2 for x in d]


def test_state_loss_known_rail_both_values():
    for stored in (0, 1):
        v, q, qb = sweep(0.213, stored)
        assert rp.state_loss_rail(v, q, qb, stored) == pytest.approx(0.213, abs=1e-9)


def test_state_loss_sign_matters():
    # a cell set to 0 read as if set to 1 does not hold at the start: an error, not a number
    v, q, qb = sweep(0.213, stored=0)
    with pytest.raises(rp.MeasureError):
        rp.state_loss_rail(v, q, qb, 1)


def test_state_kept_to_the_end_gives_last_rail():
    v, q, qb = sweep(-0.1)
    assert rp.state_loss_rail(v, q, qb, 1) == pytest.approx(0.0)


def test_upward_sweep_refused():
    v, q, qb = sweep(0.2)
    with pytest.raises(rp.MeasureError):
        rp.state_loss_rail(v[::-1], q[::-1], qb[::-1], 1)


def test_start_code_two_above_highest_failing():
    # targets 0.20 + 0.02 k; a rail of 0.305 V fails code 5 (0.30 V) and passes code 6
    assert rp.highest_failing_code(0.305) == 5
    assert rp.start_code(0.305) == 7
    # exactly on a target: that code is not below the rail
    assert rp.highest_failing_code(0.30) == 4
    assert rp.start_code(0.30) == 6
    # a factor of two in the step would give 2 here
    assert rp.highest_failing_code(0.285) == 4


def test_start_code_beyond_top_fails():
    with pytest.raises(rp.MeasureError):
        rp.start_code(0.85)


def _cols(cells):
    cols = {}
    for (r, c), (q, qb) in cells.items():
        cols[f"v(xarr.xc{c}.xb{r}.q)"] = q
        cols[f"v(xarr.xc{c}.xb{r}.qb)"] = qb
    return cols


def test_array_drv_takes_higher_state_in_both_orders():
    # every cell loses pattern 0 at 0.15 V and pattern 1 at 0.25 V, then the reverse
    for lo, hi in ((0.15, 0.25), (0.25, 0.15)):
        sweeps = {}
        for pat, x in ((0, lo), (1, hi)):
            cells = {}
            v = None
            for r in range(rp.NROW):
                for c in range(rp.NCOL):
                    v, q, qb = sweep(x, rp.checker_bit(r, c, pat))
                    cells[(r, c)] = (q, qb)
            sweeps[pat] = (v, _cols(cells), "mem")
        drv = rp.array_drv(sweeps)
        assert max(drv.values()) == pytest.approx(0.25)
        assert min(drv.values()) == pytest.approx(0.25)


def test_read_wrdata_garbled_and_missing(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text("v-sweep v(a)\n1 2\n3\n")
    with pytest.raises(rp.MeasureError):
        rp.read_wrdata(str(p))
    p.write_text("v-sweep v(a)\n1 x\n")
    with pytest.raises(rp.MeasureError):
        rp.read_wrdata(str(p))
    with pytest.raises(rp.MeasureError):
        rp.read_wrdata(str(tmp_path / "none.txt"))
    p.write_text("v-sweep v(a)\n1 2\n0.5 3\n")
    names, cols = rp.read_wrdata(str(p))
    assert names == ["v-sweep", "v(a)"] and cols["v(a)"] == [2.0, 3.0]


def test_crossing_direction_and_mean():
    t = [0, 1, 2, 3, 4]
    y = [0, 1, 0, 1, 0]
    assert rp.crossing(t, y, 0.5, True) == pytest.approx(0.5)
    assert rp.crossing(t, y, 0.5, False) == pytest.approx(1.5)
    assert rp.crossing(t, y, 0.5, True, after=1.0) == pytest.approx(2.5)
    assert rp.crossing(t, y, 2.0, True) is None
    # a crossing before `after` in the segment that holds `after` does not count
    assert rp.crossing(t, y, 0.5, True, after=0.6) == pytest.approx(2.5)
    # a ramp's mean over [1, 3] is its middle value; a factor of two would show
    assert rp.mean_between([0, 4], [0, 4], 1, 3) == pytest.approx(2.0)


def test_words_and_checkerboard():
    assert rp.expected_word(0, 0) == 0xAAAA
    assert rp.expected_word(1, 0) == 0x5555
    assert rp.expected_word(0, 1) == 0x5555
    t = [0.0, 1.0]
    qcols = [[1.8, 1.8] if (0xAAAA >> c) & 1 else [0.0, 0.0] for c in range(16)]
    assert rp.word_at(t, qcols, 0.5, 1.8) == 0xAAAA


def test_raw_round_trip(tmp_path):
    p = tmp_path / "s.raw"
    rp.write_raw(str(p), {"start_code": 7.0, "c0v": 1.8})
    assert rp.read_raw_values(str(p)) == {"start_code": 7.0, "c0v": 1.8}
    p.write_text("garbage\n")
    with pytest.raises(rp.MeasureError):
        rp.read_raw_values(str(p))


def test_deck_param_last_wins_and_missing():
    deck = ".param vdd=1.8\n.param pattern=0 iload=0\n.param vdd=1.62\n"
    assert rp.deck_param(deck, "vdd") == pytest.approx(1.62)
    assert rp.deck_param(deck, "pattern") == 0
    with pytest.raises(rp.MeasureError):
        rp.deck_param(deck, "guard")


def test_check_states_accepts_set_pattern_and_refuses_a_flip():
    for pat in (0, 1):
        cells = {}
        for r in range(rp.NROW):
            for c in range(rp.NCOL):
                b = rp.checker_bit(r, c, pat)
                cells[(r, c)] = ([1.8 * b], [1.8 * (1 - b)])
        cols = _cols(cells)
        rp.check_states(cols, pat, "mem")
        with pytest.raises(rp.MeasureError):
            rp.check_states(cols, 1 - pat, "mem")
        # one metastable cell (q = qb) is refused
        q, qb = cells[(3, 5)]
        cols["v(xarr.xc5.xb3.qb)"] = list(q)
        with pytest.raises(rp.MeasureError):
            rp.check_states(cols, pat, "mem")


def test_released_sweep_drops_each_chunks_held_point(tmp_path):
    p = tmp_path / "s.txt"
    p.write_text("v-sweep v(a)\n0.704 1\n0.7 2\n0.696 3\n v-sweep v(a)\n0.696 9\n0.69 4\n")
    v, cols, _ = rp.released_sweep(str(p))
    assert v == [0.7, 0.696, 0.69] and cols["v(a)"] == [2.0, 3.0, 4.0]
    # a chunk with only its held point, numbers before a header, or a garbled row: refused
    for text in ("v-sweep v(a)\n0.704 1\nv-sweep v(a)\n0.7 2\n", "0.7 2\n", "v-sweep v(a)\n0.7 2 3\n"):
        p.write_text(text)
        with pytest.raises(rp.MeasureError):
            rp.released_sweep(str(p))


def test_settle_error_takes_the_worst_write_edge_and_needs_one():
    t = [0, 1, 2, 3, 4, 5, 6]
    cwr = [0, 1.8, 0, 0, 1.8, 0, 0]
    vtgt = [0.4] * 7
    # 3 mV off at the first edge (t = 0.5), 7 mV at the second (t = 3.5); both orders
    for a, b in ((0.403, 0.407), (0.407, 0.403)):
        vddr = [a, a, a, b, b, b, b]
        assert rp.settle_error(t, vddr, vtgt, cwr, 1.8, 10) * 1e3 == pytest.approx(7.0, abs=1e-6)
    # only edges before the calibration's end count
    vddr = [0.403] * 3 + [0.43] * 4
    assert rp.settle_error(t, vddr, vtgt, cwr, 1.8, 2.0) * 1e3 == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(rp.MeasureError):
        rp.settle_error(t, vddr, vtgt, [0] * 7, 1.8, 10)
