# ---------------------------------------------------------------------------
# write_cases.py  clock logic bench records for the post script tests
# ---------------------------------------------------------------------------
# Each record has the timing of the deck: five wakes 625 ns apart, two
# CLK_OUT pulses in each, and enable falling after the second rise. Edges are
# 1 ns long and centred on their instants, so every crossing of half supply
# falls exactly on an instant. Run from this folder to write the .dat files.

from pathlib import Path

NS     = 1e-9
VDD    = 1.8
CYCLE  = 125 * NS
PERIOD = 2 * CYCLE
SLOT   = 5 * CYCLE
FIRST  = 40 * NS
EDGE   = 1 * NS
PHASES = (0.1, 0.3, 0.5, 0.7, 0.9)


def corners(events, stop):
    points = [(0.0, 0.0)]
    for time, level in sorted(events):
        points += [(time - EDGE / 2, VDD - level), (time + EDGE / 2, level)]
    points.append((stop, points[-1][1]))
    return points


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            value = v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            return round(value, 9) + 0.0
    return points[-1][1]


def record(high=CYCLE, phases=PHASES, cuts=None, clocked=range(5), enabled=range(5)):
    """cuts maps a wake to the delay from its enable fall to the end of its
    second pulse. Only the clocked wakes have pulses, and only the enabled
    ones have an enable pulse."""
    cuts = cuts or {}
    clock, enable = [], []
    for index, phase in enumerate(phases):
        wake = FIRST + 0.5 * CYCLE + index * SLOT
        trip = wake + 0.5 * CYCLE
        fall = trip + 2 * CYCLE + phase * PERIOD
        if index in enabled:
            enable += [(wake, VDD), (fall, 0.0)]
        if index not in clocked:
            continue
        for number in range(2):
            rise = trip + number * PERIOD
            end = rise + high
            if number == 1 and index in cuts:
                end = min(end, fall + cuts[index])
            clock += [(rise, VDD), (end, 0.0)]

    stop = FIRST + 0.5 * CYCLE + 5 * SLOT
    clock, enable = corners(clock, stop), corners(enable, stop)
    times = sorted({round(time / NS, 6) for time, _ in clock + enable})
    lines = [" time v(clk) v(en)"]
    for time in (time * NS for time in times):
        lines.append(f" {time:.12e} {level_at(clock, time):.12e} {level_at(enable, time):.12e}")
    return "\n".join(lines) + "\n"


CASES = {
    "whole":         record(),
    "cut_0.1_0.3":   record(cuts={0: 5 * NS, 1: 5 * NS}),
    "cut_0.3_less":  record(cuts={0: 60 * NS, 1: 5 * NS}),
    "duty_40_cut":   record(high=100 * NS, cuts={1: 5 * NS}),
    "near_phase":    record(phases=(0.1, 0.3, 0.54, 0.7, 0.9)),
    "off_phase":     record(phases=(0.1, 0.3, 0.58, 0.7, 0.9)),
    "missing_fall":  record(enabled=range(4)),
    "few_pulses":    record(clocked=range(4)),
}

if __name__ == "__main__":
    folder = Path(__file__).resolve().parent
    for name, text in CASES.items():
        (folder / f"{name}.dat").write_text(text)
    (folder / "garbled.dat").write_text(" time v(clk) v(en)\n 0.0 0.0 0.0\n 1.0e-09 0.0 zero\n")
