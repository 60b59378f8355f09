# ==============================================================================
# test_pending.py    pending list, its guard and wildcard cover
# ==============================================================================

import pytest

from synthetic import CASES, REPOSITORY
from tandem_wave import pending
from tandem_wave.pending import Pending, PendingError

GATE_ROWS = [
    "tandem_wave:arcs:sg13g2_inv_1/tt/delay/A-Y/rise",
    "tandem_wave:arcs:sg13g2_buf_8/ss/slew/A-X/fall/between",
    "tandem_wave:arcs:sg13g2_buf_8/*",
    "tandem_wave:arcs",
    "tandem_wave:reference:tt/plain",
    "tandem_wave:reference:*",
    "tandem_wave:unseen_points:sg13g2_inv_1",
    "tandem_wave:timed_paths:tt",
    "gate:unseen_points:sg13g2_inv_1/A/tt",
    "gate:timed_paths:tt",
    "gate:*",
    "tandem_wave:*",
    "tandem_wave:a*",
    "*:arcs:*",
    "*delay*",
    "*",
]


def write(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}    placeholder reason\n" for key in rows))
    return path


# ------------------------------------------------------------------------------
# Guard
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", GATE_ROWS)
def test_pending_guard_fails_on_accuracy_gate_row(tmp_path, key, capsys):
    path = write(tmp_path, ["ibis:iv:*", key])
    assert [row for row, _ in pending.gate_rows(Pending.read(path))] == [key]
    assert pending.main([str(path)]) == 1
    assert f"row '{key}' names" in capsys.readouterr().out


def test_pending_guard_passes_on_rows_clear_of_gates(capsys):
    assert pending.main([str(CASES / "pending_allowed")]) == 0
    assert "6 rows, none names an accuracy gate" in capsys.readouterr().out


def test_pending_guard_passes_on_project_pending_list(capsys):
    status = pending.main([str(REPOSITORY / "signoff" / "pending")])
    assert status == 0, capsys.readouterr().out


def test_pending_row_without_reason_raises():
    with pytest.raises(PendingError, match="pending_no_reason:3: a row needs a key and a reason"):
        Pending.read(CASES / "pending_no_reason")


def test_pending_guard_fails_on_row_without_reason(capsys):
    assert pending.main([str(CASES / "pending_no_reason")]) == 1
    assert "a row needs a key and a reason" in capsys.readouterr().out


def test_pending_missing_file_raises(tmp_path, capsys):
    with pytest.raises(PendingError, match="not found"):
        Pending.read(tmp_path / "pending")
    assert pending.main([str(tmp_path / "pending")]) == 1
    assert "not found" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Cover
# ------------------------------------------------------------------------------

def test_covers_with_wildcards():
    rows = Pending.read(CASES / "pending_allowed")
    assert rows.covers("tandem_wave:liberty:sg13g2_a21oi_2/tt/present")
    assert rows.covers("tandem_wave:liberty:sg13g2_a21oi_2/ff/present")
    assert not rows.covers("tandem_wave:liberty:sg13g2_inv_1/tt/present")
    assert rows.covers("ibis:iv:sg13g2_buf_8")
    assert not rows.covers("ibis:ivx")
    assert rows.covers("tandem_wave:arcs:sg13g2_buf_8/tt/leakage")
    assert not rows.covers("tandem_wave:arcs:sg13g2_buf_8/tt/delay/A-X/rise")


def test_covers_is_exact_and_case_sensitive():
    rows = Pending([("liberty:ccs:sg13g2_a21oi_?", "reason")])
    assert rows.covers("liberty:ccs:sg13g2_a21oi_2")
    assert not rows.covers("liberty:ccs:sg13g2_a21oi_22")
    assert not rows.covers("LIBERTY:ccs:sg13g2_a21oi_2")
    assert not Pending([]).covers("liberty:ccs:sg13g2_a21oi_2")
