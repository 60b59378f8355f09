# ==============================================================================
# test_ccomp.py    output pin capacitance by AC analysis
# ==============================================================================

import math

import numpy as np
import pytest

from synthetic import CASES, deck_parameters
from tandem_wave import spice
from tandem_wave.cells import get_cell
from tandem_wave.ibis import ccomp, points
from tandem_wave.ibis.ccomp import CcompError
from tandem_wave.ibis.device import DeviceError, state_levels


@pytest.fixture(scope="module")
def typical(conventions):
    return points.get_point(conventions, "tt_25C")


@pytest.fixture(scope="module")
def spiceinit(conventions):
    return conventions["paths"]["spiceinit"]


@pytest.fixture(scope="module")
def inv_1(conventions, typical, tmp_path_factory):
    return ccomp.measure(conventions, "sg13g2_inv_1", typical, tmp_path_factory.mktemp("inv_1"))


@pytest.fixture(scope="module")
def ebufn_2(conventions, typical, tmp_path_factory):
    return ccomp.measure(conventions, "sg13g2_ebufn_2", typical,
                         tmp_path_factory.mktemp("ebufn_2"))


def near(expected, rel):
    # approx keeps an absolute tolerance of 1e-12 unless abs is given, which
    # would let any femtofarad value pass
    return pytest.approx(expected, rel=rel, abs=0)


def capacitor(name, farads, ohms, bias):
    return {"name": name, "bias": bias,
            "lines": [f"CTEST_{name} pin_{name} 0 {farads}", f"RTEST_{name} pin_{name} 0 {ohms}"]}


# ------------------------------------------------------------------------------
# Capacitance from the pin current
# ------------------------------------------------------------------------------

def test_capacitance_of_a_known_current():
    # 5 fF at 100 MHz and 1 V draws j3.14159 uA, with 200 uA in phase beside it
    current = 2 * math.pi * 100e6 * 5e-15
    assert ccomp.capacitance(2e-4, current, 100e6) == near(5e-15, rel=1e-12)
    assert ccomp.capacitance(0.0, current, 100e6, 1.0) == near(5e-15, rel=1e-12)


def test_capacitance_scales_with_frequency_and_amplitude():
    current = 2 * math.pi * 100e6 * 5e-15
    assert ccomp.capacitance(0.0, current, 400e6) == near(1.25e-15, rel=1e-12)
    assert ccomp.capacitance(0.0, current, 100e6, 0.5) == near(10e-15, rel=1e-12)
    assert ccomp.capacitance(0.0, current, 400e6, 0.5) == near(2.5e-15, rel=1e-12)


def test_capacitance_just_above_zero_is_kept():
    assert ccomp.capacitance(1e-3, 1e-21, 100e6) > 0


@pytest.mark.parametrize("imag", [0.0, -1e-21, -3e-6])
def test_capacitance_not_positive_raises(imag):
    with pytest.raises(CcompError, match="not positive"):
        ccomp.capacitance(1e-3, imag, 100e6)


@pytest.mark.parametrize("real, imag", [(math.nan, 3e-6), (1e-3, math.nan),
                                        (1e-3, math.inf), (-math.inf, 3e-6)])
def test_capacitance_of_a_current_that_is_not_a_number_raises(real, imag):
    with pytest.raises(CcompError, match="not a number"):
        ccomp.capacitance(real, imag, 100e6)


@pytest.mark.parametrize("frequency, amplitude", [(0.0, 1.0), (100e6, 0.0),
                                                  (-100e6, 1.0), (math.nan, 1.0)])
def test_capacitance_needs_positive_frequency_and_amplitude(frequency, amplitude):
    with pytest.raises(CcompError, match="must both be positive"):
        ccomp.capacitance(1e-3, 3e-6, frequency, amplitude)


# ------------------------------------------------------------------------------
# Plain capacitors through the deck
# ------------------------------------------------------------------------------

def test_plain_capacitors_read_back_within_a_tenth_of_a_percent(typical, spiceinit, tmp_path):
    # the parallel resistors draw far more in-phase current than the capacitors
    # draw in quadrature, so only the imaginary part can give these values
    stages = [capacitor("wide", "5f", "3k", 0.6), capacitor("narrow", "2f", "10k", 1.2)]
    values = ccomp.run_stages(typical, stages, tmp_path, spiceinit, "ccomp_plain")
    assert values["wide"] == near(5e-15, rel=1e-3)
    assert values["narrow"] == near(2e-15, rel=1e-3)

    swapped = ccomp.run_stages(typical, stages[::-1], tmp_path, spiceinit, "ccomp_swapped")
    assert swapped["wide"] == near(5e-15, rel=1e-3)
    assert swapped["narrow"] == near(2e-15, rel=1e-3)


def test_negative_capacitor_raises(typical, spiceinit, tmp_path):
    stages = [capacitor("wide", "5f", "3k", 0.6), capacitor("flipped", "-2f", "3k", 0.6)]
    with pytest.raises(CcompError, match="stage flipped.*not positive"):
        ccomp.run_stages(typical, stages, tmp_path, spiceinit, "ccomp_negative")


@pytest.mark.parametrize("names", [[], ["cap", "cap"], ["cap", "CAP"]])
def test_stage_names_must_be_given_and_distinct(typical, names):
    stages = [capacitor(name, "5f", "3k", 0.6) for name in names]
    with pytest.raises(CcompError, match="must be given and distinct"):
        ccomp.render_deck(typical, stages, "ccomp_names")


# ------------------------------------------------------------------------------
# Inverter against a transient charge measurement
# ------------------------------------------------------------------------------

def charge(time, current, start, stop):
    edges = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(edges, time, current), edges)


def test_inverter_matches_the_charge_on_a_small_trapezoid(inv_1, spiceinit, tmp_path):
    # second simulation: the pin is ramped 10 mV up and down across its bias and
    # the pin current integrated over each ramp. A static I-V gives the same
    # charge on both ramps, so only the capacitive charge is left in the difference.
    path = CASES / "ccomp_charge_inv_1.sp"
    log = spice.run_deck(path.read_text(), "ccomp_charge_inv_1", tmp_path, spiceinit)
    assert "deck complete" in log
    deck = deck_parameters(path)
    wave = spice.read_wrdata(tmp_path / "ccomp_charge_inv_1.dat", path.name, tmp_path)
    step, t0, t1, ramp = deck["step"], deck["t0"], deck["t1"], deck["tr"]

    # 1 % tolerance: the swept capacitance changes by well under 1 % over 10 mV,
    # while a lost 2 pi, a factor of 2 or a flipped sign lands far outside
    for state in ("low", "high"):
        into_pin = -wave[f"i(vpin_{state})"]
        rising = charge(wave["time"], into_pin, t0, t0 + ramp)
        falling = charge(wave["time"], into_pin, t1, t1 + ramp)
        swept = (rising - falling) / (2 * step)
        assert inv_1[state] == near(swept, rel=1e-2)


# ------------------------------------------------------------------------------
# Driver states
# ------------------------------------------------------------------------------

def test_three_state_buffer_gives_high_low_and_off(ebufn_2):
    assert set(ebufn_2) == {"high", "low", "off", "mean", "frequency"}
    for state in ("high", "low", "off"):
        assert 0.1e-15 < ebufn_2[state] < 50e-15
    assert ebufn_2["mean"] == near((ebufn_2["high"] + ebufn_2["low"]) / 2, rel=1e-12)
    assert ebufn_2["frequency"] == ccomp.FREQUENCY


def test_inverter_gives_no_off(inv_1):
    assert set(inv_1) == {"high", "low", "mean", "frequency"}
    assert inv_1["mean"] == near((inv_1["high"] + inv_1["low"]) / 2, rel=1e-12)


def test_inverter_off_state_raises():
    with pytest.raises(DeviceError, match="sg13g2_inv_1 has no three-state enable"):
        state_levels(get_cell("sg13g2_inv_1"), "off")


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------

def test_read_result_of_a_good_file():
    frequency, currents = ccomp.read_result(CASES / "ccomp_good.dat", ["cap"], "x.sp", "run")
    assert frequency == 100e6
    assert currents == {"cap": (-2e-4, -3.14159265e-06)}


def test_read_result_missing_file_raises(tmp_path):
    with pytest.raises(CcompError, match=r"ccomp.dat missing from deck x.sp \(run folder"):
        ccomp.read_result(tmp_path / "ccomp.dat", ["cap"], "x.sp", tmp_path)


@pytest.mark.parametrize("name, message", [
    ("ccomp_text", "not a number"),
    ("ccomp_header_only", "garbled"),
    ("ccomp_two_rows", "garbled"),
    ("ccomp_one_column", "garbled"),
    ("ccomp_ragged", "garbled"),
])
def test_read_result_garbled_file_raises(name, message):
    with pytest.raises(CcompError, match=f"{name}.dat .*{message}"):
        ccomp.read_result(CASES / f"{name}.dat", ["cap"], "x.sp", "run")


def test_read_result_other_stage_raises():
    with pytest.raises(CcompError, match="garbled"):
        ccomp.read_result(CASES / "ccomp_good.dat", ["high"], "x.sp", "run")


def edited_deck(monkeypatch, replacement):
    """Render the real deck, then put the given lines in place of its wrdata."""
    original = ccomp.render_deck

    def render(point, stages, title):
        lines = original(point, stages, title).splitlines()
        return "\n".join(replacement if line.startswith("wrdata") else line
                         for line in lines) + "\n"

    monkeypatch.setattr(ccomp, "render_deck", render)


@pytest.mark.parametrize("replacement, message", [
    ("* no result written", "ccomp.dat missing"),
    ('echo "frequency real_cap imag_cap" > ccomp.dat\necho "1e8 -2e-4 ringing" >> ccomp.dat',
     "not a number"),
    ('echo "frequency real_cap imag_cap" > ccomp.dat\necho "1e8 -2e-4 nan" >> ccomp.dat',
     "not a number"),
    ('echo "frequency real_cap" > ccomp.dat\necho "1e8 -2e-4" >> ccomp.dat', "garbled"),
])
def test_run_without_a_good_result_raises(typical, spiceinit, tmp_path, monkeypatch,
                                          replacement, message):
    edited_deck(monkeypatch, replacement)
    with pytest.raises(CcompError, match=message):
        ccomp.run_stages(typical, [capacitor("cap", "5f", "3k", 0.6)], tmp_path, spiceinit,
                         "ccomp_broken")
