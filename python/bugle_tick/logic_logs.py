# ---------------------------------------------------------------------------
# logic_logs.py  reads the printouts of the logic testbenches
# ---------------------------------------------------------------------------

import re

from .errors import MeasurementError

__all__ = ["MeasurementError", "read_search_log", "read_unknown_bits"]

SEARCH_LINE  = re.compile(r"^(result|busy|in_reset)((?:\s+[a-z_]+\s+-?\d+)+)\s*$")
UNKNOWN_LINE = re.compile(r"^unknown_bits\s+(\S+)\s+(\d+)\s*$")
RESULT_KEYS  = ("trim", "done", "fail", "done_drops")


def read_search_log(text):
    """Lines of logic_tb.sv as {kind: {name: value}}; a result line is required."""
    found = {}
    for line in text.splitlines():
        match = SEARCH_LINE.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        if kind in found:
            raise MeasurementError(f"two {kind} lines in the bench log")
        words = rest.split()
        found[kind] = {name: int(value) for name, value in zip(words[0::2], words[1::2])}
    if "result" not in found:
        raise MeasurementError("the bench log holds no result line")
    missing = [name for name in RESULT_KEYS if name not in found["result"]]
    if missing:
        raise MeasurementError(f"the result line lacks {', '.join(missing)}")
    return found


def read_unknown_bits(text, checkpoints):
    """Unknown output bits at each named checkpoint of reset_tb.sv, all required."""
    found = {}
    for line in text.splitlines():
        match = UNKNOWN_LINE.match(line.strip())
        if not match:
            continue
        name, bits = match.group(1), int(match.group(2))
        if name in found:
            raise MeasurementError(f"checkpoint {name} printed twice")
        found[name] = bits
    missing = [name for name in checkpoints if name not in found]
    if missing:
        raise MeasurementError(f"the reset log lacks checkpoints {', '.join(missing)}")
    extra = sorted(set(found) - set(checkpoints))
    if extra:
        raise MeasurementError(f"the reset log holds unknown checkpoints {', '.join(extra)}")
    return found
