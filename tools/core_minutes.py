#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_minutes.py  core-minutes of each bench and planted fault of a run
# ---------------------------------------------------------------------------
"""Usage: core_minutes.py [BUILD]

Reads the build folder of a whole `signoff run` (default
build/signoff/bugle_tick) and prints, for each bench of spec/ and each
planted fault of faults/, the number of run folders, their core-minutes and
the longest of them, then the sum and the wall time of the spec and faults
checks from report.json.

A run folder is a folder of a bench's folder, one for each corner, point
and sample. Its time is the span from its oldest file (the deck or header
that signoff writes first) to its newest (the log that ends last), its
subfolders included, and it counts as one core, since every ngspice run of
the project runs with one thread and every command bench runs its
simulations one after another; the flow bench counts as two, the two
threads that its configuration gives OpenROAD, and the logic bench adds
the fits that run beside its longest one. A planted fault's time is
its patch and build logs, each from its command file to its log, and the
run folders of its own signoff run.

A missing build folder, a bench folder with no run folder or a report with no
spec check is an error, never a zero.
"""
import json
import sys
from pathlib import Path


class ReadError(Exception):
    pass


# benches whose run holds more than one thread (flow/bt_trim_search/config.mk)
THREADS = {"flow": 2}

# subfolders of a run that its command fills side by side (the logic bench's fits)
SIDE_BY_SIDE = {"logic": "fit_*"}


def span_s(folder):
    """Seconds from the oldest to the newest file in folder and below."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if not times:
        raise ReadError(f"{folder}: no files")
    return max(times) - min(times)


def bench_times(spec):
    """{bench: [core-seconds of each run folder]} for the spec folder of a run."""
    out = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        folders = sorted(p for p in bench.iterdir() if p.is_dir())
        if not folders:
            raise ReadError(f"{bench}: no run folder")
        out[bench.name] = [run_s(bench.name, f) for f in folders]
    return out


def run_s(bench, folder):
    """Core-seconds of one run folder."""
    seconds = THREADS.get(bench, 1) * span_s(folder)
    if bench in SIDE_BY_SIDE:
        parts = [span_s(p) for p in folder.glob(SIDE_BY_SIDE[bench]) if p.is_dir()]
        if parts:
            seconds += sum(parts) - max(parts)
    return seconds


def fault_times(faults):
    """{fault: [seconds of each run folder, and its patch and build]}."""
    out = {}
    if not faults.is_dir():
        return out
    for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
        times = []
        for step in ("patch", "build"):
            log, cmd = fault / f"{step}.log", fault / f"{step}.log.cmd"
            if log.is_file() and cmd.is_file():
                times.append(log.stat().st_mtime - cmd.stat().st_mtime)
        if not (fault / "patch.log").is_file():
            raise ReadError(f"{fault}: no patch.log")
        spec = fault / "run" / "spec"
        if spec.is_dir():
            for seconds in bench_times(spec).values():
                times += seconds
        if not times:
            raise ReadError(f"{fault}: no timed step")
        out[fault.name] = times
    return out


def wall_s(report, check):
    try:
        return float(report["checks"][check]["seconds"])
    except (KeyError, TypeError, ValueError):
        raise ReadError(f"report.json: no seconds for the {check} check")


def table(build):
    build = Path(build)
    if not (build / "spec").is_dir():
        raise ReadError(f"{build}: no spec folder")
    report_path = build / "report.json"
    if not report_path.is_file():
        raise ReadError(f"{build}: no report.json")
    report = json.loads(report_path.read_text())
    rows = [("bench", name, t) for name, t in bench_times(build / "spec").items()]
    rows += [("fault", name, t) for name, t in fault_times(build / "faults").items()]
    rows.sort(key=lambda r: -sum(r[2]))
    lines = [f"{'kind':6} {'name':24} {'runs':>5} {'core-min':>9} {'longest min':>12}"]
    total = 0.0
    for kind, name, times in rows:
        total += sum(times)
        lines.append(f"{kind:6} {name:24} {len(times):5d} {sum(times) / 60:9.1f} {max(times) / 60:12.1f}")
    lines.append(f"{'all':6} {'':24} {sum(len(r[2]) for r in rows):5d} {total / 60:9.1f}")
    spec_s = wall_s(report, "spec")
    line = f"wall: spec {spec_s / 60:.1f} min"
    if "faults" in report.get("checks", {}):
        line += f", faults {wall_s(report, 'faults') / 60:.1f} min"
    lines.append(line)
    return "\n".join(lines)


def main(argv):
    build = argv[1] if len(argv) > 1 else "build/signoff/bugle_tick"
    try:
        print(table(build))
    except (ReadError, OSError, json.JSONDecodeError) as e:
        print(f"core_minutes: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
