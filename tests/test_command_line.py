# ==============================================================================
# test_command_line.py    tandem-wave lib refuses a missing or broken kit
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from synthetic import REPOSITORY, fake_kit, replace_line

COMMAND = Path(sys.executable).parent / "tandem-wave"


def run_lib(work, pdk_root):
    shutil.copytree(REPOSITORY / "signoff", work / "signoff")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([str(COMMAND), "lib", "--jobs", "1", "--build", str(work / "build")],
                          cwd=work, env=environment, capture_output=True, text=True, timeout=120)


def libraries(folder):
    return sorted(str(path) for path in Path(folder).rglob("*.lib") if not path.is_symlink())


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    return folder


def test_lib_without_pdk_root_exits_with_message(work):
    result = run_lib(work, None)
    assert result.returncode != 0
    assert "tandem-wave: error: PDK_ROOT is not set" in result.stderr
    assert "Traceback" not in result.stderr
    assert libraries(work) == []


def test_lib_with_empty_pdk_root_exits_with_message(work, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_lib(work, empty)
    assert result.returncode != 0
    assert f"kit ihp-sg13g2 not found under PDK_ROOT={empty}" in result.stderr
    assert libraries(work) == []


def test_lib_with_garbled_kit_liberty_exits_naming_the_file(work, tmp_path):
    root, liberty = fake_kit(tmp_path / "pdk", replace_line(
        "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;"))
    result = run_lib(work, root)
    assert result.returncode != 0
    assert str(liberty) in result.stderr
    assert "input_threshold_pct_rise is not a number" in result.stderr
    assert "Traceback" not in result.stderr
    assert libraries(work) == []
