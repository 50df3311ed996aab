# ---------------------------------------------------------------------------
# clock_logic_post.py  last CLK_OUT pulse of the clock logic bench
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from bugle_tick import MeasurementError, waveform  # noqa: E402

PHASES    = (0.1, 0.3, 0.5, 0.7, 0.9)     # planned in the deck
TOLERANCE = 0.05
PULSES    = 10                            # two in each of five wakes


def last_pulse(time, clock, enable, level, planned=PHASES, tolerance=TOLERANCE):
    """Fall phases, usual high time and shortest last pulse in percent."""
    starts, widths = waveform.high_pulses(time, clock, level)
    if len(widths) < PULSES:
        raise MeasurementError(f"only {len(widths)} CLK_OUT pulses in the record")
    typical = float(np.median(widths))

    falls = waveform.crossings(time, enable, level, "fall")
    if len(falls) != len(planned):
        raise MeasurementError(f"{len(falls)} enable falls, expected {len(planned)}")
    phases = waveform.phases(time, clock, level, falls)
    for number, (phase, plan) in enumerate(zip(phases, planned), start=1):
        if abs(phase - plan) > tolerance:
            raise MeasurementError(f"enable fall {number} at phase {phase:.3f}, planned {plan}")

    # the pulse judged at each fall is the last one that started before it
    last = [widths[starts < fall][-1] for fall in falls if np.any(starts < fall)]
    if len(last) != len(falls):
        raise MeasurementError(f"{len(falls)} enable falls but {len(last)} pulses before them")

    return {
        "phases": [float(phase) for phase in phases],
        "high_ns": typical * 1e9,
        "last_pulse_pct": min(last) / typical * 100,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        data = waveform.read_wrdata(folder / "clock_logic", ["v(clk)", "v(en)"])
        figures = last_pulse(data["time"], data["v(clk)"], data["v(en)"], vdd / 2)
    except MeasurementError as error:
        raise SystemExit(f"clock_logic: {error}") from None

    for number, phase in enumerate(figures["phases"], start=1):
        print(f"fall_phase_{number} = {phase:.3f}")
    print(f"high_ns = {figures['high_ns']:.3f}")
    print(f"last_pulse_pct = {figures['last_pulse_pct']:.3f}")


if __name__ == "__main__":
    main()
