# ---------------------------------------------------------------------------
# wakeup_post.py  time from enable to a settled period
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from bugle_tick import waveform  # noqa: E402

SETTLED = 4                     # periods that give the settled value

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

for code in (0, 127):
    data = waveform.read_wrdata(folder / f"wakeup_code{code}", ["v(clk)", "v(en)"])
    time = data["time"]
    enable = waveform.crossings(time, data["v(en)"], vdd / 2, "rise")[0]
    wake = waveform.wake_time(time, data["v(clk)"], vdd / 2, enable, tolerance=0.01, settled_periods=SETTLED)

    # the settled period must come from periods after the wake, not from the wake itself
    waveform.check_periods_after(time, data["v(clk)"], vdd / 2, enable + wake, SETTLED,
                                 f"the wake at {wake * 1e6:.4f} us, code {code}")
    print(f"wake_us = {wake * 1e6:.4f}")
    for index, period in enumerate(waveform.periods(time, data["v(clk)"], vdd / 2)[:4], start=1):
        print(f"period{index}_ns_code{code} = {period * 1e9:.3f}")
