# ==============================================================================
# test_spef.py    SPEF writer against hand-written text
# ==============================================================================

import pytest

from tandem_wave.sta.spef import Connection, Net, SpefError, spef_text

EXPECTED = """\
*SPEF "IEEE 1481-1998"
*DESIGN "pair"
*DATE "fixed"
*VENDOR "tandem-wave"
*PROGRAM "tandem-wave"
*VERSION "0.1.0"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
y O
z O

*D_NET y 2.5
*CONN
*I u0:Y O
*P y O
*CAP
1 u0:Y 2.5
*END

*D_NET z 120
*CONN
*I u1:Y O
*P z O
*CAP
1 u1:Y 30
2 z:1 60
3 z 30
*RES
1 u1:Y z:1 819
2 z:1 z 1500
*END
"""


def pair_nets():
    lumped = Net("y", [Connection("u0:Y", "O"), Connection("y", "O")], [("u0:Y", 2.5e-15)])
    ladder = Net("z", [Connection("u1:Y", "O"), Connection("z", "O")],
                 [("u1:Y", 30e-15), ("z:1", 60e-15), ("z", 30e-15)],
                 [("u1:Y", "z:1", 819.0), ("z:1", "z", 1.5e3)])
    return [lumped, ladder]


PORTS = [("a", "I"), ("y", "O"), ("z", "O")]


def test_text_matches_hand_written_file():
    assert spef_text("pair", PORTS, pair_nets(), date="fixed", version="0.1.0") == EXPECTED


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

def broken(change):
    nets = pair_nets()
    change(nets)
    with pytest.raises(SpefError) as caught:
        spef_text("pair", PORTS, nets, date="fixed", version="0.1.0")
    return str(caught.value)


def test_capacitor_on_unknown_node_fails():
    message = broken(lambda nets: nets[1].capacitors.append(("u9:Y", 1e-15)))
    assert "unknown node 'u9:Y'" in message


def test_resistor_to_foreign_internal_node_fails():
    message = broken(lambda nets: nets[1].resistors.append(("z:1", "y:1", 10.0)))
    assert "unknown node 'y:1'" in message


def test_negative_capacitance_fails():
    message = broken(lambda nets: nets[0].capacitors.__setitem__(0, ("u0:Y", -1e-15)))
    assert "not positive" in message


def test_zero_resistance_fails():
    message = broken(lambda nets: nets[1].resistors.__setitem__(1, ("z:1", "z", 0.0)))
    assert "not positive" in message


def test_pin_cut_off_from_driver_fails():
    message = broken(lambda nets: nets[1].resistors.pop())
    assert "z not connected to driver u1:Y" in message


def test_two_drivers_fail():
    message = broken(lambda nets: nets[0].connections.append(Connection("u2:Y", "O")))
    assert "expected one driver" in message


def test_port_missing_from_port_list_fails():
    with pytest.raises(SpefError, match="port z is not in the port list"):
        spef_text("pair", PORTS[:2], pair_nets(), date="fixed", version="0.1.0")


def test_net_listed_twice_fails():
    nets = pair_nets()
    with pytest.raises(SpefError, match="listed twice"):
        spef_text("pair", PORTS, nets + nets[:1], date="fixed", version="0.1.0")


def test_bad_direction_fails():
    message = broken(lambda nets: nets[0].connections.__setitem__(1, Connection("y", "X")))
    assert "direction 'X'" in message
