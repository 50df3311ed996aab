# ---------------------------------------------------------------------------
# budget.py  frequency error budget of a whole sign-off run
# ---------------------------------------------------------------------------
"""Splits the frequency error after trim among trim step, drift, comparator
delay and mismatch, from the spec/ folder of one `signoff run`.

Offsets (the spread that mismatch gives before trim) come from the first
transient of each trim, at code 64 before any code is set. Frequency errors
come from the figures after trim. Every term names the bench and the rows
that gave it.
"""
import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from . import waveform

CORNERS      = ("tt", "ss_cold", "ff_hot")
PROBE_CODE   = 64
PROBE_RECORD = "osc_64_27C_1.8V.txt"
CURRENTS     = "currents.txt"      # current into RAMP at codes 0 to 127
PROBE_SKIP   = 3                # output cycles that the trim bench drops
TRIM_VDD     = 1.8
FIGURE       = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SAMPLE       = re.compile(r"^sample (\d+)$")


# ---------------------------------------------------------------------------
# Reading a run
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    temp: float | None
    vdd: float | None
    sample: int | None
    value: float
    netlist: str


def parse_where(where):
    """Corner, temperature, supply and sample of a values.csv 'where' field."""
    words = where.split()
    if not words:
        raise MeasurementError("an empty 'where' field")
    corner, rest = words[0], " ".join(words[1:])
    temp = vdd = sample = None
    for part in re.split(r"\s+(?=\w+=)|\s+(?=sample )", rest) if rest else []:
        match = SAMPLE.match(part)
        if match:
            sample = int(match.group(1))
            continue
        key, _, text = part.partition("=")
        try:
            number = float(text)
        except ValueError:
            raise MeasurementError(f"cannot read {part!r} in 'where' field {where!r}") from None
        if key == "temp":
            temp = number
        elif key == "vdd":
            vdd = number
        else:
            raise MeasurementError(f"unknown key {key!r} in 'where' field {where!r}")
    return corner, temp, vdd, sample


def read_values(path):
    """Every value of a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no values file {path}")
    found = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "netlist"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise MeasurementError(f"{path} lacks the columns {sorted(needed)}")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: row {record['row']} has no number "
                                       f"at {record['where']!r}") from None
            corner, temp, vdd, sample = parse_where(record["where"])
            found.append(Value(record["row"], corner, temp, vdd, sample, value, record["netlist"]))
    return found


def read_figures(log):
    """The 'name = number' lines of a run log, each name to its list of values."""
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"no log {log}")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(number)
    return figures


LOGS = ("run.log", "post.log", "command.log")


def folder_figures(folder):
    """Figures of one run folder: its deck's log, its post script's and its command's."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"{folder} holds none of {', '.join(LOGS)}")
    figures = {}
    for log in logs:
        for name, values in read_figures(log).items():
            figures.setdefault(name, []).extend(values)
    return figures


class Run:
    """The spec/ folder of one whole run, with its name for citations."""

    def __init__(self, spec_folder, name):
        self.folder = Path(spec_folder)
        self.name = name
        if not self.folder.is_dir():
            raise MeasurementError(f"no run folder {self.folder}")
        self.values = read_values(self.folder / "values.csv")

    def row(self, name, corner=None):
        found = [value for value in self.values
                 if value.row == name and (corner is None or value.corner == corner)]
        if not found:
            where = f" at {corner}" if corner else ""
            raise MeasurementError(f"the run has no value of row {name}{where}")
        return found

    def bench_folders(self, bench, corner):
        """Run folders of a bench at one corner, nominal sample only."""
        base = self.folder / bench
        if not base.is_dir():
            raise MeasurementError(f"the run has no folder for bench {bench}")
        pattern = re.compile(rf"^{re.escape(corner)}(_temp_[-0-9.]+_vdd_[0-9.]+)?$")
        folders = sorted(path for path in base.iterdir() if path.is_dir() and pattern.match(path.name))
        if not folders:
            raise MeasurementError(f"bench {bench} has no run folder at {corner}")
        return folders

    def sample_folders(self, bench, corner):
        base = self.folder / bench
        pattern = re.compile(rf"^{re.escape(corner)}(_temp_[-0-9.]+_vdd_[0-9.]+)?_sample_(\d+)$")
        if not base.is_dir():
            raise MeasurementError(f"the run has no folder for bench {bench}")
        folders = sorted((int(match.group(2)), path) for path in base.iterdir()
                         if path.is_dir() and (match := pattern.match(path.name)))
        if not folders:
            raise MeasurementError(f"bench {bench} has no mismatch samples at {corner}")
        return [path for _, path in folders]


# ---------------------------------------------------------------------------
# Terms
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    name: str
    when: str                   # "before trim" or "after trim"
    low: float                  # % of frequency
    high: float
    per_corner: dict
    source: str

    @property
    def worst(self):
        return self.low if abs(self.low) > abs(self.high) else self.high


def _extremes(values):
    numbers = [value.value for value in values]
    return min(numbers), max(numbers)


def _spread(per_corner):
    return min(pair[0] for pair in per_corner.values()), max(pair[1] for pair in per_corner.values())


def _row_term(run, row, samples, name, bench):
    """A term from one row's values at each corner, nominal or mismatch samples only."""
    per_corner = {}
    for corner in CORNERS:
        values = [value for value in run.row(row, corner) if (value.sample is not None) == samples]
        if not values:
            kind = "mismatch sample" if samples else "nominal value"
            raise MeasurementError(f"{row} has no {kind} at {corner}")
        per_corner[corner] = _extremes(values)
    return Term(name, "after trim", *_spread(per_corner), per_corner, f"{bench} bench, row {row}, {run.name}")


def trim_step(run):
    """Error left by the nearest code at 27 C and 1.8 V, nominal samples."""
    return _row_term(run, "trim_accuracy", False, "trim step", "trim")


def mismatch_after(run):
    """Error after trim over the mismatch samples."""
    return _row_term(run, "trim_reached", True, "mismatch", "trim")


def drift(run):
    return _row_term(run, "drift", False, "drift", "drift")


def probe_frequency(folder):
    """Frequency of the trim bench's first transient, at code 64."""
    data = waveform.read_wrdata(Path(folder) / PROBE_RECORD, ["v(clk)"])
    return waveform.frequency(data["time"], data["v(clk)"], TRIM_VDD / 2, skip=PROBE_SKIP)


def _sigma_term(run, name, figure, source):
    per_corner = {}
    for corner in CORNERS:
        values = np.array([figure(folder) for folder in run.sample_folders("trim", corner)])
        if len(values) < 2:
            raise MeasurementError(f"fewer than two samples at {corner}")
        sigma = float(np.std(values, ddof=1) / np.mean(values) * 100)
        per_corner[corner] = (-sigma, sigma)
    sigma = _spread(per_corner)[1]
    return Term(name, "before trim", -sigma, sigma, per_corner, f"{source}, {run.name}")


def mismatch_before(run):
    """Spread of the untrimmed frequency over the samples, as sigma about the mean."""
    return _sigma_term(run, "mismatch (1 sigma)", probe_frequency,
                       f"trim bench, first transient at code {PROBE_CODE} of each sample")


def probe_current(folder):
    """Current into RAMP at the probe code, from the trim bench's DC sweep."""
    current = np.abs(waveform.read_wrdata(Path(folder) / CURRENTS, ["current"])["current"])
    if len(current) != 128:
        raise MeasurementError(f"{folder}: {len(current)} currents, need one for each of 128 codes")
    return float(current[PROBE_CODE])


def mismatch_current(run):
    """Spread of the current into RAMP at the probe code (V-to-I converter and mirror)."""
    return _sigma_term(run, "ramp current (1 sigma)", probe_current,
                       f"trim bench, DC sweep of each sample at code {PROBE_CODE}")


def mismatch_ramp(run):
    """Spread of frequency over ramp current at the probe code (comparator, capacitor, reset)."""
    return _sigma_term(run, "frequency per current (1 sigma)",
                       lambda folder: probe_frequency(folder) / probe_current(folder),
                       f"trim bench, first transient over the DC sweep's current at code {PROBE_CODE}")


def comparator_delay(run):
    """Frequency moved by the dead time's change over the points, at the trimmed code.

    The dead time (comparator delay and reset) adds 2 t_dead to the period,
    so a change dt moves the frequency by -2 dt f. The drift bench's
    transient at each point, at the code that its trim found, gives the dead
    time; the span is taken about the mean over the four points and is a
    share of the drift term.
    """
    per_corner = {}
    for corner in CORNERS:
        shifts = []
        for folder in run.bench_folders("drift", corner):
            figures = folder_figures(folder)
            dead = figures.get("dead_ns")
            frequency = figures.get("freq_mhz")
            if not dead or not frequency:
                raise MeasurementError(f"{folder} lacks the dead time or frequency")
            shifts.append((dead[-1] * 1e-9, frequency[-1] * 1e6))
        if len(shifts) < 2:
            raise MeasurementError(f"drift has fewer than two points at {corner}")
        dead = np.array([pair[0] for pair in shifts])
        frequency = np.mean([pair[1] for pair in shifts])
        moved = -2 * (dead - np.mean(dead)) * frequency * 100
        per_corner[corner] = (float(np.min(moved)), float(np.max(moved)))
    return Term("comparator delay and reset", "after trim, share of drift", *_spread(per_corner), per_corner,
                f"drift bench, dead time at the trimmed code over the four points, {run.name}")


@dataclass(frozen=True)
class Budget:
    terms: list
    total_low: float
    total_high: float


def budget(run):
    terms = [trim_step(run), mismatch_after(run), drift(run), comparator_delay(run), mismatch_before(run),
             mismatch_current(run), mismatch_ramp(run)]
    by_name = {term.name: term for term in terms}
    # The trim residual over nominal and mismatch samples, then the drift on top
    residual_low = min(by_name["trim step"].low, by_name["mismatch"].low)
    residual_high = max(by_name["trim step"].high, by_name["mismatch"].high)
    return Budget(terms, residual_low + by_name["drift"].low, residual_high + by_name["drift"].high)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def _pct(value):
    return f"{value:+.3f}"


def rst_table(result):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 14 10 10 10 10 28", "",
             "   * - Term", "     - Taken", "     - tt", "     - ss_cold", "     - ff_hot",
             "     - Worst", "     - Source"]
    for term in result.terms:
        lines.append(f"   * - {term.name}")
        lines.append(f"     - {term.when}")
        for corner in CORNERS:
            low, high = term.per_corner[corner]
            if math.isclose(low, -high):
                text = f"±{high:.3f}"
            elif math.isclose(low, high):
                text = _pct(low)
            else:
                text = f"{_pct(low)} to {_pct(high)}"
            lines.append(f"     - {text}")
        lines.append(f"     - {_pct(term.worst)}")
        lines.append(f"     - {term.source}")
    lines.append("   * - total after trim")
    lines.append("     - trim step or mismatch, plus drift")
    lines += ["     -", "     -", "     -"]
    lines.append(f"     - {_pct(result.total_low)} to {_pct(result.total_high)}")
    lines.append("     - sum of the worst of each sign")
    return "\n".join(lines) + "\n"


BEGIN = ".. error budget: generated by python -m bugle_tick.budget"
END = ".. end of error budget"


def write_between_markers(path, text, begin=BEGIN, end=END):
    """Replaces what stands between two marker lines of a document."""
    path = Path(path)
    document = path.read_text()
    if begin not in document or end not in document:
        raise MeasurementError(f"{path} lacks the markers {begin!r} and {end!r}")
    head, rest = document.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n\n{text}\n{end}{tail}")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m bugle_tick.budget",
                                     description="frequency error budget of a whole sign-off run")
    parser.add_argument("spec_folder", help="spec/ folder of a whole `signoff run`")
    parser.add_argument("run_name", help="the run, as the budget cites it")
    parser.add_argument("document", nargs="?", help="RST file whose marked table is rewritten")
    arguments = parser.parse_args(argv)
    table = rst_table(budget(Run(arguments.spec_folder, arguments.run_name)))
    if arguments.document:
        write_between_markers(arguments.document, table)
    else:
        print(table, end="")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
