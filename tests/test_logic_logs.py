# ---------------------------------------------------------------------------
# test_logic_logs.py  logic testbench printout checks
# ---------------------------------------------------------------------------

import pytest

from bugle_tick import MeasurementError
from bugle_tick import logic_logs

SEARCH = """done_at_ns 2395000.0
busy trim_before 96 trim_after 96 done 0
result trim 69 done 1 fail 0 done_drops 0
benches/logic_tb.sv:78: $finish called at 2500000000000 (1fs)
"""

RESET = """unknown_bits in_reset 0
unknown_bits released 3
"""


def test_search_log_read():
    found = logic_logs.read_search_log(SEARCH)
    assert found["result"] == {"trim": 69, "done": 1, "fail": 0, "done_drops": 0}
    assert found["busy"] == {"trim_before": 96, "trim_after": 96, "done": 0}


@pytest.mark.parametrize("text", [
    "done_at_ns 1.0\n",
    SEARCH + "result trim 1 done 1 fail 0 done_drops 0\n",
    "result trim 69 done 1 fail 0\n",
    "result trim x done 1 fail 0 done_drops 0\n",
], ids=["no result", "two results", "no done_drops", "garbled"])
def test_search_log_rejects(text):
    with pytest.raises(MeasurementError):
        logic_logs.read_search_log(text)


def test_unknown_bits_read():
    assert logic_logs.read_unknown_bits(RESET, ["in_reset", "released"]) == {
        "in_reset": 0, "released": 3}


@pytest.mark.parametrize("text", [
    "unknown_bits in_reset 0\n",
    RESET + "unknown_bits released 0\n",
    RESET + "unknown_bits later 0\n",
    "unknown_bits in_reset x\nunknown_bits released 0\n",
], ids=["missing", "twice", "extra", "garbled"])
def test_unknown_bits_rejects(text):
    with pytest.raises(MeasurementError):
        logic_logs.read_unknown_bits(text, ["in_reset", "released"])
