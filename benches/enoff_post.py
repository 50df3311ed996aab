# ---------------------------------------------------------------------------
# enoff_post.py  last CLK_OUT pulse when enable falls
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from bugle_tick import waveform  # noqa: E402

PHASES    = (0.1, 0.3, 0.5, 0.7, 0.9)     # planned in the deck
TOLERANCE = 0.05

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = waveform.read_wrdata(folder / "enoff", ["v(clk)", "v(en)"])
time, clock, enable = data["time"], data["v(clk)"], data["v(en)"]

starts, widths = waveform.high_pulses(time, clock, vdd / 2)
if len(widths) < 10:
    raise SystemExit(f"only {len(widths)} CLK_OUT pulses in the record")
typical = np.median(widths)

# a pulse that starts after enable has fallen and before it rises again is a fault
rises = waveform.crossings(time, enable, vdd / 2, "rise")
falls = waveform.crossings(time, enable, vdd / 2, "fall")
late = sum(1 for start in starts
           if any(fall < start and not np.any((rises > fall) & (rises < start)) for fall in falls))

# the first pulse after each wake is short by design, so only the pulse in
# flight when enable falls is judged
last = [widths[starts < fall][-1] for fall in falls if np.any(starts < fall)]
if len(last) != len(falls):
    raise SystemExit(f"{len(falls)} enable falls but {len(last)} pulses before them")

# the deck plans its falls from a first transient, so check where they
# landed; the first fall ends a conditioning wake and has no planned phase
if len(falls) != len(PHASES) + 1:
    raise SystemExit(f"{len(falls)} enable falls, expected {len(PHASES) + 1}")
phases = waveform.phases(time, clock, vdd / 2, falls[1:])
for number, (phase, planned) in enumerate(zip(phases, PHASES), start=1):
    print(f"fall_phase_{number} = {phase:.3f}")
    if abs(phase - planned) > TOLERANCE:
        raise SystemExit(f"enable fall {number} at phase {phase:.3f}, planned {planned}")

print(f"high_ns = {typical * 1e9:.3f}")
print(f"last_pulse_pct = {np.min(last) / typical * 100:.3f}")
print(f"late_pulses = {late}")
