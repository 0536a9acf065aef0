# ---------------------------------------------------------------------------
# test_oplog.py  operating-point fallbacks in an ngspice log
# ---------------------------------------------------------------------------

import pytest

from lpf.oplog import OpLogError, transient_fallbacks
from tests.test_post import post

NEWTON = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

FALLBACK = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


# ---------------------------------------------------------------------------
# Counting
# ---------------------------------------------------------------------------

def test_no_fallback():
    assert transient_fallbacks(NEWTON * 3) == 0


def test_fallbacks_counted():
    assert transient_fallbacks(NEWTON + FALLBACK + FALLBACK) == 2


def test_empty_log():
    with pytest.raises(OpLogError, match="no analysis"):
        transient_fallbacks("")


def test_unfinished_fallback():
    with pytest.raises(OpLogError, match="1 transient operating points started, 0 finished"):
        transient_fallbacks(FALLBACK.replace("Note: Transient op finished successfully\n", ""))


# ---------------------------------------------------------------------------
# post_op.py
# ---------------------------------------------------------------------------

def test_post_op_clean(tmp_path):
    (tmp_path / "run.log").write_text(NEWTON)
    result, figures = post("post_op.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [("op_fallback", 0)]


def test_post_op_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text(NEWTON + FALLBACK)
    result, figures = post("post_op.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "transient fallback" in result.stderr


def test_post_op_missing_log(tmp_path):
    result, figures = post("post_op.py", tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "run.log" in result.stderr
