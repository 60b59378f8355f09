# ==============================================================================
# test_ibs.py    IBIS 3.2 writer and reader
# ==============================================================================

import copy
import re
from pathlib import Path

import numpy as np
import pytest

from tandem_wave.ibis.ibs import (IbisError, IbisFile, Model, Waveform, format_text, parse,
                                  parse_number, read, same_tables, write)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
FULL = ("typ", "min", "max")
WRITTEN = 5e-7
AXIS = 1e-12


# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

def curves(voltage, scale, offset, columns):
    # every column and table gets its own curve, so a swap shows
    return {column: scale * (1 + 0.37 * k) * np.tanh(voltage / (0.29 + 0.05 * k))
            + offset * (k + 1) * voltage for k, column in enumerate(columns)}


def waveform(edge, columns, samples, start=-23.456789012345 * PS):
    time = np.linspace(start, 198.7654321987 * PS, samples)
    sign = 1 if edge == "rising" else -1
    voltage = {column: 0.6 * (1 + 0.03 * k) * (1 + sign * np.tanh(time / (31.7 * PS * (1 + k))))
               for k, column in enumerate(columns)}
    v_fixture = {column: (0.0 if edge == "rising" else 1.2) + 0.01 * k
                 for k, column in enumerate(columns)}
    return Waveform(edge, 2730.0 + 11.0 * (edge == "falling"), v_fixture, time, voltage)


def output_file(rows=37, samples=25):
    voltage = np.linspace(-1.2, 2.4, rows)
    model = Model(
        name="sg13g2_inv_1", model_type="Output", columns=FULL,
        c_comp={"typ": 1.234567e-15, "min": 1.117e-15, "max": 1.351e-15},
        voltage_range={"typ": 1.2, "min": 1.08, "max": 1.32},
        temperature_range={"typ": 25.0, "min": 125.0, "max": -40.0},
        voltage=voltage,
        pulldown=curves(voltage, 1.7e-4, 3.1e-6, FULL),
        pullup=curves(voltage, -1.3e-4, -2.3e-6, FULL),
        gnd_clamp=None, power_clamp=None,
        ramp={"rising": {"typ": (0.7234568, 45.12346 * PS), "min": (0.6571, 61.9 * PS),
                         "max": (0.7902, 33.4 * PS)},
              "falling": {"typ": (0.7189, 38.27 * PS), "min": (0.6498, 52.6 * PS),
                          "max": (0.7811, 29.1 * PS)}},
        r_load=2730.0, rref=2730.0,
        waveforms=[waveform("rising", FULL, samples), waveform("falling", FULL, samples)])
    return IbisFile(file_name="sg13g2_inv_1.ibs", file_rev="0.3",
                    source="tandem-wave, from ngspice runs of the kit netlist",
                    notes=["Package values are zero because the cell sits on the die.",
                           "Columns:", "  typ: tt, 1.20 V, 25 C",
                           "Time zero is the input's 50% crossing."],
                    component="sg13g2_inv_1", manufacturer="IHP",
                    pins=[("Y", "Y", "sg13g2_inv_1"), ("VDD", "VDD", "POWER"),
                          ("VSS", "VSS", "GND")],
                    model=model)


def three_state_file():
    columns = ("typ",)
    voltage = np.linspace(-1.2, 2.4, 19) + 0.0123456789
    model = Model(
        name="sg13g2_ebufn_2", model_type="3-state", columns=columns,
        c_comp={"typ": 2.71828e-15}, voltage_range={"typ": 1.2},
        temperature_range={"typ": 25.0}, voltage=voltage,
        pulldown=curves(voltage, 3.3e-4, 4.7e-6, columns),
        pullup=curves(voltage, -2.9e-4, -5.3e-6, columns),
        gnd_clamp=curves(voltage - 1.9, 7.1e-7, 1.3e-8, columns),
        power_clamp=curves(voltage - 2.1, -6.7e-7, -1.7e-8, columns),
        ramp={"rising": {"typ": (0.74, 28.3 * PS)}, "falling": {"typ": (0.73, 24.9 * PS)}},
        r_load=1500.0, rref=1500.0,
        waveforms=[waveform("falling", columns, 31), waveform("rising", columns, 31)])
    return IbisFile(file_name="sg13g2_ebufn_2.ibs", file_rev="0.3", source="tandem-wave",
                    notes=["Typical column only."], component="sg13g2_ebufn_2",
                    manufacturer="IHP",
                    pins=[("Z", "Z", "sg13g2_ebufn_2"), ("VDD", "VDD", "POWER"),
                          ("VSS", "VSS", "GND")],
                    model=model)


FILES = {"output": output_file, "three_state": three_state_file}


def table_rows(text, keyword):
    """Data rows of one keyword's table, split into fields."""
    lines = text.splitlines()
    start = lines.index(keyword) + 1
    rows = []
    for line in lines[start:]:
        if line.startswith("["):
            break
        if not line.startswith("|") and not line.startswith(("R_", "V_")):
            rows.append(line.split())
    return rows


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", FILES)
def test_round_trip_gives_the_same_tables(kind):
    ibis = FILES[kind]()
    back = parse(format_text(ibis), "round.ibs")
    assert same_tables(ibis, back) == []
    assert same_tables(back, ibis) == []

    model, read_model = ibis.model, back.model
    assert read_model.columns == model.columns
    assert read_model.model_type == model.model_type
    np.testing.assert_allclose(read_model.voltage, model.voltage, rtol=AXIS, atol=0)
    for attribute in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        table = getattr(model, attribute)
        if table is None:
            assert getattr(read_model, attribute) is None
            continue
        for column in model.columns:
            np.testing.assert_allclose(getattr(read_model, attribute)[column], table[column],
                                       rtol=WRITTEN, atol=0)
    for written, got in zip(model.waveforms, read_model.waveforms):
        assert got.edge == written.edge
        np.testing.assert_allclose(got.time, written.time, rtol=AXIS, atol=0)
        for column in model.columns:
            np.testing.assert_allclose(got.voltage[column], written.voltage[column],
                                       rtol=WRITTEN, atol=0)
            assert got.v_fixture[column] == pytest.approx(written.v_fixture[column],
                                                          rel=WRITTEN, abs=0)
    assert back.pins == ibis.pins
    assert back.notes == ibis.notes
    assert back.source == ibis.source


@pytest.mark.parametrize("kind", FILES)
def test_rebuilt_text_is_byte_identical(kind):
    text = format_text(FILES[kind]())
    assert format_text(parse(text, "round.ibs")) == text
    assert format_text(FILES[kind]()) == text


@pytest.mark.parametrize("kind", FILES)
def test_lines_within_80_characters_and_text_ends_with_end(kind):
    text = format_text(FILES[kind]())
    assert max(len(line) for line in text.splitlines()) <= 80
    assert text.endswith("[End]\n")
    assert "[Date]" not in text


def test_absent_columns_are_written_na():
    text = format_text(three_state_file())
    for keyword in ("[Pulldown]", "[Pullup]", "[GND Clamp]", "[POWER Clamp]",
                    "[Rising Waveform]", "[Falling Waveform]"):
        rows = table_rows(text, keyword)
        assert len(rows) > 2
        assert all(row[2:] == ["NA", "NA"] for row in rows)
    assert re.search(r"^C_comp +\S+ +NA +NA$", text, re.MULTILINE)
    assert re.search(r"^dV/dt_r +\S+/\S+ +NA +NA$", text, re.MULTILINE)
    assert "V_fixture_min" not in text and "V_fixture_max" not in text


def test_present_columns_carry_values_and_fixtures():
    text = format_text(output_file())
    for keyword in ("[Pulldown]", "[Pullup]", "[Rising Waveform]"):
        assert all("NA" not in row for row in table_rows(text, keyword))
    assert text.count("V_fixture_min = ") == 2 and text.count("V_fixture_max = ") == 2
    assert "[GND Clamp]" not in text and "[POWER Clamp]" not in text


def test_table_values_use_seven_significant_digits():
    text = format_text(output_file())
    row = table_rows(text, "[Pulldown]")[5]
    assert all(re.fullmatch(r"-?\d\.\d{6}e[+-]\d\d", field) for field in row[1:])


# ------------------------------------------------------------------------------
# Reader: hand-written files
# ------------------------------------------------------------------------------

def test_good_case_with_suffixes_and_lower_case_keywords():
    ibis = read(CASES / "ibis_good.ibs")
    model = ibis.model
    assert ibis.component == "sg13g2_inv_1"
    assert model.model_type == "Output" and model.columns == ("typ",)
    assert model.c_comp["typ"] == pytest.approx(10 * PS)
    assert model.rref == pytest.approx(2730.0)
    assert model.r_load == pytest.approx(3e6)
    assert model.voltage_range == {"typ": pytest.approx(1.2)}
    np.testing.assert_allclose(model.pulldown["typ"], [-2.5e-3, 0, 1.5e-3, 2.5e-3, 3.1e-3])
    np.testing.assert_allclose(model.pullup["typ"], [2.4e-3, 0, -1.4e-3, -2.4e-3, -3.0e-3])
    assert model.ramp["rising"]["typ"] == pytest.approx((0.72, 45.1 * PS))
    assert model.ramp["falling"]["typ"] == pytest.approx((0.71, 38.2 * PS))
    rising, falling = model.waveforms
    assert (rising.edge, falling.edge) == ("rising", "falling")
    np.testing.assert_allclose(rising.time, np.array([-20, 0, 25, 100]) * PS)
    assert falling.v_fixture == {"typ": pytest.approx(1.2)}
    assert ibis.pins[0] == ("Y", "Y", "sg13g2_inv_1")


@pytest.mark.parametrize("name, line, words", [
    ("ibis_garbled_row", 32, "'l.5mA' is not a number"),
    ("ibis_short_row", 39, "3 fields"),
    ("ibis_bad_ramp", 45, "is not dv/dt"),
    ("ibis_no_end", 61, "without [End]"),
    ("ibis_voltage_not_rising", 33, "does not rise"),
    ("ibis_time_not_rising", 55, "time -25ps does not rise"),
    ("ibis_unshared_voltage", 39, "share one voltage column"),
    ("ibis_bad_model_type", 22, "neither Output nor 3-state"),
    ("ibis_bad_fixture", 50, "R_fixture '2,73k' is not a number"),
    ("ibis_empty", 1, "empty"),
    ("ibis_wave_above_span", 55, "[Rising Waveform] V(typ) 2.401 V lies outside -1.2 V to "
                                 "2.4 V, the span that [Voltage Range] typ 1.2 V allows"),
    ("ibis_wave_below_span", 63, "[Falling Waveform] V(typ) -1.201 V lies outside -1.2 V "
                                 "to 2.4 V, the span that [Voltage Range] typ 1.2 V allows"),
])
def test_garbled_case_fails_naming_file_and_line(name, line, words):
    path = CASES / f"{name}.ibs"
    with pytest.raises(IbisError) as caught:
        read(path)
    message = str(caught.value)
    assert message.startswith(f"{path}, line {line}: ")
    assert words in message


def test_comment_char_date_and_other_keywords():
    text = (CASES / "ibis_good.ibs").read_text()
    extra = text.replace("[File Rev]", "[Comment Char] |_char\n[Date] 1 May\n[File Rev]")
    assert parse(extra, "extra.ibs").file_rev == "1.0"
    with pytest.raises(IbisError, match=r"extra\.ibs, line 5: only the '\|' comment"):
        parse(text.replace("[File Rev]", "[Comment Char] #_char\n[File Rev]"), "extra.ibs")
    with pytest.raises(IbisError, match=r"extra\.ibs, line 5: keyword \[Disclaimer\] is not"):
        parse(text.replace("[File Rev]", "[Disclaimer] none\n[File Rev]"), "extra.ibs")


def test_missing_file_fails_naming_it(tmp_path):
    with pytest.raises(IbisError, match="absent.ibs"):
        read(tmp_path / "absent.ibs")


def test_comments_only_fails():
    with pytest.raises(IbisError, match=r"quiet\.ibs, line 2: .*only comments"):
        parse("| one\n| two\n", "quiet.ibs")


def test_non_ascii_byte_fails_naming_the_line(tmp_path):
    text = (CASES / "ibis_good.ibs").read_text().replace("made up", "made\u00b5up")
    path = tmp_path / "odd.ibs"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(IbisError, match=r"odd\.ibs, line 6: .*not ASCII"):
        read(path)


# ------------------------------------------------------------------------------
# Reader: truncated and incomplete text
# ------------------------------------------------------------------------------

def test_text_cut_inside_a_row_fails_naming_the_last_line():
    text = format_text(output_file())
    start = text.index("[Pullup]")
    cut = text[:text.index("e-04", start + 200) + 2]
    last = len(cut.splitlines())
    with pytest.raises(IbisError, match=rf"cut\.ibs, line {last}: .*truncated"):
        parse(cut, "cut.ibs")


def test_text_cut_between_rows_fails_naming_the_last_line():
    lines = format_text(output_file()).splitlines()
    cut = lines[:lines.index("[Pulldown]") + 10]
    with pytest.raises(IbisError, match=rf"cut\.ibs, line {len(cut)}: .*truncated"):
        parse("\n".join(cut) + "\n", "cut.ibs")


def without(text, first, block=False):
    """Text with the line starting with first removed, or that keyword's whole block."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(first))
    stop = start + 1
    while block and stop < len(lines) and not lines[stop].startswith("["):
        stop += 1
    return "\n".join(lines[:start] + lines[stop:]) + "\n"


@pytest.mark.parametrize("first, block, words", [
    ("[IBIS Ver]", False, "does not begin with [IBIS Ver]"),
    ("[component]", False, "no [Component]"),
    ("[Pin]", True, "no [Pin]"),
    ("[MODEL]", True, "before any [Model]"),
    ("model_type", False, "no Model_type"),
    ("C_comp", False, "no C_comp"),
    ("Rref", False, "no Rref"),
    ("[Voltage Range]", False, "no [Voltage Range]"),
    ("[Pulldown]", True, "no [Pulldown]"),
    ("[pullup]", True, "no [Pullup]"),
    ("[Ramp]", True, "no [Ramp]"),
    ("dv/dt_f", False, "no dV/dt_f"),
    ("R_fixture = 2730", False, "no R_fixture"),
    ("V_fixture = 0", False, "no V_fixture"),
])
def test_missing_required_keyword_fails_naming_a_line(first, block, words):
    text = without((CASES / "ibis_good.ibs").read_text(), first, block)
    with pytest.raises(IbisError) as caught:
        parse(text, "part.ibs")
    assert re.match(r"part\.ibs, line \d+: ", str(caught.value))
    assert words in str(caught.value)


def test_clamps_must_match_model_type_on_reading():
    text = format_text(three_state_file())
    with pytest.raises(IbisError, match=r"line \d+: Output model .* carries \[GND Clamp\]"):
        parse(text.replace("3-state", "Output"), "clamp.ibs")
    with pytest.raises(IbisError, match=r"line \d+: 3-state model .* has no \[POWER Clamp\]"):
        parse(without(text, "[POWER Clamp]", block=True), "clamp.ibs")


def test_na_in_a_present_column_fails():
    text = format_text(output_file())
    row = table_rows(text, "[Pullup]")[3]
    line = next(line for line in text.splitlines() if line.split() == row)
    broken = text.replace(line, f"{row[0]}  {row[1]}  NA  {row[3]}", 1)
    with pytest.raises(IbisError, match=r"NA in the min column"):
        parse(broken, "na.ibs")


def test_reader_refuses_more_than_one_hundred_rows():
    text = format_text(output_file(samples=100))
    extra = "1e-9   0.5   0.5   0.5\n[End]\n"
    with pytest.raises(IbisError, match=r"passes 100 rows"):
        parse(text.replace("[End]\n", extra), "long.ibs")


# ------------------------------------------------------------------------------
# Reader: voltages against [Voltage Range]
# ------------------------------------------------------------------------------

SPAN = "lies outside -1.2 V to 2.4 V, the span that [Voltage Range] typ 1.2 V allows"


@pytest.mark.parametrize("name, edge, value", [
    ("ibis_wave_top_of_span", 0, 2.399),
    ("ibis_wave_bottom_of_span", 1, -1.199),
])
def test_waveform_value_inside_the_span_is_read(name, edge, value):
    waveform = read(CASES / f"{name}.ibs").model.waveforms[edge]
    assert waveform.voltage["typ"][2] == pytest.approx(value)


@pytest.mark.parametrize("old, new, line, words", [
    ("V_fixture = 1.2", "V_fixture = 2.401", 60, f"V_fixture 2.401 V {SPAN}"),
    ("V_fixture = 0", "V_fixture = -1.201", 51, f"V_fixture -1.201 V {SPAN}"),
    ("[Voltage Range]        1.2V", "[Voltage Range] 0V", 26,
     "[Voltage Range] typ 0 V is not positive"),
])
def test_fixture_voltage_past_the_span_fails(old, new, line, words):
    text = (CASES / "ibis_good.ibs").read_text()
    assert text.count(old) == 1
    with pytest.raises(IbisError) as caught:
        parse(text.replace(old, new), "span.ibs")
    assert str(caught.value) == f"span.ibs, line {line}: {words}"


@pytest.mark.parametrize("old, new", [
    ("V_fixture = 1.2", "V_fixture = 2.399"),
    ("V_fixture = 0", "V_fixture = -1.199"),
])
def test_fixture_inside_the_span_is_read(old, new):
    text = (CASES / "ibis_good.ibs").read_text().replace(old, new)
    fixtures = [waveform.v_fixture["typ"] for waveform in parse(text, "span.ibs").model.waveforms]
    assert float(new.split()[-1]) in fixtures


def test_fixture_taken_for_the_min_column_keeps_to_its_supply():
    lines = format_text(output_file()).splitlines()
    start = lines.index("[Falling Waveform]")
    typ = lines.index("V_fixture = 1.2", start)
    lines[typ] = "V_fixture = 2.2"
    del lines[lines.index("V_fixture_min = 1.21", start)]
    with pytest.raises(IbisError) as caught:
        parse("\n".join(lines) + "\n", "taken.ibs")
    assert str(caught.value) == (f"taken.ibs, line {typ + 1}: V_fixture, taken for min, 2.2 V "
                                 f"lies outside -1.08 V to 2.16 V, the span that "
                                 f"[Voltage Range] min 1.08 V allows")


def waveform_row(text, keyword, index):
    lines = text.splitlines()
    start = lines.index(keyword)
    row = [line for line in lines[start + 1:] if line[:1] not in "|RV["][index]
    return lines.index(row, start) + 1, row


@pytest.mark.parametrize("field, value, fails", [
    (2, "2.17", "V(min) 2.17 V lies outside -1.08 V to 2.16 V, the span that "
                "[Voltage Range] min 1.08 V allows"),
    (2, "2.15", None),
    (3, "2.65", "V(max) 2.65 V lies outside -1.32 V to 2.64 V, the span that "
                "[Voltage Range] max 1.32 V allows"),
    (3, "2.63", None),
])
def test_each_waveform_column_keeps_to_its_own_supply(field, value, fails):
    text = format_text(output_file())
    line, row = waveform_row(text, "[Rising Waveform]", 5)
    fields = row.split()
    fields[field] = value
    changed = text.replace(row, "  ".join(fields), 1)
    if fails:
        with pytest.raises(IbisError) as caught:
            parse(changed, "column.ibs")
        assert str(caught.value) == f"column.ibs, line {line}: [Rising Waveform] {fails}"
    else:
        voltage = parse(changed, "column.ibs").model.waveforms[0].voltage
        assert voltage[("typ", "min", "max")[field - 1]][5] == float(value)


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("2.5m", 2.5e-3), ("3M", 3e6), ("10pF", 1e-11), ("2.5mA", 2.5e-3), ("1.2e-3", 1.2e-3),
    ("45.1p", 45.1e-12), ("-20ps", -20e-12), ("2.73k", 2730.0), ("1T", 1e12), ("4G", 4e9),
    ("4u", 4e-6), ("7n", 7e-9), ("3f", 3e-15), ("1.2V", 1.2), (".5", 0.5), ("+2", 2.0),
    ("1.5E+2", 150.0),
])
def test_number_with_scale_suffix(field, value):
    assert parse_number(field) == pytest.approx(value, rel=1e-12)


def test_na_reads_as_none():
    assert parse_number("NA") is None


@pytest.mark.parametrize("field", ["abc", "1.2.3", "l.5mA", "2,73k", "", "--1", "0x10", "1/2"])
def test_not_a_number_is_refused(field):
    with pytest.raises(ValueError):
        parse_number(field)


# ------------------------------------------------------------------------------
# Writer limits
# ------------------------------------------------------------------------------

def test_one_hundred_rows_are_written_and_one_hundred_one_refused():
    ibis = output_file(rows=100, samples=100)
    back = parse(format_text(ibis), "long.ibs")
    assert back.model.voltage.size == 100 and back.model.waveforms[0].time.size == 100
    with pytest.raises(IbisError, match="I-V voltage column has 101 rows"):
        format_text(output_file(rows=101))
    with pytest.raises(IbisError, match="time column has 101 rows"):
        format_text(output_file(samples=101))


def test_line_of_80_is_written_and_81_refused():
    ibis = output_file()
    ibis.notes = ["x" * 80]
    assert max(len(line) for line in format_text(ibis).splitlines()) == 80
    ibis.notes = ["x" * 81]
    with pytest.raises(IbisError, match=r"sg13g2_inv_1\.ibs, line 6: 81 characters"):
        format_text(ibis)


def test_file_name_of_20_characters_is_written_and_21_refused():
    ibis = output_file()
    ibis.file_name = "a" * 16 + ".ibs"
    format_text(ibis)
    ibis.file_name = "a" * 17 + ".ibs"
    with pytest.raises(IbisError, match="at most 20 characters"):
        format_text(ibis)


def test_model_name_of_20_characters_is_written_and_21_refused():
    for length, fails in ((20, False), (21, True)):
        ibis = output_file()
        ibis.model.name = "m" * length
        ibis.pins[0] = ("Y", "Y", ibis.model.name)
        if fails:
            with pytest.raises(IbisError, match="21 characters, IBIS 3.2 allows 20"):
                format_text(ibis)
        else:
            assert parse(format_text(ibis), "name.ibs").model.name == "m" * 20


def set_value(path, value):
    def change(ibis):
        *parents, last = path
        target = ibis
        for part in parents:
            target = target[part] if isinstance(target, (dict, list)) else getattr(target, part)
        if isinstance(target, (dict, list)):
            target[last] = value
        else:
            setattr(target, last, value)
    return change


def broken_array(path, index, value):
    def change(ibis):
        *parents, last = path
        target = ibis
        for part in parents:
            target = target[part] if isinstance(target, (dict, list)) else getattr(target, part)
        array = np.array(target[last] if isinstance(target, dict) else getattr(target, last))
        array[index] = value
        if isinstance(target, dict):
            target[last] = array
        else:
            setattr(target, last, array)
    return change


@pytest.mark.parametrize("change, words", [
    (set_value(["file_name"], "SG13G2_inv_1.ibs"), "lower case"),
    (set_value(["file_name"], "sg13g2_inv_1.txt"), "end in .ibs"),
    (set_value(["model", "model_type"], "Input"), "neither Output nor 3-state"),
    (set_value(["model", "gnd_clamp"], {c: np.zeros(37) for c in FULL}), "only a 3-state"),
    (set_value(["model", "columns"], ("min", "typ", "max")), "must start with typ"),
    (set_value(["model", "pulldown", "typ"], np.zeros(36)), "36 values for 37 rows"),
    (broken_array(["model", "pullup", "max"], 4, np.nan), "non-finite"),
    (broken_array(["model", "waveforms", 0, "voltage", "min"], 2, np.inf), "non-finite"),
    (broken_array(["model", "waveforms", 1, "time"], 3, np.inf), "non-finite"),
    (broken_array(["model", "voltage"], 3, -2.0), "does not rise strictly at row 4"),
    (set_value(["model", "c_comp", "max"], np.nan), "C_comp max holds a non-finite"),
    (set_value(["model", "ramp", "falling", "min"], (0.65, 0.0)), "dV/dt_f min dt"),
    (set_value(["model", "ramp", "rising", "typ"], (-0.65, 3e-11)), "dV/dt_r typ dv"),
    (set_value(["model", "waveforms", 0, "edge"], "up"), "neither rising nor falling"),
    (set_value(["model", "waveforms", 0, "r_fixture"], float("nan")), "R_fixture"),
    (set_value(["pins", 0], ("Y", "Y", "sg13g2_inv_2")), "names model sg13g2_inv_2"),
    (set_value(["source"], "runs | notes"), "read back as a comment"),
    (set_value(["notes", 1], "[Date] today"), "read back as a keyword"),
    (set_value(["manufacturer"], ""), "[Manufacturer] is empty"),
    (set_value(["model", "voltage_range", "min"], 0.0),
     "[Voltage Range] min 0 is not a positive number"),
    (broken_array(["model", "waveforms", 0, "voltage", "min"], 2, 2.17),
     "waveform 1 min row 3 2.17 V lies outside -1.08 V to 2.16 V"),
    (set_value(["model", "waveforms", 1, "v_fixture", "typ"], -1.21),
     "waveform 2 V_fixture typ -1.21 V lies outside -1.2 V to 2.4 V"),
])
def test_writer_refuses_bad_output_model(change, words):
    ibis = output_file()
    change(ibis)
    with pytest.raises(IbisError) as caught:
        format_text(ibis)
    assert words in str(caught.value)
    assert str(caught.value).startswith(f"{ibis.file_name}")


@pytest.mark.parametrize("change, words", [
    (set_value(["model", "power_clamp"], None), "has no [POWER Clamp]"),
    (set_value(["model", "pulldown", "min"], np.zeros(19)), "holds column min"),
    (set_value(["model", "waveforms", 1, "v_fixture", "max"], 0.0), "holds column max"),
])
def test_writer_refuses_bad_three_state_model(change, words):
    ibis = three_state_file()
    change(ibis)
    with pytest.raises(IbisError, match=re.escape(words)):
        format_text(ibis)


# ------------------------------------------------------------------------------
# Written files
# ------------------------------------------------------------------------------

def test_write_creates_folders_and_reads_back(tmp_path):
    ibis = output_file()
    path = write(ibis, tmp_path / "ibis" / "typ" / "sg13g2_inv_1.ibs")
    first = path.read_bytes()
    write(output_file(), path)
    assert path.read_bytes() == first
    assert same_tables(ibis, read(path)) == []
    assert sorted(p.name for p in path.parent.iterdir()) == ["sg13g2_inv_1.ibs"]


def test_write_refuses_a_path_other_than_the_file_name(tmp_path):
    with pytest.raises(IbisError, match="File Name"):
        write(output_file(), tmp_path / "other.ibs")
    assert not (tmp_path / "other.ibs").exists()


def test_refused_write_leaves_the_old_file_whole(tmp_path):
    path = write(output_file(), tmp_path / "sg13g2_inv_1.ibs")
    before = path.read_bytes()
    ibis = output_file()
    ibis.model.pulldown["typ"][0] = np.nan
    with pytest.raises(IbisError):
        write(ibis, path)
    assert path.read_bytes() == before


# ------------------------------------------------------------------------------
# Table comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factor, differs", [(1 + 2e-6, True), (1 + 0.5e-6, False)])
def test_same_tables_one_value_past_rel_both_orders(factor, differs):
    a = output_file()
    b = copy.deepcopy(a)
    b.model.pulldown["min"][7] *= factor
    for first, second in ((a, b), (b, a)):
        found = same_tables(first, second, rel=1e-6)
        assert bool(found) == differs
        if differs:
            assert len(found) == 1 and found[0].startswith("[Pulldown] min: 1 rows differ")


@pytest.mark.parametrize("other, differs", [(1.105, False), (1.12, True)])
def test_same_tables_scales_by_the_larger_value_both_orders(other, differs):
    # 1.105 is within 10% of itself but not of 1.0, so the larger value must set the scale
    a = output_file()
    b = copy.deepcopy(a)
    a.model.waveforms[1].voltage["max"][4] = 1.0
    b.model.waveforms[1].voltage["max"][4] = other
    assert bool(same_tables(a, b, rel=0.1)) == differs
    assert bool(same_tables(b, a, rel=0.1)) == differs


def test_same_tables_sees_swapped_columns_and_tables():
    a = output_file()
    columns = copy.deepcopy(a)
    pulldown = columns.model.pulldown
    pulldown["min"], pulldown["max"] = pulldown["max"], pulldown["min"]
    tables = copy.deepcopy(a)
    tables.model.pulldown, tables.model.pullup = tables.model.pullup, tables.model.pulldown
    edges = copy.deepcopy(a)
    edges.model.waveforms.reverse()
    for b, words in ((columns, "[Pulldown] min"), (tables, "[Pullup] typ"),
                     (edges, "waveform 1 edge")):
        for first, second in ((a, b), (b, a)):
            assert any(found.startswith(words) for found in same_tables(first, second))


def test_same_tables_reports_shape_scalar_and_clamp_differences():
    a = three_state_file()
    b = copy.deepcopy(a)
    b.model.waveforms[0].time = b.model.waveforms[0].time[:-1]
    b.model.ramp["rising"]["typ"] = (0.74, 29.0 * PS)
    b.model.gnd_clamp = None
    for first, second in ((a, b), (b, a)):
        found = same_tables(first, second)
        assert "waveform 1 time: 31 rows against 30" in found \
            or "waveform 1 time: 30 rows against 31" in found
        assert any(item.startswith("dV/dt_r typ dt") for item in found)
        assert "[GND Clamp]: only one model holds it" in found
