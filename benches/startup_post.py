# ---------------------------------------------------------------------------
# startup_post.py  core current and clock settling after a supply ramp
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from bugle_tick import waveform  # noqa: E402

RAMP_END = 10e-6
PERIOD   = 250e-9               # V_R ripples at the clock rate
SETTLED  = 4                    # periods that give the settled value

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = waveform.read_wrdata(folder / "startup.txt", ["v(clk)", "v(xdut.vr)"])
time = data["time"]

# V_R sets the core current through a fixed code
centre, mean = waveform.moving_average(time, data["v(xdut.vr)"], PERIOD)
core = waveform.settle_time(centre, mean, RAMP_END, 0.01)
clock = waveform.wake_time(time, data["v(clk)"], vdd / 2, RAMP_END, tolerance=0.01, settled_periods=SETTLED)

# the settled period must come from periods after the clock settles
waveform.check_periods_after(time, data["v(clk)"], vdd / 2, RAMP_END + clock, SETTLED,
                             f"the clock settles at {clock * 1e6:.4f} us")

print(f"core_settle_us = {core * 1e6:.4f}")
print(f"clock_settle_us = {clock * 1e6:.4f}")
print(f"start_us = {max(core, clock) * 1e6:.4f}")
