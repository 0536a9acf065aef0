#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_op.py  transient operating-point fallbacks of a bench run
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

# The project root is put on the path, because Python starts a script with
# only the script's own folder there.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lpf import post
from lpf.oplog import OpLogError, read_log, transient_fallbacks


# A fallback fails the run. The configuration's fallback is a 20 ms transient
# from zero, and the filter loop slews about 90 mV in 20 ms in the low range
# and a tenth of that in the 1 Hz range, so its end state is never settled.
def measure(folder):
    try:
        count = transient_fallbacks(read_log(folder))
    except OpLogError as error:
        raise post.PostError(str(error)) from None
    if count:
        raise post.PostError(f"{count} operating points of this run came from the transient "
                             f"fallback, whose end state is not settled; see {folder / 'run.log'}")
    return [("op_fallback", count)]


if __name__ == "__main__":
    sys.exit(post.run(measure))
