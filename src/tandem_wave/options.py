# ==============================================================================
# options.py    command-line values checked before a run writes
# ==============================================================================

from pathlib import Path

from . import kit
from .cells import CELLS
from .kit import KitError

JOBS_HELP = "parallel ngspice runs, a positive integer (default: the cores this process may use)"


class InputError(ValueError):
    pass


def check_names(kind, given, valid):
    unknown = [name for name in given if name not in valid]
    if unknown:
        raise InputError(f"unknown {kind} '{unknown[0]}' (valid: {', '.join(valid)})")
    return list(given)


def jobs_count(text):
    try:
        jobs = int(text)
    except ValueError:
        jobs = 0
    if jobs < 1:
        raise InputError(f"--jobs takes a positive integer, not '{text}'")
    return jobs


def stored_conventions(path, command):
    """The kit.json of an earlier run, or an error naming the command that writes it."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} not found: {command} writes it, and make run and make test "
                       f"run {command}")
    return kit.load_conventions(path)


def stored_corners(conventions):
    """Corners of an earlier run's kit.json, in the order of the limits file."""
    return [name for name in kit.read_corners()[0] if name in conventions["corners"]]


def characterised_cells(cells, conventions, path):
    """Cells of the last lib run, which are those its kit.json was made for."""
    held = [name for name in CELLS if name in conventions["areas"]]
    for name in cells:
        if name in CELLS and name not in held:
            raise InputError(f"cell '{name}' is not characterised in this build "
                             f"(valid: {', '.join(held)}, the cells of {path})")
    return check_names("cell", cells, held)


def corner_list():
    # help is built before every command, also where the limits file cannot be read, so
    # the file is only named here and a run stops on its error
    try:
        names = ", ".join(kit.read_corners()[0])
    except KitError:
        names = "not readable from here"
    return f"the corners of {kit.LIMITS_FILE} ({names})"
