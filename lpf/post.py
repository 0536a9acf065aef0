# ---------------------------------------------------------------------------
# post.py  shared frame of the bench post scripts
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path


class PostError(Exception):
    pass


def run_folder(argv=None):
    """Run folder from the command line, else from SIGNOFF_DIR."""
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set and no run folder was given")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder}: no such run folder")
    return folder


def figure_line(name, value):
    return f"{name} = {value:.6g}"


def run(measure, argv=None):
    """Print the (name, value) figures of measure(folder) and return the exit status.

    Nothing reaches stdout unless every figure was measured, so a partial
    run can never be read as a result.
    """
    program = Path(sys.argv[0]).name
    try:
        folder = run_folder(argv)
        figures = measure(folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise PostError(f"{name} is {value}")
    except (PostError, ValueError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(figure_line(name, value))
    return 0
