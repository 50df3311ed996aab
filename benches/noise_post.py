# ---------------------------------------------------------------------------
# noise_post.py  cycle jitter estimated from .noise spectra
# ---------------------------------------------------------------------------
# ngspice has no periodic noise analysis, so this is an estimate: the ramp
# current noise is integrated over one ramp time, and the comparator's
# first-stage input noise over its bandwidth is turned into time by the
# ramp slope. Noise of the comparator's later stages is left out.
import os
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from bugle_tick import waveform  # noqa: E402

PERIOD        = 250e-9          # output period at 4.000 MHz
RAMP_TIME     = 120e-9          # charging time of one ramp
SENSE_OHMS    = 10e3            # noiseless sense resistor of the deck
COMPARATOR_HZ = 50e6            # about 1/(2 pi 3 ns)

folder = Path(os.environ["SIGNOFF_DIR"])
vref = float(os.environ["SIGNOFF_VREF"])
current = waveform.read_wrdata(folder / "noise_bias", ["current_ua"])["current_ua"][0] * 1e-6

# ramp current noise, as charge over one ramp
spectrum = waveform.read_wrdata(folder / "noise_current", ["onoise_spectrum"])
frequency = spectrum["time"]
current_density = (spectrum["onoise_spectrum"] / SENSE_OHMS) ** 2
window = (np.sin(np.pi * frequency * RAMP_TIME) / (np.pi * frequency)) ** 2
charge = np.sqrt(trapezoid(current_density * window, frequency))
current_seconds = charge / current

# comparator input noise, as time at the ramp slope
spectrum = waveform.read_wrdata(folder / "noise_comparator", ["inoise_spectrum"])
frequency = spectrum["time"]
band = frequency <= COMPARATOR_HZ
voltage = np.sqrt(trapezoid(spectrum["inoise_spectrum"][band] ** 2, frequency[band]))
comparator_seconds = voltage / (vref / RAMP_TIME)

# two independent ramps in every output period
jitter = np.sqrt(2 * (current_seconds ** 2 + comparator_seconds ** 2)) / PERIOD
print(f"jitter_current_pct = {np.sqrt(2) * current_seconds / PERIOD * 100:.5f}")
print(f"jitter_comparator_pct = {np.sqrt(2) * comparator_seconds / PERIOD * 100:.5f}")
print(f"jitter_pct = {jitter * 100:.5f}")
