# ---------------------------------------------------------------------------
# test_ngspice.py  interactive ngspice session checks
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from bugle_tick.ngspice import Session, SimulationError

DECK = Path(__file__).resolve().parent / "cases" / "rc_divider.sp"


def value(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return float(found[0])


def test_alter_keeps_the_circuit(tmp_path):
    with Session(tmp_path) as session:
        session.source(DECK)
        assert value(session.command("op", "print v(b)"), "v(b)") == pytest.approx(0.75)
        assert value(session.command("alter v1 dc = 2", "op", "print v(b)"), "v(b)") == pytest.approx(1.5)
        # a transient after the alter starts from the new operating point
        text = session.command("tran 10n 1u", "print v(b)[0]")
        assert value(text, "v(b)[0]") == pytest.approx(1.5)
    assert "alter v1 dc = 2" in (tmp_path / "session.log").read_text()


def test_each_call_returns_its_own_output(tmp_path):
    with Session(tmp_path) as session:
        session.source(DECK)
        first = session.command("op", "print v(a)")
        second = session.command("print v(b)")
    assert "v(a)" in first and "v(b)" not in first
    assert "v(b)" in second and "v(a)" not in second


@pytest.mark.parametrize("line", ["frobnicate", "alter nothere dc = 1"])
def test_error_line_raises(tmp_path, line):
    with Session(tmp_path) as session:
        session.source(DECK)
        with pytest.raises(SimulationError):
            session.command(line, "op")


def test_no_circuit_raises(tmp_path):
    with Session(tmp_path) as session:
        with pytest.raises(SimulationError):
            session.command("op")


def test_ngspice_ending_raises(tmp_path):
    with Session(tmp_path) as session:
        session.source(DECK)
        with pytest.raises(SimulationError):
            session.command("quit")


def test_missing_deck_raises(tmp_path):
    with Session(tmp_path) as session:
        with pytest.raises(SimulationError):
            session.source(tmp_path / "none.sp")


def test_two_lines_in_one_string_refused(tmp_path):
    with Session(tmp_path) as session:
        with pytest.raises(ValueError):
            session.command("op\nprint v(b)")


def test_non_zero_status_raises_on_finish(tmp_path):
    session = Session(tmp_path, program="false")
    session.process.wait()
    with pytest.raises(SimulationError, match="status 1"):
        session.finish()
