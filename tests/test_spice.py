# ==============================================================================
# test_spice.py    ngspice runs, their errors and waveform files
# ==============================================================================

import pytest

from synthetic import CASES
from tandem_wave import spice
from tandem_wave.spice import SimulationError

SPICEINIT = CASES / "plain.spiceinit"


def run_case(name, folder):
    text = (CASES / f"{name}.sp").read_text()
    return spice.run_deck(text, name, folder, SPICEINIT)


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing_model", "syntax_error", "missing_vector"])
def test_run_deck_error_names_deck_and_run_folder(name, tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(SimulationError) as raised:
        run_case(name, folder)
    message = str(raised.value)
    assert str(folder / f"{name}.sp") in message
    assert f"run folder {folder}" in message
    assert (folder / f"{name}.log").is_file()


def test_run_deck_missing_vector_is_caught_from_the_log(tmp_path):
    # ngspice exits 0 here, so only the log scan can catch it
    with pytest.raises(SimulationError, match="no such vector"):
        run_case("missing_vector", tmp_path)


@pytest.mark.parametrize("line, kind", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
     spice.NotConverged),
    ("singular matrix:  check node pin_dut", SimulationError),
    ("Error: unknown subckt: xdut in_dut pin_dut nokit_inv", SimulationError),
])
def test_a_time_step_below_its_floor_is_told_apart(line, kind):
    with pytest.raises(SimulationError) as raised:
        spice.check_output(f"Circuit: test\n{line}\n", "test.sp", "run")
    assert type(raised.value) is kind
    assert line.strip() in str(raised.value)


def test_run_deck_without_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        run_case("measured", tmp_path)


# ------------------------------------------------------------------------------
# Measured values
# ------------------------------------------------------------------------------

def test_read_values_from_echoed_measurement(tmp_path):
    log = run_case("measured", tmp_path)
    values = spice.read_values(log, ["divider_voltage"], "measured.sp", tmp_path)
    assert values["divider_voltage"] == pytest.approx(0.9)


def test_read_values_missing_measurement_raises(tmp_path):
    log = run_case("measured", tmp_path)
    message = "measurement leakage_power missing in deck measured.sp"
    with pytest.raises(SimulationError, match=message):
        spice.read_values(log, ["divider_voltage", "leakage_power"], "measured.sp", tmp_path)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_wrdata_columns_by_name():
    wave = spice.read_wrdata(CASES / "wrdata_good.dat")
    assert list(wave) == ["time", "v(out)", "i(vsense)"]
    assert wave["v(out)"].tolist() == [0.0, 0.1, 0.2, 0.3]
    assert wave["i(vsense)"][1] == pytest.approx(2e-5)


def test_read_wrdata_keeps_the_last_row_of_a_repeated_time():
    wave = spice.read_wrdata(CASES / "wrdata_repeated_time.dat")
    assert wave["time"].tolist() == [0.0, 1e-12, 2e-12, 3e-12]
    assert wave["v(out)"].tolist() == [0.0, 0.1, 0.22, 0.3]
    assert wave["i(vsense)"][2] == pytest.approx(1.2e-5)


def test_read_wrdata_time_running_back_raises():
    with pytest.raises(SimulationError, match="runs back in time at row 3 in deck arcs.sp"):
        spice.read_wrdata(CASES / "wrdata_backward_time.dat", "arcs.sp", "w00")


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(SimulationError, match="waveform p0.dat missing from deck arcs.sp"):
        spice.read_wrdata(tmp_path / "p0.dat", "arcs.sp", tmp_path)


def test_read_wrdata_single_row_raises():
    with pytest.raises(SimulationError, match="wrdata_short.dat is empty"):
        spice.read_wrdata(CASES / "wrdata_short.dat", "arcs.sp")


@pytest.mark.parametrize("name", ["wrdata_ragged", "wrdata_not_a_number", "wrdata_stray_text"])
def test_read_wrdata_garbled_file_raises(name):
    with pytest.raises(SimulationError, match=f"{name}.dat is garbled in deck arcs.sp"):
        spice.read_wrdata(CASES / f"{name}.dat", "arcs.sp", "w00")
