# ---------------------------------------------------------------------------
# osc_post.py  duty, frequency, dead time, ramp floor and resets
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from bugle_tick import waveform  # noqa: E402

CODES = (0, 127)
SKIP  = 2                       # cycles dropped while the loop settles

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
vref = float(os.environ["SIGNOFF_VREF"])

release_mv, wrong_edges = [], 0
for code in CODES:
    data = waveform.read_wrdata(folder / f"osc_code{code}", ["v(clk)", "v(xdut.ramp)", "v(xdut.rst)"])
    time, clock = data["time"], data["v(clk)"]
    ramp, reset = data["v(xdut.ramp)"], data["v(xdut.rst)"]
    frequency = waveform.frequency(time, clock, vdd / 2, skip=SKIP)
    print(f"freq_mhz_code{code} = {frequency / 1e6:.6f}")
    print(f"duty_pct = {waveform.duty(time, clock, vdd / 2, skip=SKIP):.3f}")
    print(f"dead_ns_code{code} = {waveform.dead_time(time, ramp, reset, vref, vdd / 2, skip=2 * SKIP) * 1e9:.4f}")
    print(f"ramp_min_mv_code{code} = {waveform.ramp_minimum(time, ramp, skip=2 * SKIP) * 1e3:.4f}")
    widths, ramp_at, edges = waveform.resets(time, reset, clock, ramp, vdd / 2, skip=2 * SKIP)
    print(f"reset_ns_code{code} = {np.mean(widths) * 1e9:.4f}")
    release_mv.append(np.max(np.abs(ramp_at)) * 1e3)
    wrong_edges += int(np.count_nonzero(edges != 1))

# RAMP left at the release of any reset, and trips that did not toggle the
# divider exactly once
print(f"ramp_release_mv = {max(release_mv):.4f}")
print(f"trips_not_one_edge = {wrong_edges}")
