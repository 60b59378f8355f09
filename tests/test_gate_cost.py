# ==============================================================================
# test_gate_cost.py    shortcuts of the gate runs against the long way
# ==============================================================================

import dataclasses
import math
import shutil

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

import synthetic
from synthetic import CASES
from tandem_wave.cells import get_cell
from tandem_wave.playback import ccs
from tandem_wave.playback.ccs import CcsError
from tandem_wave.sta import unseen

SPICEINIT = CASES / "plain.spiceinit"
SAMPLE    = synthetic.REPOSITORY / "liberty" / "samples" / "tandem_wave_tt_sg13g2_inv_1.lib"
NS        = 1e-9
FF        = 1e-15


@pytest.fixture(scope="module")
def sample_edges():
    return {edge: ccs.read_vectors(SAMPLE, "sg13g2_inv_1", "A", edge) for edge in ccs.EDGES}


def between_indices(vectors):
    return math.sqrt(vectors.slews[0] * vectors.slews[1])


# ------------------------------------------------------------------------------
# Monotone cubic of each time row
# ------------------------------------------------------------------------------

# each set takes one branch of the derivative rules: a harmonic mean, a turn and a
# flat stretch (zero), an end clamped to three slopes and an end turned back to zero
PCHIP_SETS = {
    "rising":          ([0.0, 0.1, 0.25, 0.7, 1.0], [0.0, 0.3, 0.35, 0.9, 1.0]),
    "turning":         ([0.0, 0.2, 0.5, 0.6, 1.2], [0.0, 2.0, 1.0, -1.0, 0.5]),
    "flat stretch":    ([0.0, 0.1, 0.2, 0.3, 0.4, 0.9], [1.0, 1.0, 1.0, 2.0, 0.0, 0.0]),
    "end clamped":     ([0.0, 1.0, 1.1], [0.0, 1.0, 0.0]),
    "end turned back": ([0.0, 1.0, 1.1], [0.0, 0.1, 1.1]),
    "pin currents":    ([-0.3, 0.0, 0.4, 1.2], [5e-4, -2e-4, -3e-4, 0.0]),
}


@pytest.mark.parametrize("name", list(PCHIP_SETS))
def test_pchip_is_scipys_monotone_cubic(name):
    x, y = (np.array(values, float) for values in PCHIP_SETS[name])
    at = np.concatenate([np.linspace(x[0], x[-1], 401), x])
    expected = PchipInterpolator(x, y)(at)
    found = ccs.pchip(x[None], y[None], np.array([x.size]), at[None])[0]
    assert found == pytest.approx(expected, rel=1e-12, abs=1e-13 * np.abs(y).max())


def test_pchip_rows_of_every_length_at_once():
    # rows padded with infinite points past their count, as merged leaves them
    sets = [PCHIP_SETS[name] for name in ("turning", "end clamped", "flat stretch")]
    sets += [([0.2, 0.9], [1.0, -1.0]), ([0.4], [2.0])]
    width = max(len(x) for x, _ in sets)
    x = np.array([list(x) + [np.inf] * (width - len(x)) for x, _ in sets])
    y = np.array([list(y) + [0.0] * (width - len(y)) for _, y in sets])
    count = np.array([len(x) for x, _ in sets])
    at = np.array([np.linspace(row[0], row[size - 1], 57) for row, size in zip(x, count)])
    found = ccs.pchip(x, y, count, at)
    for k, (points, values) in enumerate(sets):
        if len(points) >= 3:
            expected = PchipInterpolator(points, values)(at[k])
        else:
            expected = np.interp(at[k], points, values)
        assert found[k] == pytest.approx(expected, rel=1e-12, abs=1e-13), f"row {k}"


def scipy_slice(axis, volts, currents, valid, v_final, rising):
    """One time row's curve, the long way."""
    keep = valid & ((volts < v_final) if rising else (volts > v_final))
    points = np.append(volts[keep], v_final)
    values = np.append(currents[keep], 0.0)
    unique, inverse = np.unique(points, return_inverse=True)
    mean = np.bincount(inverse, weights=values) / np.bincount(inverse)
    inside = np.clip(axis, unique[0], unique[-1])
    if unique.size >= 3:
        curve = PchipInterpolator(unique, mean)(inside)
    else:
        curve = np.interp(inside, unique, mean)
    curve[(axis >= v_final) if rising else (axis <= v_final)] = 0.0
    return curve


def test_rows_at_once_give_each_row_of_a_surface(conventions, sample_edges):
    vdd = conventions["corners"]["tt"]["vdd"]
    slew = between_indices(sample_edges["rise"])
    for rising in (True, False):
        vectors = sample_edges["rise" if rising else "fall"]
        rows, axis, sampled = ccs.surface_samples(vectors, slew, vdd, rising)
        table = ccs.slices(axis, sampled, vdd, rising)
        _, v_final = ccs.rails(vdd, rising)
        scale = np.abs(table).max()
        for row in range(0, rows.size, 10):
            expected = scipy_slice(axis, *(part[row] for part in sampled), v_final, rising)
            assert table[row] == pytest.approx(expected, rel=1e-9, abs=1e-12 * scale)


def test_equal_samples_merge_to_their_mean():
    points = np.array([[0.5, 0.2, 0.5, np.inf, 0.2, 0.9]])
    values = np.array([[1.0, 4.0, 3.0, 7.0, 6.0, 0.0]])
    x, y, count = ccs.merged(points, values)
    assert count.tolist() == [3]
    assert x[0, :3].tolist() == [0.2, 0.5, 0.9]
    assert y[0, :3].tolist() == [5.0, 2.0, 0.0]


# ------------------------------------------------------------------------------
# Rows and columns left out of a table2D file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("run, left_out", [(4, []), (5, [3]), (7, [3, 4, 5])])
def test_a_row_is_left_out_only_inside_two_equal_rows_on_each_side(run, left_out):
    # one distinct row, a run of equal rows from index 1, one distinct row
    table = np.vstack([[0.0, 1.0]] + [[2.0, 3.0]] * run + [[4.0, 5.0]])
    assert list(np.flatnonzero(ccs.repeated(table))) == left_out


def test_a_short_table_keeps_every_row():
    for rows in range(5):
        assert not ccs.repeated(np.ones((rows, 3))).any()


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    volts = np.array(lines[2].split(), float)
    times = np.array(lines[3].split(), float) * NS
    values = np.array([line.split() for line in lines[4:]], float)
    assert values.shape == (int(lines[1]), int(lines[0]))
    return times, volts, values


def bilinear(times, volts, values, moment, volt):
    k = int(np.clip(np.searchsorted(times, moment, side="right") - 1, 0, times.size - 2))
    row = lambda j: np.interp(volt, volts, values[j])
    share = (moment - times[k]) / (times[k + 1] - times[k])
    return (1 - share) * row(k) + share * row(k + 1)


def test_a_written_table_gives_the_full_table_at_every_point(tmp_path):
    # eight equal rows of a static curve and six equal columns past the rail
    volts = np.linspace(-0.3, 1.5, 13)
    times = np.linspace(0.1, 2.0, 14) * NS
    table = np.outer(np.linspace(1.0, 3.0, times.size), volts + 0.5) * 1e-4
    table[6:] = table[6]
    table[:, 7:] = 0.0
    ccs.write_table(tmp_path / "short.table", times, volts, table, -0.05 * NS, 2.2 * NS)

    # the full table as written, nine digits of time and seven of current
    short = read_table(tmp_path / "short.table")
    written = np.vectorize(lambda value, digits: float(f"{value:.{digits}g}"))
    full_times = written(np.concatenate([[-0.05], times / NS, [2.2]]), 9) * NS
    full = written(np.vstack([np.zeros(volts.size), table, np.zeros(volts.size)]), 7)
    assert short[2].shape == (full.shape[0] - 4, volts.size - 2)
    for moment in np.linspace(-0.05, 2.2, 91) * NS:
        for volt in np.linspace(-0.3, 1.5, 37):
            assert bilinear(*short, moment, volt) == pytest.approx(
                bilinear(full_times, written(volts, 9), full, moment, volt), rel=1e-12,
                abs=1e-18)


# ------------------------------------------------------------------------------
# Surfaces of one arc
# ------------------------------------------------------------------------------

def counted(monkeypatch, name):
    calls = []
    original = getattr(ccs, name)

    def wrapper(*args, **kwargs):
        calls.append(args)
        return original(*args, **kwargs)

    monkeypatch.setattr(ccs, name, wrapper)
    return calls


def test_kept_value_is_reused_only_for_the_same_inputs():
    cache, first, second = {}, object(), object()
    axis = np.linspace(0.0, 1.0, 5)
    made = []
    make = lambda: made.append(1) or len(made)
    assert ccs.kept(cache, "key", (first, axis), make) == 1
    assert ccs.kept(cache, "key", (first, axis.copy()), make) == 1
    assert ccs.kept(cache, "key", (second, axis), make) == 2
    assert ccs.kept(cache, "key", (second, axis + 0.1), make) == 3
    assert ccs.kept(None, "key", (second, axis), make) == 4


def test_cached_surfaces_equal_recomputed_ones(conventions, sample_edges, monkeypatch,
                                               tmp_path):
    corner = conventions["corners"]["tt"]
    slews = [between_indices(sample_edges["rise"]), sample_edges["rise"].slews[-1]]
    cases = [(slew, rising) for slew in slews for rising in (True, False)]
    alone = [ccs.prepare(sample_edges, slew, corner, rising, tmp_path / "alone", f"s{k}")
             for k, (slew, rising) in enumerate(cases)]

    own = counted(monkeypatch, "own_capacitance")
    settled = counted(monkeypatch, "settled_curve")
    cache = {}
    shared = [ccs.prepare(sample_edges, slew, corner, rising, tmp_path / "shared", f"s{k}",
                          cache) for k, (slew, rising) in enumerate(cases)]
    assert (len(own), len(settled)) == (2, 2)

    for first, second in zip(alone, shared):
        assert first.table.read_bytes() == second.table.read_bytes()
        for field in dataclasses.fields(ccs.Prepared):
            if field.name != "table":
                assert np.array_equal(getattr(first, field.name), getattr(second, field.name))


def test_surface_rows_skipped_are_the_rows_of_the_static_curves(conventions, sample_edges,
                                                                tmp_path):
    corner = conventions["corners"]["tt"]
    vdd, slew = corner["vdd"], between_indices(sample_edges["rise"])
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        prepared = ccs.prepare(sample_edges, slew, corner, rising, tmp_path, "prepared")

        # the whole surface, then the static curves written over its first and last rows
        own = {both: ccs.own_capacitance(sample_edges[both], *ccs.rails(vdd, both == "rise"))
               for both in ccs.EDGES}
        times, volts, table = ccs.surface(sample_edges[edge], slew, vdd, rising, own[edge])
        start, final, static = ccs.static_curves(sample_edges, slew, corner, rising, volts, own)
        before, _ = ccs.input_window(slew, corner["header"])
        table[times >= static] = final
        table[times <= -before] = start
        offset = ccs.LEAD - times[0]
        ccs.write_table(tmp_path / "whole.table", times, volts, table, -offset,
                        times[-1] + ccs.TAIL_WINDOW + 1e-12, start, final)

        assert prepared.static == static
        assert prepared.table.read_bytes() == (tmp_path / "whole.table").read_bytes()


# ------------------------------------------------------------------------------
# Library vectors read once
# ------------------------------------------------------------------------------

def test_a_second_read_is_an_equal_copy_with_read_only_arrays():
    first = ccs.read_vectors(SAMPLE, "sg13g2_inv_1", "A", "rise")
    first.time.clear()
    second = ccs.read_vectors(SAMPLE, "sg13g2_inv_1", "A", "rise")
    assert len(second.time) == len(second.slews) * len(second.loads)
    with pytest.raises(ValueError):
        second.current[(0, 0)][0] = 0.0


def test_a_rewritten_library_is_read_again(tmp_path):
    path = tmp_path / "small.lib"
    shutil.copy(CASES / "ccs_small.lib", path)
    before = ccs.read_vectors(path, "sg13g2_inv_1", "A", "rise")
    path.write_text(path.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    after = ccs.read_vectors(path, "sg13g2_inv_1", "A", "rise")
    assert after.slews == pytest.approx([slew / 1000 for slew in before.slews], rel=1e-12)


def test_a_missing_library_still_fails(tmp_path):
    with pytest.raises(CcsError, match="not found"):
        ccs.read_vectors(tmp_path / "none.lib", "nokit_inv", "A", "rise")


# ------------------------------------------------------------------------------
# Playback decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("load", [ccs.Load(20 * FF), ccs.Load(10 * FF, 3e3, 90 * FF)],
                         ids=["lumped", "pi"])
def test_short_table_and_early_stop_measure_as_the_full_run(conventions, sample_edges,
                                                            monkeypatch, load, tmp_path):
    corner = conventions["corners"]["tt"]
    vectors = sample_edges["rise"]
    slew = between_indices(vectors)
    short = ccs.prepare(sample_edges, slew, corner, True, tmp_path / "short", "short")
    measured = ccs.measure_prepared(short, vectors, slew, load, corner, True,
                                    tmp_path / "short", SPICEINIT, "short")

    # every row and column written, and the run held until the heaviest vector ends
    monkeypatch.setattr(ccs, "repeated", lambda table: np.zeros(table.shape[0], bool))
    full = ccs.prepare(sample_edges, slew, corner, True, tmp_path / "full", "full")
    full = dataclasses.replace(full, static=math.inf)
    expected = ccs.measure_prepared(full, vectors, slew, load, corner, True,
                                    tmp_path / "full", SPICEINIT, "full")

    assert short.table.stat().st_size < 0.8 * full.table.stat().st_size
    assert measured == pytest.approx(expected, rel=1e-6, abs=0)


def test_points_of_one_deck_measure_as_each_point_alone(conventions, tmp_path):
    # alter replaces reset between points, so a point must not see the one before it
    cell = get_cell("sg13g2_inv_1")
    state = cell.related[0].states[0]
    cases = unseen.make_cases([20e-12, 60e-12, 200e-12], [2 * FF, 8 * FF, 30 * FF], 3e3)
    for kind in ("lumped", "pi"):
        chosen = [case for case in cases if case.kind == kind][:2]
        items = [(case, edge) for case in chosen for edge in unseen.EDGES]
        plan = unseen.Plan("sg13g2_inv_1", "tt", "A", state, tuple(chosen), SAMPLE)
        together = unseen.spice_job(conventions, plan, kind, items)(tmp_path / kind)
        for k, item in enumerate(items):
            alone = unseen.spice_job(conventions, plan, kind, [item])(tmp_path / f"{kind}{k}")
            assert together[k] == alone[0], f"{kind} point {k}"
