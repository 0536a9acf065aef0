# ---------------------------------------------------------------------------
# oplog.py  operating-point fallbacks in an ngspice log
# ---------------------------------------------------------------------------

from pathlib import Path

STARTED   = "Transient op started"
FINISHED  = "Transient op finished successfully"
ANALYSIS  = "Doing analysis at TEMP"


class OpLogError(ValueError):
    pass


def transient_fallbacks(text):
    """Number of operating points that ngspice reached by its transient fallback.

    A log that shows no analysis, or a fallback that did not finish, is an
    error, so an empty or cut log can never read as no fallback.
    """
    if ANALYSIS not in text:
        raise OpLogError("the log shows no analysis")
    started = text.count(STARTED)
    finished = text.count(FINISHED)
    if finished != started:
        raise OpLogError(f"{started} transient operating points started, {finished} finished")
    return started


def read_log(folder):
    path = Path(folder) / "run.log"
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise OpLogError(f"{path}: cannot read ({error.strerror or error})") from None
