# ==============================================================================
# options.py    command-line values checked before a run writes
# ==============================================================================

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


def rounds_count(text, most):
    try:
        rounds = int(text)
    except ValueError:
        rounds = -1
    if not 0 <= rounds <= most:
        raise InputError(f"--rounds takes an integer from 0 to {most}, not '{text}'")
    return rounds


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


def readable_list(names):
    """names() joined for a help text. Help is built before every command, also where
    the limits file cannot be read, so the list is then only said to be unreadable and a
    run stops on the file's own error."""
    try:
        return ", ".join(names())
    except KitError:
        return "not readable from here"


def corner_list():
    return f"the corners of {kit.LIMITS_FILE} ({readable_list(lambda: kit.read_corners()[0])})"
