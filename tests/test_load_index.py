# ==============================================================================
# test_load_index.py    load index scaling by max_capacitance
# ==============================================================================

import pytest

from tandem_wave.liberty.arcs import CharacterisationError, load_index

TEMPLATE = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]


def test_load_index_keeps_first_and_scales_the_rest():
    index = load_index(TEMPLATE, 2.4)
    assert index[0] == pytest.approx(0.001)
    assert index[1:] == pytest.approx([x * 8 for x in TEMPLATE[1:]])
    assert index[-1] == pytest.approx(2.4)


def test_load_index_scales_down_below_template_top():
    index = load_index(TEMPLATE, 0.15)
    assert index[0] == pytest.approx(0.001)
    assert index[1:] == pytest.approx([x / 2 for x in TEMPLATE[1:]])


def test_load_index_at_template_top_is_the_template():
    assert load_index(TEMPLATE, 0.3) == pytest.approx(TEMPLATE)


def test_load_index_adds_extra_capacitance_to_every_point():
    index = load_index(TEMPLATE, 2.4, extra=0.004)
    assert index[0] == pytest.approx(0.005)
    assert index[1:] == pytest.approx([x * 8 + 0.004 for x in TEMPLATE[1:]])


# ------------------------------------------------------------------------------
# Smallest simulated load
# ------------------------------------------------------------------------------

def test_load_index_first_point_at_limit_passes():
    assert load_index([0.001, 0.01, 0.1], 0.1)[0] == pytest.approx(0.001)
    assert load_index([0.00101, 0.01, 0.1], 0.1)[0] == pytest.approx(0.00101)


def test_load_index_first_point_just_below_limit_raises():
    with pytest.raises(CharacterisationError, match="below the smallest simulated load"):
        load_index([0.00099, 0.01, 0.1], 0.1)


def test_load_index_extra_just_past_limit_both_ways():
    assert load_index([0.002, 0.01, 0.1], 0.1, extra=-0.00099)[0] == pytest.approx(0.00101)
    with pytest.raises(CharacterisationError, match="below the smallest simulated load"):
        load_index([0.002, 0.01, 0.1], 0.1, extra=-0.00101)


def test_load_index_scaled_point_below_limit_raises():
    # a second point of 0.002 scaled by 0.1 / 0.4 lands at 0.0005
    with pytest.raises(CharacterisationError, match="below the smallest simulated load"):
        load_index([0.001, 0.002, 0.4], 0.1)


# ------------------------------------------------------------------------------
# Bad templates
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("template", [[0.3], [0.001, 0.3, 0.18], [0.001, 0.18, 0.18]])
def test_load_index_template_not_rising_raises(template):
    with pytest.raises(CharacterisationError, match="must rise"):
        load_index(template, 2.4)


@pytest.mark.parametrize("limit", [0.0, -0.3])
def test_load_index_non_positive_max_capacitance_raises(limit):
    with pytest.raises(CharacterisationError, match="must be positive"):
        load_index(TEMPLATE, limit)
