# ==============================================================================
# test_gates.py    bounds, reports, arc verdicts, techmap and RC measurement
# ==============================================================================

import math
import os
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from tandem_wave import cli
from tandem_wave.cells import get_cell
from tandem_wave.pending import Pending
from tandem_wave.spice import read_wrdata, run_deck
from tandem_wave.sta import drive, mapping, opensta, unseen, verdict
from tandem_wave.sta.compare import compare, worst
from tandem_wave.sta.design import (DesignError, logic_levels, read_parasitics,
                                    read_structural)
from tandem_wave.sta.gates import worst_by_group
from tandem_wave.sta.mapping import MappingError
from tandem_wave.sta.opensta import StaError
from tandem_wave.sta.verdict import VerdictError

CASES = Path(__file__).parent / "cases"
HEADER = {"input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
          "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
          "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
          "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0,
          "slew_derate_from_library": 1.0}

REPORT = """\
Startpoint: in0 (input port)
Endpoint: out0 (output port)
Path Group: unconstrained
Path Type: max

       Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                 0.000000    0.000000 v input external delay
  50.000000    0.000000    0.000000 v in0 (in)
 126.886726  114.139626  114.139626 ^ u0/Y (sg13g2_inv_1)
 126.886726    0.000000  114.139626 ^ out0 (out)
                         114.139626   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)
"""

DCALC = """\
Library: tandem_wave_tt
Cell: sg13g2_inv_1
A ^ -> Y v
Delay = 0.127192
Slew = 0.135072
A v -> Y ^
Delay = 0.170819
Slew = 0.208685
"""


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

def test_gate_bound_is_five_percent_or_two_ps():
    assert unseen.PERCENT == 5.0
    assert unseen.FLOOR == 2e-12


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False),
                                            (0.9501, True), (0.9499, False)])
def test_five_percent_edge(factor, passed):
    spice = 200e-12
    result = compare(spice * factor, spice, unseen.PERCENT, unseen.FLOOR)
    assert result.passed is passed


@pytest.mark.parametrize("offset, passed", [(1.99e-12, True), (2.01e-12, False),
                                            (-1.99e-12, True), (-2.01e-12, False)])
def test_two_ps_edge(offset, passed):
    spice = 20e-12
    result = compare(spice + offset, spice, unseen.PERCENT, unseen.FLOOR)
    assert result.passed is passed


def test_path_bound_is_ten_percent():
    assert compare(109.9, 100.0, 10.0).passed
    assert not compare(110.1, 100.0, 10.0).passed


def test_nan_cannot_be_compared():
    with pytest.raises(ValueError):
        compare(float("nan"), 1.0, 5.0)


# ------------------------------------------------------------------------------
# Worst-case pick
# ------------------------------------------------------------------------------

def test_worst_pick_in_both_orders():
    small = {"ratio": 0.4, "name": "small"}
    large = {"ratio": 0.9, "name": "large"}
    assert worst([small, large])["name"] == "large"
    assert worst([large, small])["name"] == "large"


def test_worst_is_by_share_of_limit_not_by_picoseconds():
    wide = {"ratio": 0.3, "error_ps": 9.0, "name": "wide"}
    tight = {"ratio": 0.8, "error_ps": 1.6, "name": "tight"}
    assert worst([wide, tight])["name"] == "tight"
    assert worst([tight, wide])["name"] == "tight"


def test_worst_per_group():
    rows = [{"cell": "a", "corner": "tt", "ratio": 0.2},
            {"cell": "a", "corner": "tt", "ratio": 0.7},
            {"cell": "b", "corner": "tt", "ratio": 0.5},
            {"cell": "a", "corner": "ss", "ratio": 0.1}]
    picked = worst_by_group(rows, ("cell", "corner"))
    assert picked[("a", "tt")]["ratio"] == 0.7
    assert picked[("b", "tt")]["ratio"] == 0.5
    assert picked[("a", "ss")]["ratio"] == 0.1


# ------------------------------------------------------------------------------
# OpenSTA reports
# ------------------------------------------------------------------------------

def test_driver_delay_and_slew_from_report():
    delay, slew = opensta.driver_delay_and_slew(REPORT, 1e-12, "in0", "u0/Y", "^")
    assert delay == pytest.approx(114.139626e-12)
    assert slew == pytest.approx(126.886726e-12)


def test_path_delay_from_report():
    assert opensta.path_delay(REPORT, 1e-12, "in0", "out0", "^") == pytest.approx(114.139626e-12)


def test_wrong_edge_fails():
    with pytest.raises(StaError, match="expected 'v'"):
        opensta.driver_delay_and_slew(REPORT, 1e-12, "in0", "u0/Y", "v")


def test_empty_report_fails():
    with pytest.raises(StaError, match="report is empty"):
        opensta.parse_path("", 1e-12)


def test_garbled_line_fails():
    garbled = REPORT.replace("^ u0/Y (sg13g2_inv_1)", "^ u0/Y sg13g2_inv_1 ???")
    with pytest.raises(StaError, match="unparsed report line"):
        opensta.parse_path(garbled, 1e-12)


def test_report_without_arrival_fails():
    cut = REPORT.replace("data arrival time", "")
    with pytest.raises(StaError):
        opensta.parse_path(cut, 1e-12)


def test_no_path_fails():
    with pytest.raises(StaError, match="no path"):
        opensta.parse_path("No paths found.\n", 1e-12)


def test_missing_end_mark_fails():
    log = "tandem-wave path k0_rise begin\n" + REPORT
    with pytest.raises(StaError, match="no end mark"):
        opensta.sections(log, "path")


def test_time_unit():
    assert opensta.time_unit(" time 1ps\n capacitance 1fF\n") == 1e-12
    with pytest.raises(StaError, match="time unit"):
        opensta.time_unit(" capacitance 1fF\n")


def test_dcalc_report():
    arcs = opensta.parse_dcalc(DCALC)
    assert arcs[("^", "v")] == {"Delay": 0.127192, "Slew": 0.135072}
    with pytest.raises(StaError, match="has no Slew"):
        opensta.parse_dcalc(DCALC.replace("Slew = 0.208685", ""))


def test_sta_warning_fails(tmp_path):
    with pytest.raises(StaError, match="Warning"):
        opensta.run_sta(f"source {opensta.TCL}\nhelp no_such_command\ntw_done\n", "warn",
                        tmp_path)


def test_sta_without_end_fails(tmp_path):
    with pytest.raises(StaError, match="stopped before the end"):
        opensta.run_sta("puts hello\n", "short", tmp_path)


ANNOTATION = """\
                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             0           0           0
internal net arcs                     6           6           0
net arcs from primary inputs          1           1           0
net arcs to primary outputs           3           3           0
----------------------------------------------------------------
                                     10          10           0
"""


def test_annotation_rows_without_cell_arcs():
    rows = opensta.annotation_rows(ANNOTATION)
    assert rows["cell arcs"] == (0, 0, 0)
    assert rows["internal net arcs"] == (6, 6, 0)
    assert opensta.parse_annotation(ANNOTATION) == (10, 10, 0)


def test_annotation_row_garbled_fails():
    with pytest.raises(StaError, match="unparsed annotation row"):
        opensta.annotation_rows(ANNOTATION.replace("6           6", "six         6"))


# ------------------------------------------------------------------------------
# Cases, indices and drive
# ------------------------------------------------------------------------------

def test_unseen_values_one_third_in_log():
    first, last = unseen.unseen_values([1.0, 8.0, 27.0, 216.0])
    assert first == pytest.approx(2.0)
    assert last == pytest.approx(54.0)


def test_cases_hold_four_lumped_and_the_pi_family_at_both_slews():
    cases = unseen.make_cases([1e-12, 8e-12, 27e-12], [1e-15, 27e-15, 100e-15], 2000.0)
    lumped = [c for c in cases if c.kind == "lumped"]
    pi = [c for c in cases if c.kind == "pi"]
    assert len(lumped) == 4 and len(pi) == 8
    assert sorted({round(c.slew * 1e12, 9) for c in cases}) == [2.0, 12.0]
    assert all(c.c1 == pytest.approx(10e-15) for c in pi)
    for slew in (2e-12, 12e-12):
        family = sorted((round(c.r, 6), round(c.c2 * 1e15, 6)) for c in pi
                        if c.slew == pytest.approx(slew))
        assert family == [(600.0, 30.0), (2000.0, 30.0), (2000.0, 60.0), (6000.0, 30.0)]


def test_three_figures():
    assert drive.three_figures(2734.6) == 2730.0
    assert drive.three_figures(342.19) == 342.0


def test_drive_levels():
    assert drive.input_levels(get_cell("sg13g2_inv_1")) == (1, 0)
    assert drive.input_levels(get_cell("sg13g2_buf_8")) == (0, 1)


def test_path_case_reads_and_inverts():
    design = read_structural(CASES / "tandem_path.v")
    nets = read_parasitics(CASES / "tandem_path.rc.json", design)
    assert len(nets) == len(design.nets())
    for level in (0, 1):
        levels = logic_levels(design, {"in": level})
        assert [levels[p] for p in design.outputs()] == [1 - level] * 3


def test_rc_description_missing_a_net_fails(tmp_path):
    design = read_structural(CASES / "tandem_path.v")
    text = (CASES / "tandem_path.rc.json").read_text().replace('"tap2"', '"tap9"')
    (tmp_path / "rc.json").write_text(text)
    with pytest.raises(DesignError, match="nets without RC"):
        read_parasitics(tmp_path / "rc.json", design)


# ------------------------------------------------------------------------------
# RC measurement against the closed form
# ------------------------------------------------------------------------------

def ramp_into_rc(s, vdd, ramp, tau):
    """Output of an RC driven by a 0 to vdd ramp of length ramp, s after the ramp starts."""
    if s <= ramp:
        return vdd / ramp * (s - tau * (1 - math.exp(-s / tau)))
    return vdd / ramp * (ramp - tau * math.exp(-s / tau) * (math.exp(ramp / tau) - 1))


def test_rc_delay_matches_closed_form(tmp_path, monkeypatch):
    # run_deck insists on PDK_ROOT although this deck reads nothing from the kit
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", str(tmp_path)))
    vdd, r, c, slew = 1.2, 1e3, 100e-15, 60e-12
    tau = r * c
    ramp, t_in = unseen.ramp_and_reference(slew, True, HEADER)
    t0 = t_in - ramp / 2
    deck = "\n".join([
        "* ramp into RC",
        f"VIN in 0 pwl(0 0 {t0} 0 {t0 + ramp} {vdd})",
        f"R1 in out {r}",
        f"C1 out 0 {c}",
        ".option method=gear trtol=0.15 reltol=1e-3",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 2n 0 1p",
        "wrdata rc.dat v(in) v(out)",
        ".endc",
        ".end", ""])
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("")
    run_deck(deck, "rc", tmp_path / "run", tmp_path / "init" / ".spiceinit")
    wave = read_wrdata(tmp_path / "run" / "rc.dat")

    delay, measured_slew = unseen.edge_delay_and_slew(wave["time"], wave["v(out)"], t_in, vdd,
                                                      True, HEADER)
    at = lambda fraction: brentq(lambda s: ramp_into_rc(s, vdd, ramp, tau) - fraction * vdd,
                                 1e-15, 20 * tau + ramp)
    expected_delay = t0 + at(0.5) - t_in
    expected_slew = at(0.8) - at(0.2)
    assert delay == pytest.approx(expected_delay, rel=0.005)
    assert measured_slew == pytest.approx(expected_slew, rel=0.005)


# ------------------------------------------------------------------------------
# Per-arc verdicts
# ------------------------------------------------------------------------------

ARC = ("sg13g2_inv_1", "A", "tt")
OTHER = ("sg13g2_buf_8", "A", "tt")


def compared(arc, quantity, edge, case, model_ps, spice_ps, model="playback"):
    result = compare(model_ps * 1e-12, spice_ps * 1e-12, unseen.PERCENT, unseen.FLOOR)
    cell, pin, corner = arc
    return {"cell": cell, "pin": pin, "corner": corner, "quantity": quantity, "edge": edge,
            "case": case, "model": model, "model_ps": model_ps, "spice_ps": spice_ps,
            "error_ps": result.error * 1e12, "error_pct": result.percent,
            "limit_ps": result.limit * 1e12, "ratio": result.ratio,
            "result": "pass" if result.passed else "miss"}


def arc_rows(arc=ARC, delay_factor=1.01, slew_factor=1.01):
    return [compared(arc, "delay", "rise", "C=1f S=10p", 200.0 * delay_factor, 200.0),
            compared(arc, "delay", "fall", "pi R=1Rf S=10p", 200.0, 200.0),
            compared(arc, "slew", "rise", "C=1f S=10p", 300.0, 300.0),
            compared(arc, "slew", "fall", "pi R=1Rf S=10p", 300.0 * slew_factor, 300.0)]


def test_miss_just_past_bound_not_listed_fails():
    judged = verdict.judge_arc(arc_rows(delay_factor=1.0501), listed=False)
    assert judged.verdict == verdict.MISS
    assert judged.fails
    assert judged.delay["case"] == "C=1f S=10p" and judged.delay["edge"] == "rise"
    assert "arc:sg13g2_inv_1/A/tt misses and is not listed" in judged.message("pending")


def test_miss_just_past_bound_listed_is_reported_and_passes():
    judged = verdict.judge_arc(arc_rows(slew_factor=1.0501), listed=True)
    assert judged.verdict == verdict.LISTED_MISS
    assert not judged.fails
    message = judged.message("pending")
    assert ("worst delay error 1.00 % (2.000 ps, limit 10.000 ps) on rise, C=1f S=10p "
            "(playback)") in message
    assert "worst slew error 5.01 %" in message and "on fall, pi R=1Rf S=10p" in message


def test_just_inside_bound_passes():
    judged = verdict.judge_arc(arc_rows(delay_factor=1.0499, slew_factor=0.9501), listed=False)
    assert judged.verdict == verdict.PASS
    assert not judged.fails


def test_listed_arc_that_passes_fails_and_asks_for_removal():
    judged = verdict.judge_arc(arc_rows(), listed=True)
    assert judged.verdict == verdict.LISTED_PASS
    assert judged.fails
    assert "its row must be removed from signoff/pending" in judged.message("signoff/pending")


@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_worst_values_in_both_orders(reverse):
    rows = [compared(ARC, "delay", "rise", "small", 212.0, 200.0),
            compared(ARC, "delay", "fall", "large", 260.0, 200.0),
            compared(ARC, "slew", "rise", "large", 390.0, 300.0),
            compared(ARC, "slew", "fall", "small", 318.0, 300.0)]
    judged = verdict.judge_arc(reversed(rows) if reverse else rows, listed=True)
    assert (judged.delay["case"], judged.delay["edge"]) == ("large", "fall")
    assert judged.delay["error_pct"] == pytest.approx(30.0)
    assert (judged.slew["case"], judged.slew["edge"]) == ("large", "rise")
    assert judged.slew["error_pct"] == pytest.approx(30.0)


def test_arcs_judged_against_pending_rows():
    rows = arc_rows(ARC, delay_factor=1.2) + arc_rows(OTHER, delay_factor=1.2)
    pending = Pending([("arc:sg13g2_inv_1/A/tt", "misses on the pi load"),
                       ("arc:sg13g2_inv_1/A/ss", "misses on the pi load")])
    judged = {item.key: item.verdict for item in verdict.judge_arcs(rows, pending)}
    assert judged == {"arc:sg13g2_inv_1/A/tt": verdict.LISTED_MISS,
                      "arc:sg13g2_buf_8/A/tt": verdict.MISS}
    assert verdict.unjudged_rows(pending, verdict.judge_arcs(rows, pending)) == \
        ["arc:sg13g2_inv_1/A/ss"]


def test_arc_without_slew_rows_cannot_be_judged():
    with pytest.raises(VerdictError, match="has no slew rows"):
        verdict.judge_arc(arc_rows()[:2], listed=False)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(VerdictError, match="not found"):
        verdict.read_pending(tmp_path / "pending")


@pytest.mark.parametrize("content", [b"arc:sg13g2_inv_1/A/tt\n", b"\xff\xfe\x00arc\n"])
def test_garbled_pending_file_fails(tmp_path, content):
    path = tmp_path / "pending"
    path.write_bytes(content)
    with pytest.raises(VerdictError, match=re.escape(str(path))):
        verdict.read_pending(path)


def test_gates_command_stops_on_missing_pending_file(tmp_path, capsys):
    status = cli.main(["gates", "--build", str(tmp_path), "--pending",
                       str(tmp_path / "pending")])
    assert status == 1
    assert f"pending list {tmp_path / 'pending'} not found" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Techmap from the library's function attributes
# ------------------------------------------------------------------------------

def liberty_text(cells):
    """cells: (name, area, inputs, output, function)."""
    lines = ["library (made_up) {", "  delay_model : table_lookup;", '  time_unit : "1ns";',
             "  capacitive_load_unit (1, pf);"]
    for name, area, inputs, output, function in cells:
        lines += [f"  cell ({name}) {{", f"    area : {area};"]
        lines += [f"    pin ({pin}) {{ direction : input; capacitance : 0.002; }}"
                  for pin in inputs]
        lines += [f'    pin ({output}) {{ direction : output; function : "{function}"; }}',
                  "  }"]
    return "\n".join(lines + ["}", ""])


def write_liberty(tmp_path, cells):
    path = tmp_path / "made_up.lib"
    path.write_text(liberty_text(cells))
    return path


INVERTER = ("inv_small", 2.0, ["A"], "Y", "!A")
BUFFER = ("buf_small", 3.0, ["A"], "X", "A")
NAND = ("nand_small", 4.0, ["A", "B"], "Y", "!(A&B)")


def test_techmap_maps_inverter_and_buffer(tmp_path):
    cells = mapping.read_library(write_liberty(tmp_path, [BUFFER, INVERTER]))
    text = mapping.techmap_text(cells)
    assert "module \\$_NOT_ (A, Y);" in text
    assert "inv_small _TECHMAP_REPLACE_ (.A(A), .Y(Y));" in text
    assert "module \\$_BUF_ (A, Y);" in text
    assert "buf_small _TECHMAP_REPLACE_ (.A(A), .X(Y));" in text


@pytest.mark.parametrize("order", [1, -1])
def test_techmap_picks_smaller_of_two_inverters(tmp_path, order):
    large = ("inv_large", 8.0, ["A"], "Y", "A'")
    cells = mapping.read_library(write_liberty(tmp_path, [large, INVERTER][::order]))
    text = mapping.techmap_text(cells)
    assert "inv_small _TECHMAP_REPLACE_" in text
    assert "inv_large" not in text
    assert "$_BUF_" not in text


def test_techmap_without_inverter_fails(tmp_path):
    cells = mapping.read_library(write_liberty(tmp_path, [BUFFER, NAND]))
    with pytest.raises(MappingError, match=r"no one-input cell whose function is the inverse"):
        mapping.techmap_text(cells)


def test_garbled_function_fails(tmp_path):
    with pytest.raises(MappingError, match="cannot be parsed"):
        mapping.read_library(write_liberty(tmp_path, [("odd", 1.0, ["A"], "Y", "A + + ")]))


XNOR = ("xnor_small", 6.0, ["A", "B"], "Y", "!(A^B)")
MUX = ("mux_small", 7.0, ["A0", "A1", "S"], "X", "(A0&!S)|(A1&S)")
AOI = ("aoi_small", 6.0, ["A1", "A2", "B1"], "Y", "!((A1&A2)|B1)")


def test_techmap_maps_each_gate_that_a_cell_computes(tmp_path):
    cells = mapping.read_library(write_liberty(tmp_path, [INVERTER, BUFFER, XNOR, MUX, AOI]))
    text = mapping.techmap_text(cells)
    assert "xnor_small _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));" in text
    assert "mux_small _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));" in text
    assert "aoi_small _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));" in text
    assert "$_NAND_" not in text and "$_XOR_" not in text and "$_NMUX_" not in text


def test_techmap_binds_swapped_inputs_and_takes_the_smaller_cell(tmp_path):
    swapped = ("aoi_swapped", 5.0, ["A", "B", "C"], "Y", "!((B&C)|A)")
    for cells in ([AOI, swapped], [swapped, AOI]):
        (tmp_path / str(len(list(tmp_path.iterdir())))).mkdir()
        folder = sorted(tmp_path.iterdir())[-1]
        library = mapping.read_library(write_liberty(folder, [INVERTER] + cells))
        text = mapping.techmap_text(library)
        assert "aoi_swapped _TECHMAP_REPLACE_ (.B(A), .C(B), .A(C), .Y(Y));" in text
        assert "aoi_small" not in text


def test_abc_needs_an_and_class_cell(tmp_path):
    cells = mapping.read_library(write_liberty(tmp_path, [INVERTER, BUFFER, XNOR, MUX, AOI]))
    flow, reason = mapping.choose_flow(cells)
    assert flow == "techmap" and "AND2, NAND2, OR2 or NOR2" in reason
    (tmp_path / "nand").mkdir()
    cells = mapping.read_library(write_liberty(tmp_path / "nand", [INVERTER, BUFFER, XNOR, NAND]))
    assert mapping.choose_flow(cells)[0] == "abc"


def test_cell_classes_decide_the_flow(tmp_path):
    swapped = ("nand_swapped", 5.0, ["A", "B"], "Y", "!(B*A)")
    two = mapping.read_library(write_liberty(tmp_path, [INVERTER, BUFFER]))
    assert mapping.choose_flow(two)[0] == "techmap"
    (tmp_path / "three").mkdir()
    three = mapping.read_library(write_liberty(tmp_path / "three",
                                               [INVERTER, BUFFER, NAND, swapped]))
    assert len(mapping.cell_classes(three)) == 3
    assert mapping.choose_flow(three)[0] == "abc"


@pytest.mark.parametrize("cells, flow", [([INVERTER, BUFFER], "techmap"),
                                         ([INVERTER, BUFFER, NAND], "abc")])
def test_rtl_maps_to_inverters_and_buffers(tmp_path, cells, flow):
    liberty = write_liberty(tmp_path, cells)
    mapped = mapping.map_design(liberty, CASES / "tandem_path_rtl.v", "tandem_path",
                                tmp_path / "yosys")
    assert mapped.flow == flow
    assert mapped.types == ["buf_small"] * 2 + ["inv_small"] * 5
    assert (tmp_path / "yosys" / "map.ys").read_text().startswith(f"# {flow}: ")


# ------------------------------------------------------------------------------
# A playback that never crosses is a measured miss
# ------------------------------------------------------------------------------

def test_playback_miss_is_a_failing_row_without_a_figure():
    from tandem_wave.playback.ccs import CcsMiss
    base = {"cell": "sg13g2_inv_1", "pin": "A", "corner": "tt", "edge": "rise",
            "case": "pi R=1Rf S=10p"}
    row = unseen.compared_row(base, "delay", "playback", CcsMiss("never crosses 50%"), 100e-12)
    assert row["result"] == "miss" and math.isinf(row["ratio"]) and math.isnan(row["model_ps"])
    assert row["limit_ps"] == pytest.approx(5.0)
    judged = verdict.judge_arc([row, dict(row, quantity="slew")], listed=False)
    assert judged.verdict == verdict.MISS


def test_playback_figure_row_is_compared_like_opensta():
    base = {"cell": "sg13g2_inv_1", "pin": "A", "corner": "tt", "edge": "fall",
            "case": "C=1f S=10p"}
    row = unseen.compared_row(base, "slew", "playback", 105.1e-12, 100e-12)
    assert row["result"] == "miss" and row["error_pct"] == pytest.approx(5.1)
    row = unseen.compared_row(base, "slew", "playback", 104.9e-12, 100e-12)
    assert row["result"] == "pass"


# ------------------------------------------------------------------------------
# Own capacitance printed beside the gate
# ------------------------------------------------------------------------------

def one_plan(cell_name, corner, pin, state, liberty, cases=()):
    related = get_cell(cell_name).related_pin(pin)
    return unseen.Plan(cell_name, corner, pin, related.states[state], tuple(cases), liberty,
                       related.group_when(related.states[state]))


def test_own_capacitance_per_edge_from_the_rails_of_its_corner(monkeypatch):
    from tandem_wave.playback import ccs

    def own(vectors, v_start, v_final):
        if vectors == "fall":
            raise ccs.CcsMiss("carries its load to -1 of the swing")
        return (v_final - v_start) * 1e-15

    asked = []

    def read_vectors(liberty, cell, pin, edge, when=""):
        asked.append((cell, pin, edge, when))
        return edge

    monkeypatch.setattr(ccs, "read_vectors", read_vectors)
    monkeypatch.setattr(ccs, "own_capacitance", own)
    conventions = {"corners": {"ss": {"vdd": 1.08}}}
    plan = one_plan("sg13g2_inv_1", "ss", "A", 0, "x.lib")
    found = unseen.own_capacitances(conventions, [plan])
    assert [(item[0], item[1]) for item in found] == [(plan, "rise"), (plan, "fall")]
    assert found[0][2] == pytest.approx(1.08e-15, rel=1e-12)
    assert isinstance(found[1][2], ccs.CcsMiss)
    assert asked == [("sg13g2_inv_1", "A", "rise", ""), ("sg13g2_inv_1", "A", "fall", "")]


def test_own_capacitance_reads_the_vectors_of_the_plans_side_state(monkeypatch):
    from tandem_wave.playback import ccs
    asked = []

    def read_vectors(liberty, cell, pin, edge, when=""):
        asked.append((pin, when))
        return edge

    monkeypatch.setattr(ccs, "read_vectors", read_vectors)
    monkeypatch.setattr(ccs, "own_capacitance", lambda vectors, a, b: 1e-15)
    plan = one_plan("sg13g2_mux2_1", "tt", "S", 1, "x.lib")
    unseen.own_capacitances({"corners": {"tt": {"vdd": 1.2}}}, [plan])
    assert asked == [("S", "A0&!A1")] * 2


def test_own_capacitance_of_a_garbled_library_fails(tmp_path):
    from tandem_wave.playback.ccs import CcsError
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (sg13g2_inv_1) { \n")
    conventions = {"corners": {"tt": {"vdd": 1.2}}}
    with pytest.raises(CcsError, match="cannot be parsed"):
        unseen.own_capacitances(conventions, [one_plan("sg13g2_inv_1", "tt", "A", 0, garbled)])


# ------------------------------------------------------------------------------
# Side states: one plan each, held by set_case_analysis in OpenSTA
# ------------------------------------------------------------------------------

def built_indices(build, corner, cell_name, pins):
    for pin in pins:
        path = build / "char" / corner / cell_name / f"{pin}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text('{"slews": [1e-11, 1e-10, 1e-9], "loads": [1e-15, 1e-14, 1e-13]}')
    library = build / "lib" / "candidate" / corner / "tandem_wave_tt.lib"
    library.parent.mkdir(parents=True, exist_ok=True)
    library.write_text("library (x) {}\n")


def test_every_side_state_of_every_pin_is_a_plan(tmp_path):
    built_indices(tmp_path, "tt", "sg13g2_mux2_1", ("A0", "A1", "S"))
    plans = unseen.make_plans(tmp_path, ["sg13g2_mux2_1"], ["tt"], {"sg13g2_mux2_1": 3e3})
    assert [(plan.pin, plan.when) for plan in plans] == [
        ("A0", "!S&!A1"), ("A0", "!S&A1"), ("A1", "S&!A0"), ("A1", "S&A0"),
        ("S", "!A0&A1"), ("S", "A0&!A1")]
    assert all(len(plan.cases) == 12 for plan in plans)
    assert [plan.group_when for plan in plans] == [plan.when for plan in plans]
    assert plans[5].state.sense == "negative_unate"


def test_a_pin_with_one_side_state_reads_its_one_group_without_when(tmp_path):
    built_indices(tmp_path, "tt", "sg13g2_a21oi_2", ("A1", "A2", "B1"))
    plans = unseen.make_plans(tmp_path, ["sg13g2_a21oi_2"], ["tt"], {"sg13g2_a21oi_2": 3e3})
    assert [(plan.pin, plan.when, plan.group_when) for plan in plans] == [
        ("A1", "A2&!B1", ""), ("A2", "A1&!B1", ""), ("B1", "!A1&!A2", "!A1&!A2"),
        ("B1", "!A1&A2", "!A1&A2"), ("B1", "A1&!A2", "A1&!A2")]


def test_a_cell_without_r_fixture_has_no_plan(tmp_path):
    built_indices(tmp_path, "tt", "sg13g2_mux2_1", ("A0", "A1", "S"))
    with pytest.raises(unseen.UnseenError, match="no R_fixture for sg13g2_mux2_1"):
        unseen.make_plans(tmp_path, ["sg13g2_mux2_1"], ["tt"], {"sg13g2_inv_1": 3e3})


def test_a_missing_pin_result_stops_the_plans(tmp_path):
    built_indices(tmp_path, "tt", "sg13g2_mux2_1", ("A0", "A1"))
    with pytest.raises(unseen.UnseenError, match="S.json not found"):
        unseen.make_plans(tmp_path, ["sg13g2_mux2_1"], ["tt"], {"sg13g2_mux2_1": 3e3})


def test_sta_holds_the_side_inputs_of_the_state():
    state = get_cell("sg13g2_mux2_1").related_pin("S").states[1]
    cases = unseen.make_cases([1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13], 3e3)
    top, ports, nets, verilog = unseen.sta_design("sg13g2_mux2_1", "S", state, cases)
    assert ("side_a0", "I") in ports and ("side_a1", "I") in ports
    assert "sg13g2_mux2_1 u0 (.S(in0), .A0(side_a0), .A1(side_a1), .X(out0));" in verilog
    script = unseen.sta_script("x.lib", "x.v", top, "x.spef", cases, "ccs_ceff", state.sides)
    assert "set_case_analysis 1 [get_ports side_a0]" in script.splitlines()
    assert "set_case_analysis 0 [get_ports side_a1]" in script.splitlines()


def test_a_single_state_cell_has_no_side_port():
    state = get_cell("sg13g2_inv_1").related_pin("A").states[0]
    cases = unseen.make_cases([1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13], 3e3)
    top, ports, nets, verilog = unseen.sta_design("sg13g2_inv_1", "A", state, cases)
    assert not any(name.startswith("side_") for name, _ in ports)
    assert "set_case_analysis" not in unseen.sta_script("x.lib", "x.v", top, "x.spef", cases)


# ------------------------------------------------------------------------------
# report_edges: the timing group that constants leave enabled
# ------------------------------------------------------------------------------

EDGES_B1 = """B1 -> Y combinational
  Disabled by constant
  ^ -> v 0.02:0.02
  v -> ^ 0.05:0.05
B1 -> Y combinational
  Disabled by constant
  Condition: !A1*!A2
  ^ -> v 0.02:0.02
  v -> ^ 0.04:0.04
B1 -> Y combinational
  Condition: !A1*A2
  ^ -> v 0.02:0.02
  v -> ^ 0.03:0.03
B1 -> Y combinational
  Disabled by constant
  Condition: A1*!A2
  ^ -> v 0.02:0.02
  v -> ^ 0.05:0.05
"""


def test_edges_report_gives_each_group_and_whether_constants_disable_it():
    groups = opensta.parse_edges(EDGES_B1)
    assert [(g.condition, g.disabled) for g in groups] == [
        ("", True), ("!A1&!A2", True), ("!A1&A2", False), ("!A2&A1", True)]


def test_the_group_of_the_tied_state_is_the_one_left():
    groups = opensta.parse_edges(EDGES_B1)
    assert opensta.selected_group(groups, "!A1&A2").condition == "!A1&A2"
    assert opensta.selected_group(groups, "A2&!A1").condition == "!A1&A2"


def test_another_state_than_the_tied_one_fails():
    groups = opensta.parse_edges(EDGES_B1)
    with pytest.raises(opensta.StaError, match="keeps the group of when '!A1&A2'"):
        opensta.selected_group(groups, "A1&!A2")


def test_a_default_group_left_enabled_fails():
    text = EDGES_B1.replace("  Disabled by constant\n  ^ -> v 0.02:0.02\n  v -> ^ 0.05:0.05",
                            "  ^ -> v 0.02:0.02\n  v -> ^ 0.05:0.05", 1)
    with pytest.raises(opensta.StaError, match="2 timing groups stay enabled"):
        opensta.selected_group(opensta.parse_edges(text), "!A1&A2")


def test_no_group_left_enabled_fails():
    text = EDGES_B1.replace("  Condition: !A1*A2", "  Disabled by constant\n  Condition: !A1*A2")
    with pytest.raises(opensta.StaError, match="0 timing groups stay enabled"):
        opensta.selected_group(opensta.parse_edges(text), "!A1&A2")


@pytest.mark.parametrize("text, message", [
    ("", "names no timing group"),
    ("  Condition: B\n", "before any timing group"),
    ("A -> Y combinational\n  Condition: B\n", "lists no edge"),
    ("A -> Y combinational\n  ^ -> ^ 0.06:0.06\n  something else\n", "unparsed line"),
    ("A -> Y combinational\n  Condition: B|C\n  ^ -> ^ 0.06:0.06\n", "not a product of pins"),
])
def test_garbled_edges_report_fails(text, message):
    with pytest.raises(opensta.StaError, match=message):
        groups = opensta.parse_edges(text)
        opensta.selected_group(groups, "B")


# ------------------------------------------------------------------------------
# Side inputs tied in the timed-paths design
# ------------------------------------------------------------------------------

TIED = """module tied (in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  sg13g2_xnor2_1 u1 (.A(in), .B(1'b1), .Y(n1));
  sg13g2_mux2_1 u2 (.A0(n1), .A1(1'b1), .S(1'b0), .X(n2));
  sg13g2_a21oi_2 u3 (.A1(1'b0), .A2(1'b1), .B1(n2), .Y(out));
endmodule
"""


def tied_design(tmp_path, text=TIED):
    (tmp_path / "tied.v").write_text(text)
    return read_structural(tmp_path / "tied.v")


def test_tied_inputs_are_constants_in_the_logic(tmp_path):
    design = tied_design(tmp_path)
    assert design.ties() == [("u1", "B", 1), ("u2", "A1", 1), ("u2", "S", 0), ("u3", "A1", 0),
                             ("u3", "A2", 1)]
    for level in (0, 1):
        levels = logic_levels(design, {"in": level})
        # xnor with B = 1 follows, the mux passes A0, a21oi with A1 = 0 inverts B1
        assert (levels["n1"], levels["n2"], levels["out"]) == (level, level, 1 - level)


def test_each_tied_arc_expects_the_group_of_its_state(tmp_path):
    from tandem_wave.sta import paths
    design = tied_design(tmp_path)
    assert paths.conditional_arcs(design) == [("u1", "A", "Y", "B"), ("u2", "A0", "X", "!S&A1"),
                                              ("u3", "B1", "Y", "!A1&A2")]


def test_a_single_state_pin_expects_its_one_group(tmp_path):
    from tandem_wave.sta import paths
    text = TIED.replace("(.A1(1'b0), .A2(1'b1), .B1(n2)", "(.A1(n2), .A2(1'b1), .B1(1'b0)")
    assert paths.conditional_arcs(tied_design(tmp_path, text))[-1] == ("u3", "A1", "Y", "")


def test_ties_that_are_no_side_state_fail(tmp_path):
    from tandem_wave.sta import paths
    text = TIED.replace(".S(1'b0)", ".S(1'b1)")
    with pytest.raises(paths.PathError, match="u2 ties .* no side state of sg13g2_mux2_1/A0"):
        paths.conditional_arcs(tied_design(tmp_path, text))


def test_a_tied_output_fails(tmp_path):
    with pytest.raises(DesignError, match="u3.Y is an output tied to 1'b0"):
        tied_design(tmp_path, TIED.replace(".Y(out));", ".Y(1'b0));"))


@pytest.mark.parametrize("constant", ["1'b2", "2'b1", "1'bx"])
def test_a_garbled_constant_fails(tmp_path, constant):
    with pytest.raises(DesignError, match="is not .PIN"):
        tied_design(tmp_path, TIED.replace(".B(1'b1)", f".B({constant})"))


def test_tied_inputs_sit_on_the_rails_in_ngspice_and_in_the_sta_script(tmp_path):
    from tandem_wave.sta import paths
    design = tied_design(tmp_path)
    netlist = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    instances, _, _ = paths.spice_network(design, [], netlist)
    nodes = {i["name"]: i["nodes"] for i in instances}
    ports = {i.name: i.cell for i in design.instances}
    from tandem_wave.cells import subckt_ports
    mux = dict(zip(subckt_ports(netlist, ports["u2"]), nodes["u2"]))
    assert (mux["A1"], mux["S"], mux["A0"]) == ("vdd", "vss", "pin_u2_a0")
    script = paths.sta_script("x.lib", design, {}, "x.sdf", False).splitlines()
    assert "set_case_analysis 0 [get_pins u2/S]" in script
    assert "set_case_analysis 1 [get_pins u3/A2]" in script
    assert "tw_edges {u1 A Y u2 A0 X u3 B1 Y}" in script


# ------------------------------------------------------------------------------
# report_dcalc of a pin with side states: one block for each timing group
# ------------------------------------------------------------------------------

def dcalc_group(sense_edges, delay):
    lines = ["Library: tandem_wave_tt", "Cell: sg13g2_xnor2_1", f"Arc sense: {sense_edges[0]}"]
    for edge in sense_edges[1:]:
        lines += [edge, f"Delay = {delay:.6f}", f"Slew = {delay / 2:.6f}"]
    return "\n".join(lines)


def test_dcalc_of_three_groups_gives_three_parses():
    text = "\n".join([dcalc_group(("negative_unate", "A ^ -> Y v", "A v -> Y ^"), 0.05),
                      dcalc_group(("non_unate", "A v -> Y v", "A ^ -> Y v", "A ^ -> Y ^",
                                   "A v -> Y ^"), 0.07),
                      dcalc_group(("positive_unate", "A ^ -> Y ^", "A v -> Y v"), 0.06)])
    groups = opensta.parse_dcalc_groups(text)
    assert [sense for sense, _ in groups] == ["negative_unate", "non_unate", "positive_unate"]
    assert [sorted(g) for _, g in groups] == [
        [("^", "v"), ("v", "^")], [("^", "^"), ("^", "v"), ("v", "^"), ("v", "v")],
        [("^", "^"), ("v", "v")]]
    assert groups[1][1][("^", "v")]["Delay"] == pytest.approx(0.07)
    assert [opensta.EDGE_COUNTS[sense] for sense, _ in groups] == [2, 4, 2]


def test_dcalc_of_one_group_is_the_plain_parse():
    text = DCALC.replace("Cell: sg13g2_inv_1", "Cell: sg13g2_inv_1\nArc sense: negative_unate")
    assert opensta.parse_dcalc_groups(text) == [("negative_unate", opensta.parse_dcalc(text))]


@pytest.mark.parametrize("text, message", [
    ("", "names no arc"),
    ("Cell: sg13g2_inv_1\n" + DCALC, "before any Library line"),
    (DCALC, "no readable Arc sense"),
    (DCALC.replace("Cell: sg13g2_inv_1", "Arc sense: sideways_unate"), "no readable Arc sense"),
    (DCALC.replace("Cell: sg13g2_inv_1", "Arc sense: negative_unate").replace(
        "Slew = 0.208685", ""), "has no Slew"),
])
def test_garbled_dcalc_groups_fail(text, message):
    with pytest.raises(StaError, match=message):
        opensta.parse_dcalc_groups(text)
