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

def test_size_and_title(good, tmp_path):
    good.notes = ["Columns:", "  typ: mos_tt, 1.20 V, 25 C"]
    path = plot_column(good, "typ", tmp_path / "inv_typ.png", GENERATOR)
    size, text = written(path)
    assert size == (1200, 500)
    assert text["Title"].startswith("sg13g2_inv_1 typ (mos_tt): 1.20 V, 25 C")
    assert text["Software"] == GENERATOR


@pytest.mark.parametrize("process", ["mos_ss", "mos_ff"])
def test_process_from_notes(good, tmp_path, process):
    good.notes = ["Columns:", f"  typ: {process}, 1.20 V, 25 C"]
    path = plot_column(good, "typ", tmp_path / "inv_typ.png", GENERATOR)
    assert f"typ ({process})" in written(path)[1]["Title"]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("column, notes, message", [
    ("min", ["  min: mos_ss, 1.08 V, 125 C"], "no min column"),
    ("typ", [], "no process for the typ column"),
    ("typ", ["  min: mos_ss, 1.08 V, 125 C"], "no process for the typ column"),
    ("typ", ["  typ: nokit_tt, 1.20 V, 25 C"], "'nokit_tt'"),
])
def test_refused(good, tmp_path, column, notes, message):
    good.notes = notes
    path = tmp_path / "refused.png"
    with pytest.raises(ValueError, match=message):
        plot_column(good, column, path, GENERATOR)
    assert not path.exists()
