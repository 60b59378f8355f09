# ==============================================================================
# test_run_folders.py    worker run folders and the worker count
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tandem_wave import spice
from tandem_wave.liberty import grid
from tandem_wave.spice import Pool


def folders_and_bytes(build):
    runs = build / "runs"
    folders = [path for path in runs.iterdir() if path.is_dir()] if runs.is_dir() else []
    size = sum(path.stat().st_size for path in runs.rglob("*") if path.is_file()) \
        if runs.is_dir() else 0
    return len(folders), size


def scratch_task(task, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"deck_{task}.sp").write_text("x" * 1000)
    (folder / "sub").mkdir(exist_ok=True)
    (folder / "sub" / "table").write_text("y" * 1000)
    return task


# ------------------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------------------

def test_many_maps_keep_one_folder_a_worker(tmp_path):
    (tmp_path / "init").write_text("* spiceinit\n")
    pool = Pool(tmp_path, tmp_path / "init", jobs=3)
    for _ in range(20):
        assert pool.map(scratch_task, range(7)) == list(range(7))
    count, size = folders_and_bytes(tmp_path)
    assert 1 <= count <= 3
    assert size == 0


def test_a_failed_task_keeps_its_folder_and_the_rest_go_on(tmp_path):
    def task(number, folder):
        scratch_task(number, folder)
        if number == 2:
            raise spice.SimulationError(f"run {number} failed in {folder}")
        return number

    pool = Pool(tmp_path, tmp_path / "init", jobs=1)
    with pytest.raises(spice.SimulationError, match="run 2 failed"):
        pool.map(task, range(4))
    kept = [path for path in (tmp_path / "runs").rglob("deck_*.sp")]
    assert [path.name for path in kept] == ["deck_2.sp"]
    assert pool.map(scratch_task, range(3)) == [0, 1, 2]
    assert [path.name for path in (tmp_path / "runs").rglob("deck_*.sp")] == ["deck_2.sp"]


def test_clear_folder_keeps_the_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    scratch_task(0, tmp_path)
    spice.clear_folder(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]


# ------------------------------------------------------------------------------
# Worker count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("count", [1, 2])
def test_worker_count_follows_the_affinity(count):
    offered = sorted(os.sched_getaffinity(0))
    if len(offered) < count:
        raise AssertionError(f"this process may use {len(offered)} core, fewer than {count}")
    cores = set(offered[:count])
    code = ("import os, sys; os.sched_setaffinity(0, %r); "
            "from tandem_wave.spice import Pool; print(Pool('b', 'i').jobs)" % (cores,))
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH="src"), check=True)
    assert int(result.stdout) == len(cores)


def test_jobs_given_override_the_affinity(tmp_path):
    assert Pool(tmp_path, tmp_path / "init", jobs=5).jobs == 5


# ------------------------------------------------------------------------------
# A small refinement, run twice
# ------------------------------------------------------------------------------

def test_refinement_twice_leaves_one_empty_folder_a_worker(tmp_path, monkeypatch,
                                                           kit_conventions):
    monkeypatch.setattr(grid, "kit_grid", lambda *args: ([0.05, 0.3], [0.005, 0.05]))
    monkeypatch.setattr(grid, "MAX_ROUNDS", 0)
    pool = Pool(tmp_path, kit_conventions["paths"]["spiceinit"], jobs=2)
    left = []
    for _ in range(2):
        grid.refine_pin(pool, kit_conventions, "tt", "sg13g2_inv_1", "A", log=lambda _: None)
        left.append(folders_and_bytes(tmp_path))
    # How many of the two workers ran at once depends on scheduling, so each
    # run may leave one or two folders; never more than the workers, and each
    # holds nothing but its spiceinit.
    spiceinit = Path(kit_conventions["paths"]["spiceinit"]).stat().st_size
    for count, size in left:
        assert 1 <= count <= 2
        assert size <= count * spiceinit
    assert left[1][0] >= left[0][0]
