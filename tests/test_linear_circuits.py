# ==============================================================================
# test_linear_circuits.py    measurements on ngspice runs of linear loads
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from synthetic import CASES, deck_parameters
from tandem_wave import measure, spice

SPICEINIT = CASES / "plain.spiceinit"


def simulate(name, folder):
    log = spice.run_deck((CASES / f"{name}.sp").read_text(), name, folder, SPICEINIT)
    assert "deck complete" in log
    return deck_parameters(CASES / f"{name}.sp"), spice.read_wrdata(folder / f"{name}.dat")


def window(wave, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] < stop)
    return {name: values[inside] for name, values in wave.items()}


@pytest.fixture(scope="module")
def rc_ramp(tmp_path_factory):
    return simulate("rc_ramp", tmp_path_factory.mktemp("rc_ramp"))


@pytest.fixture(scope="module")
def capacitors(tmp_path_factory):
    return simulate("capacitors", tmp_path_factory.mktemp("capacitors"))


# ------------------------------------------------------------------------------
# Ramp into R then C, closed form
# ------------------------------------------------------------------------------

def rc_response(s, vdd, ramp, tau):
    """Rising output at time s after the input ramp starts."""
    if s <= ramp:
        return vdd / ramp * (s - tau * (1 - math.exp(-s / tau)))
    return vdd - vdd * tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-s / tau)


def rc_time(level, vdd, ramp, tau):
    return brentq(lambda s: rc_response(s, vdd, ramp, tau) - level, 0.0, ramp + 20 * tau)


def rc_expected(parameters):
    vdd, ramp = parameters["vdd"], parameters["tr"]
    tau = parameters["rval"] * parameters["cval"]
    at = lambda fraction: rc_time(fraction * vdd, vdd, ramp, tau)
    return at(0.5) - ramp / 2, at(0.8) - at(0.2)


def test_rc_delay_and_slew_rising_against_closed_form(rc_ramp):
    parameters, wave = rc_ramp
    rise = window(wave, 0.0, parameters["t1"])
    t_in = parameters["t0"] + parameters["tr"] / 2
    delay, slew = measure.delay_and_slew(rise["time"], rise["v(out)"], t_in, 0.0,
                                         parameters["vdd"], True, 50, 20, 80)
    expected_delay, expected_slew = rc_expected(parameters)
    assert delay == pytest.approx(expected_delay, rel=0.01)
    assert slew == pytest.approx(expected_slew, rel=0.01)


def test_rc_delay_and_slew_falling_against_closed_form(rc_ramp):
    parameters, wave = rc_ramp
    fall = window(wave, parameters["t1"], math.inf)
    t_in = parameters["t1"] + parameters["tr"] / 2
    delay, slew = measure.delay_and_slew(fall["time"], fall["v(out)"], t_in, 0.0,
                                         parameters["vdd"], False, 50, 20, 80)
    expected_delay, expected_slew = rc_expected(parameters)
    assert delay == pytest.approx(expected_delay, rel=0.01)
    assert slew == pytest.approx(expected_slew, rel=0.01)


# ------------------------------------------------------------------------------
# CCS charge on the RC load
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_rc_ccs_vector_charge_equals_c_times_dv(rc_ramp, rising):
    parameters, wave = rc_ramp
    vdd, capacitance = parameters["vdd"], parameters["cval"]
    start, stop = (0.0, parameters["t1"]) if rising else (parameters["t1"], math.inf)
    edge = window(wave, start, stop)
    v_start, v_final = (0.0, vdd) if rising else (vdd, 0.0)
    vector = measure.ccs_vector(edge["time"], edge["i(vsense)"], edge["v(out)"], v_start,
                                v_final, capacitance)

    swing = vector["v_end"] - vector["v_begin"]
    assert abs(swing) == pytest.approx(vdd, rel=0.002)
    charge = np.trapezoid(vector["current"], vector["time"])
    assert charge == pytest.approx(capacitance * swing, rel=0.01)
    assert charge == pytest.approx(capacitance * (v_final - v_start), rel=0.01)
    assert len(vector["time"]) <= 60


def test_rc_ccs_vector_wrong_capacitance_fails_charge_check(rc_ramp):
    parameters, wave = rc_ramp
    rise = window(wave, 0.0, parameters["t1"])
    with pytest.raises(measure.ChargeError):
        measure.ccs_vector(rise["time"], rise["i(vsense)"], rise["v(out)"], 0.0,
                           parameters["vdd"], parameters["cval"] * 1.05)


# ------------------------------------------------------------------------------
# Receiver and pin capacitance
# ------------------------------------------------------------------------------

def receiver(parameters, wave, current, rising):
    start = parameters["t0"] if rising else parameters["t1"]
    return measure.receiver_capacitances(wave["time"], wave[current], parameters["vdd"],
                                         rising, 50, 20, 80, start, parameters["tr"])


@pytest.mark.parametrize("rising", [True, False])
def test_receiver_capacitance_of_plain_capacitor(capacitors, rising):
    parameters, wave = capacitors
    c1, c2 = receiver(parameters, wave, "i(vplain)", rising)
    assert c1 == pytest.approx(parameters["cplain"], rel=0.01)
    assert c2 == pytest.approx(parameters["cplain"], rel=0.01)


def test_pin_capacitance_of_plain_capacitor(capacitors):
    parameters, wave = capacitors
    vdd, middle = parameters["vdd"], (parameters["t0"] + parameters["t1"]) / 2
    rise = measure.integrate(wave["time"], wave["i(vplain)"], t_to=middle) / vdd
    fall = measure.integrate(wave["time"], wave["i(vplain)"], t_from=middle) / -vdd
    assert rise == pytest.approx(parameters["cplain"], rel=0.01)
    assert fall == pytest.approx(parameters["cplain"], rel=0.01)


def test_receiver_capacitance_voltage_dependent_rising_in_ngspice(capacitors):
    parameters, wave = capacitors
    c1, c2 = receiver(parameters, wave, "i(vstep)", True)
    assert c1 == pytest.approx(parameters["clow"], rel=0.01)
    assert c2 == pytest.approx(parameters["chigh"], rel=0.01)


def test_receiver_capacitance_falling_edge_time_order_in_ngspice(capacitors):
    # the upper half is crossed first on a falling input, so C1 is chigh
    parameters, wave = capacitors
    c1, c2 = receiver(parameters, wave, "i(vstep)", False)
    assert c1 == pytest.approx(parameters["chigh"], rel=0.01)
    assert c2 == pytest.approx(parameters["clow"], rel=0.01)
