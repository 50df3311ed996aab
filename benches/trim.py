# ---------------------------------------------------------------------------
# trim.py  trims the whole oscillator to 4.000 MHz
# ---------------------------------------------------------------------------
import sys

from oscillator import TRIM_TEMP, TRIM_VDD, Bench

bench = Bench()
predicted, start, result = bench.trim()
bench.close()
print(f"predicted_code = {predicted}")
print(f"refit_code = {start}")
print(f"code = {result.code}")
print(f"error_pct = {result.error_pct:.4f}")
print(f"freq_mhz = {result.frequency / 1e6:.6f}")
print(f"duty_pct = {bench.duties[(result.code, TRIM_TEMP, TRIM_VDD)]:.3f}")
print(f"simulations = {bench.runs}")
print(f"transients = {bench.runs - 1}")
print(f"searched_codes = {len(result.tried)}")
if not result.reached:
    print(f"trim: 4.000 MHz lies beyond the code range, ended on code {result.code}")
sys.exit(0)
