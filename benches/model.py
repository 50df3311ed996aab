# ---------------------------------------------------------------------------
# model.py  oscillator model against transistors, trim search on it
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
import time
from pathlib import Path

import model_blocks
from model_blocks import ROOT, model, waveform

CODES          = (0, 64, 127)
SKIP           = 2              # as the osc bench
RECORD         = "3.2u"         # code 0 at ss_cold: seven CLK_OUT rises, four periods after SKIP
TARGET_HZ      = 4.000e6
TOP            = "model_search_tb"
SEARCH_RTL     = ROOT / "rtl" / "bt_trim_search.sv"
SEARCH_SOURCES = [ROOT / "model" / "bt_osc_model.sv", SEARCH_RTL, ROOT / "benches" / "model_search_tb.sv"]


# ---------------------------------------------------------------------------
# Whole oscillator on transistors
# ---------------------------------------------------------------------------

def simulate_oscillator(session, header, netlist, vdd, temp):
    control = [".control", "set temp = @TEMP@", "set wr_singlescale", "set wr_vecnames",
               "set numdgt=12", "save v(clk)"]
    for code in CODES:
        control += [f"alter vcode dc = {code}", f"tran 0.1n {RECORD} 0 1n",
                    f"wrdata model_osc_code{code} v(clk)"]
    control.append(".endc")

    body = "\n".join([
        f".include {ROOT}/spice/bugle_tick.spice",
        f".param code={CODES[0]}",
        f".include {ROOT}/benches/stimulus.spice",
        ".options klu chgtol=1e-15",
        "vdd   vdd  0 {vdd}",
        "ven   en_s 0 pulse(0 {vdd} 20n 1n 1n 10u 20u)",
        "ren   en_s en 1k",
        *control])
    model_blocks.run_deck(session, "model_osc", header, netlist, vdd, temp, body)

    periods = {}
    for code in CODES:
        data = waveform.read_wrdata(session.folder / f"model_osc_code{code}", ["v(clk)"])
        periods[code] = 1.0 / waveform.frequency(data["time"], data["v(clk)"], vdd / 2, skip=SKIP)
    return periods


# ---------------------------------------------------------------------------
# Trim search around the model in Icarus
# ---------------------------------------------------------------------------

def search(parameters, folder):
    missing = [str(path) for path in SEARCH_SOURCES if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"trim search sources missing: {', '.join(missing)}")
    binary = Path(folder) / "model_search.vvp"
    log = Path(folder) / "model_search.log"
    compile_command = ["iverilog", "-g2012", "-s", TOP, "-o", str(binary),
                       *parameters.iverilog_overrides(TOP), *map(str, SEARCH_SOURCES)]
    with open(log, "w") as handle:
        handle.write(" ".join(compile_command) + "\n")
        handle.flush()
        result = subprocess.run(compile_command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise RuntimeError(f"iverilog failed, see {log}")
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"search simulation failed, see {log}")

    code, fail, period = model.search_end(result.stdout)

    # the testbench's period is the model's own, and must match the Python one
    if abs(period / parameters.period(code) - 1) > 1e-9:
        raise model.MeasurementError(f"model period {period} s at code {code} differs from "
                               f"{parameters.period(code)} s")
    return code, fail, period


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

folder = Path(os.environ["SIGNOFF_DIR"])
header = os.environ["SIGNOFF_HEADER"]
netlist = os.environ["SIGNOFF_NETLIST"]
vdd = float(os.environ["SIGNOFF_VDD"])
temp = float(os.environ["SIGNOFF_TEMP"])
vref = float(os.environ["SIGNOFF_VREF"])

# block simulations and fit
started = time.monotonic()
session = model_blocks.Session(folder)
blocks = model_blocks.run_blocks(session, header, netlist, vref, vdd, temp)
parameters = blocks.parameters
print(f"r0_kohm = {parameters.r0 / 1e3:.5f}")
for bit, weight in enumerate(parameters.weights):
    print(f"w{bit}_kohm = {weight / 1e3:.5f}")
print(f"c_eff_pf = {parameters.c_eff * 1e12:.6f}")
print(f"t_dead_ns = {parameters.t_dead * 1e9:.4f}")
print(f"i0_ua = {blocks.currents[0] * 1e6:.5f}")
print(f"i127_ua = {blocks.currents[model_blocks.CHECK_CODE] * 1e6:.5f}")
print(f"superposition_pct = {blocks.superposition_pct():.4f}")
print(f"ramp_fit_residual_pct = {blocks.ramp_residual_pct():.4f}")
print(f"blocks_s = {time.monotonic() - started:.1f}")

# model against transistors
started = time.monotonic()
periods = simulate_oscillator(session, header, netlist, vdd, temp)
session.finish()
errors = {code: 100.0 * (parameters.period(code) / periods[code] - 1.0) for code in CODES}
for code in CODES:
    print(f"freq_mhz_code{code} = {1e-6 / periods[code]:.6f}")
    print(f"model_freq_mhz_code{code} = {parameters.frequency(code) / 1e6:.6f}")
    print(f"error_pct_code{code} = {errors[code]:.4f}")
print(f"error_pct = {model.worst(errors):.4f}")
print(f"oscillator_s = {time.monotonic() - started:.1f}")

# trim search on the model
code, fail, period = search(parameters, folder)
print(f"search_code = {code}")
print(f"search_fail = {int(fail)}")
print(f"search_error_pct = {100.0 * (1.0 / (period * TARGET_HZ) - 1.0):.4f}")
sys.exit(0)
