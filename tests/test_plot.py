# ==============================================================================
# test_plot.py    figures of one IBIS column
# ==============================================================================

from pathlib import Path

import pytest
from PIL import Image

from tandem_wave.ibis import ibs
from tandem_wave.ibis.plot import plot_column

CASES = Path(__file__).parent / "cases"
GENERATOR = "tandem-wave ibis"


@pytest.fixture
def good():
    return ibs.read(CASES / "ibis_good.ibs")


def written(path):
    with Image.open(path) as image:
        return image.size, image.text


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_size_and_title_with_process_passed(good, tmp_path):
    path = plot_column(good, "typ", tmp_path / "inv_typ.png", GENERATOR, process="mos_tt")
    size, text = written(path)
    assert size == (1200, 500)
    assert text["Title"].startswith("sg13g2_inv_1 typ (mos_tt): 1.20 V, 25 C")
    assert text["Software"] == GENERATOR


def test_process_from_notes(good, tmp_path):
    good.notes = ["Columns:", "  typ: mos_ss, 1.20 V, 25 C"]
    path = plot_column(good, "typ", tmp_path / "inv_typ.png", GENERATOR)
    assert "typ (mos_ss)" in written(path)[1]["Title"]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column, notes, process, message", [
    ("min", [], "mos_ss", "no min column"),
    ("typ", [], None, "no process for the typ column"),
    ("typ", [], "mos_xx", "'mos_xx' is not one of mos_tt, mos_ss, mos_ff"),
    ("typ", ["  typ: nokit_tt, 1.20 V, 25 C"], None, "'nokit_tt'"),
    ("typ", ["  typ: mos_ss, 1.20 V, 25 C"], "mos_tt", "passed, but the notes give mos_ss"),
    ("typ", ["  typ: mos_tt, 1.20 V, 25 C"], "mos_ss", "passed, but the notes give mos_tt"),
])
def test_refused(good, tmp_path, column, notes, process, message):
    good.notes = notes
    path = tmp_path / "refused.png"
    with pytest.raises(ValueError, match=message):
        plot_column(good, column, path, GENERATOR, process=process)
    assert not path.exists()
