# ==============================================================================
# test_drive.py    mid-swing output resistance against a DC sweep
# ==============================================================================

import pytest

from synthetic import CASES
from tandem_wave.spice import read_values, run_deck
from tandem_wave.sta import drive


def test_mid_swing_currents_match_a_dc_sweep(kit_conventions, tmp_path):
    down, up = drive.mid_swing_currents(kit_conventions, "sg13g2_inv_1", tmp_path / "op")

    # second simulation: the same points read off two DC sweeps of the output
    text = (CASES / "drive_sweep.sp").read_text()
    log = run_deck(text, "drive_sweep", tmp_path / "sweep",
                   kit_conventions["paths"]["spiceinit"])
    sweep = read_values(log, ["sweep_pull_down", "sweep_pull_up"], "drive_sweep.sp",
                        tmp_path / "sweep")
    assert down == pytest.approx(-sweep["sweep_pull_down"], rel=1e-3)
    assert up == pytest.approx(sweep["sweep_pull_up"], rel=1e-3)


def test_output_resistance_is_the_mean_of_both_halves(kit_conventions, tmp_path,
                                                      monkeypatch):
    monkeypatch.setattr(drive, "mid_swing_currents", lambda *args, **kw: (250e-6, 200e-6))
    # (0.6 / 250 uA + 0.6 / 200 uA) / 2 = 2700 ohm, where 0.6 V over the mean current
    # would give 2670 ohm
    assert drive.output_resistance(kit_conventions, "sg13g2_inv_1", tmp_path) == 2700.0
    monkeypatch.setattr(drive, "mid_swing_currents", lambda *args, **kw: (200e-6, 250e-6))
    assert drive.output_resistance(kit_conventions, "sg13g2_inv_1", tmp_path) == 2700.0
