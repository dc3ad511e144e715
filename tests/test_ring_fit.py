"""Ring pair fit: cubics, two-point calibration, interpolation and Newton-Raphson."""
import math

import pytest

from edgetherm_hvgen.analysis import ring_fit as rf

TEMPS = tuple(float(t) for t in range(-40, 101, 10))


def part(corner, ctat, ptat):
    """A part whose frequencies in Hz follow the polynomials CTAT and PTAT of T in C."""
    f = lambda c, t: sum(k * t ** i for i, k in enumerate(c))  # noqa: E731
    return rf.Part(corner, TEMPS, tuple(f(ctat, t) for t in TEMPS), tuple(f(ptat, t) for t in TEMPS))


SLOW = part("sf", (100e6, -0.20e6, 1.0e2, 2.0), (5e6, 0.05e6, 3.0e2, 1.0))
FAST = part("fs", (140e6, -0.28e6, 1.4e2, 3.0), (20e6, 0.12e6, 6.0e2, 2.0))


def method(order=3, bits=20, selector="ptat"):
    return rf.Method(order, "sf", "fs", selector, (0.0, 80.0), bits)


def test_a_characterised_cubic_part_is_recovered_exactly():
    errs = rf.errors(FAST, SLOW, FAST, method())
    print(errs)
    assert max(abs(e) for e in errs.values()) < 1e-3


def test_a_part_between_the_characterised_ones_is_recovered_where_its_curvature_interpolates():
    # halfway in PTAT frequency at 0 C, with every higher coefficient halfway too
    mid = part("tt", (120e6, -0.24e6, 1.2e2, 2.5), (12.5e6, 0.085e6, 4.5e2, 1.5))
    errs = rf.errors(mid, SLOW, FAST, method())
    assert max(abs(e) for e in errs.values()) < 1e-3


def test_a_linear_fit_of_a_curved_pair_errs_and_the_cubic_does_not():
    lin = rf.errors(SLOW, SLOW, FAST, method(order=1))
    cub = rf.errors(SLOW, SLOW, FAST, method(order=3))
    print(max(map(abs, lin.values())), max(map(abs, cub.values())))
    assert max(map(abs, lin.values())) > 0.1 and max(map(abs, cub.values())) < 1e-3
    assert lin[0.0] == pytest.approx(0.0, abs=1e-3) and lin[80.0] == pytest.approx(0.0, abs=1e-3)


def test_a_linear_pair_solved_by_hand():
    # F_CTAT = 100 MHz - 0.2 MHz/C T, F_PTAT = 5 MHz + 0.05 MHz/C T. At 50 C: 90 and 7.5 MHz, ratio 12,
    # so T = (a0 - r b0) / (r b1 - a1) = (100 - 60) / (0.6 + 0.2) = 50 C
    a, b = [100e6, -0.2e6 * 100], [5e6, 0.05e6 * 100]
    bits = 30
    code = rf.code_of(90e6, 7.5e6, bits)
    t = rf.solve(a, b, code, bits)
    r = code / (2 ** bits - 1)
    hand = (100e6 - r * 5e6) / (r * 0.05e6 + 0.2e6)
    print(f"Newton {t} C, hand {hand} C")
    assert t == pytest.approx(hand, abs=1e-4) and hand == pytest.approx(50.0, abs=1e-3)


def test_the_code_is_counted_down_with_the_counter_width():
    assert rf.code_of(90e6, 7.5e6, 10) == math.floor(1023 * 12)
    assert rf.code_of(1.0, 3.0, 2) == 1


def test_a_pair_with_no_root_does_not_converge():
    with pytest.raises(rf.RingFitError, match="did not converge|cannot go on"):
        rf.solve([1.0, 0.0, 1.0], [1.0], code=0, bits=10)


@pytest.mark.parametrize("errs, low, high", [
    ({"tt": {0.0: -0.5, 50.0: 0.2}, "ss": {0.0: 0.9, 50.0: -0.1}}, ("tt", -0.5), ("ss", 0.9)),
    ({"ss": {0.0: 0.9, 50.0: -0.1}, "tt": {0.0: -0.5, 50.0: 0.2}}, ("tt", -0.5), ("ss", 0.9)),
])
def test_the_worst_errors_of_either_sign_in_either_order(errs, low, high):
    lo, hi = rf.worst(errs)
    assert (lo.corner, lo.error_c) == low and (hi.corner, hi.error_c) == high


def test_the_ring_that_spreads_most_selects_the_parts():
    assert rf.spread_ring({"sf": SLOW, "fs": FAST}, 0.0) == "ptat"


def test_equal_calibration_temperatures_or_equal_parts_fail():
    with pytest.raises(rf.RingFitError, match="equal"):
        rf.errors(SLOW, SLOW, FAST, rf.Method(1, "sf", "fs", "ptat", (20.0, 20.0), 20))
    with pytest.raises(rf.RingFitError, match="one frequency"):
        rf.errors(SLOW, SLOW, SLOW, method())


def write(tmp_path, rows, header="corner,temp_c,f_ctat_hz,f_ptat_hz"):
    path = tmp_path / "rings.csv"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


def test_a_table_is_read_by_corner(tmp_path):
    parts = rf.read_table(write(tmp_path, ["tt,10,1e8,1e7", "tt,-40,1.1e8,0.8e7", "ss,10,0.9e8,0.8e7",
                                           "ss,-40,1.0e8,0.6e7"]))
    assert parts["tt"].temps == (-40.0, 10.0) and parts["ss"].at(10.0) == (0.9e8, 0.8e7)


@pytest.mark.parametrize("rows, header, match", [
    (["tt,10,1e8"], None, "does not have"),
    (["tt,10,1x8,1e7"], None, "not a number"),
    (["tt,10,-1e8,1e7"], None, "positive finite"),
    (["tt,10,1e8,1e7", "tt,10,1e8,1e7"], None, "repeats"),
    (["tt,10,1e8,1e7", "ss,20,1e8,1e7"], None, "different temperatures"),
    ([], None, "no rows"),
    (["tt,10,1e8,1e7"], "corner,temp_c,f_ctat_hz", "no column f_ptat_hz"),
])
def test_a_garbled_table_fails(tmp_path, rows, header, match):
    path = write(tmp_path, rows, header or "corner,temp_c,f_ctat_hz,f_ptat_hz")
    with pytest.raises(rf.RingFitError, match=match):
        rf.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(rf.RingFitError, match="no such file"):
        rf.read_table(tmp_path / "none.csv")


def test_a_part_placed_by_the_logarithm_of_its_frequency():
    # the PTAT frequency at 0 C is the geometric mean of the characterised parts', so its curvature is
    # halfway by the logarithm and a third of the way by the frequency itself
    geo = math.sqrt(5e6 * 20e6)
    mid = part("tt", (120e6, -0.24e6, 1.2e2, 2.5), (geo, 0.085e6, 4.5e2, 1.5))
    log = rf.errors(mid, SLOW, FAST, rf.Method(3, "sf", "fs", "ptat", (0.0, 80.0), 20, "log"))
    lin = rf.errors(mid, SLOW, FAST, rf.Method(3, "sf", "fs", "ptat", (0.0, 80.0), 20, "linear"))
    assert max(map(abs, log.values())) < 1e-3 < max(map(abs, lin.values()))


def test_an_unknown_interpolation_fails():
    with pytest.raises(rf.RingFitError, match="not linear or log"):
        rf.errors(SLOW, SLOW, FAST, rf.Method(3, "sf", "fs", "ptat", (0.0, 80.0), 20, "cubic"))
