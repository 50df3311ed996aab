# ---------------------------------------------------------------------------
# drift.py  frequency drift after a trim at 27 C and 1.8 V
# ---------------------------------------------------------------------------
import os

from oscillator import Bench

bench = Bench()
_, _, result = bench.trim()
temp = float(os.environ["SIGNOFF_TEMP"])
vdd = float(os.environ["SIGNOFF_VDD"])
frequency, dead = bench.oscillate(result.code, temp, vdd)
bench.close()
print(f"code = {result.code}")
print(f"freq_mhz = {frequency / 1e6:.6f}")
print(f"drift_pct = {(frequency / result.frequency - 1) * 100:.4f}")
print(f"dead_ns = {dead * 1e9:.4f}")
