# ---------------------------------------------------------------------------
# logic.py  trim search bench around each corner's model
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402
from bugle_tick import corners, logic_logs, search_cases, search_reference  # noqa: E402
from bugle_tick.errors import MeasurementError  # noqa: E402
from bugle_tick.search_reference import Outcome  # noqa: E402

LIMITS      = ROOT / "signoff" / "bugle_tick.limits.toml"
FIT_CORNERS = ("tt", "ss_cold", "ff_hot")
TOP         = "logic_tb"
SOURCES     = [ROOT / "model" / "bt_osc_model.sv", ROOT / "rtl" / "bt_trim_search.sv",
               ROOT / "benches" / "logic_tb.sv"]
REF_NS      = 1000.0

BUSY_NS     = 400e3             # inside the second count window
RESET_NS    = 800e3             # inside the fourth count window
ENABLE_NS   = 1e3 / math.pi + 17.0   # off every reference edge


@dataclass(frozen=True)
class Case:
    name: str
    parameters: object
    enable_ns: float = 0.0
    busy_ns: float = 0.0
    reset_ns: float = 0.0


# ---------------------------------------------------------------------------
# Models from the block simulations
# ---------------------------------------------------------------------------

def fit_models(folder):
    table = corners.corner_table(LIMITS)
    given = os.environ["SIGNOFF_CORNER"]
    if given not in table:
        raise MeasurementError(f"signoff's corner {given} is not in {LIMITS}")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    # The three fits are independent ngspice sessions of one thread each, so
    # they run side by side; the logic cases need all three.
    def fit(name):
        corner = table[name]
        work = folder / f"fit_{name}"
        work.mkdir(exist_ok=True)
        path = work / "header.spice"
        path.write_text(corners.derive_header(header, table[given], corner))
        return model_blocks.fit_corner(str(path), netlist, str(work), corner.params["vref"],
                                       corner.vdd, corner.temp)

    with ThreadPoolExecutor(max_workers=len(FIT_CORNERS)) as pool:
        fits = dict(zip(FIT_CORNERS, pool.map(fit, FIT_CORNERS)))
    for name, parameters in fits.items():
        print(f"fit {name:8s} R_0 {parameters.r0:.1f} ohm, C_EFF {parameters.c_eff * 1e12:.4f} pF, "
              f"T_DEAD {parameters.t_dead * 1e9:.3f} ns")
    return fits


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# The step and range-end models are the typical fit with W_3 and R_0 (step)
# or R_0 alone (range ends) moved.

def build_cases(fits):
    typical = fits["tt"]
    cases = [Case(f"{name}_fit", fits[name]) for name in FIT_CORNERS]
    cases += [
        Case("step_upper_nearer", search_cases.step_model(typical, 1.0 / 3.0)),
        Case("step_lower_nearer", search_cases.step_model(typical, 2.0 / 3.0)),
        Case("beyond_fast_end", search_cases.fast_end_model(typical)),
        Case("beyond_slow_end", search_cases.slow_end_model(typical)),
        Case("start_while_busy", typical, busy_ns=BUSY_NS),
        Case("reset_mid_search", typical, reset_ns=RESET_NS),
        Case("unrelated_phase", typical, enable_ns=ENABLE_NS),
    ]
    return cases


# ---------------------------------------------------------------------------
# Simulation and checks
# ---------------------------------------------------------------------------

def simulate(case, folder):
    binary = folder / f"{case.name}.vvp"
    overrides = case.parameters.iverilog_overrides(TOP) + [
        f"-P{TOP}.ENABLE_NS={case.enable_ns:.9e}",
        f"-P{TOP}.BUSY_START_NS={case.busy_ns:.9e}",
        f"-P{TOP}.RESET_NS={case.reset_ns:.9e}"]
    compile_log = folder / f"{case.name}.compile.log"
    with open(compile_log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(binary), *overrides,
                                 *map(str, SOURCES)], stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed on case {case.name}, see {compile_log}")

    log = folder / f"{case.name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "FATAL" in text.upper():
        raise RuntimeError(f"vvp failed on case {case.name}, see {log}")
    return logic_logs.read_search_log(text)


def check(case, found):
    """Reasons that the case failed, none when it passed."""
    frequencies = [case.parameters.frequency(code) for code in range(search_reference.CODES)]
    allowed = search_reference.expected_outcomes(frequencies)
    result = found["result"]
    misses = []
    if result["done"] != 1:
        misses.append("done low at the end")
    if Outcome(result["trim"], bool(result["fail"])) not in allowed:
        misses.append("code or fail off")
    if result["done_drops"] != 0:
        misses.append("done fell without a start")

    if case.busy_ns:
        busy = found.get("busy")
        if busy is None:
            misses.append("no busy line")
        elif busy["trim_after"] != busy["trim_before"] or busy["done"] != 0:
            misses.append("second start disturbed the search")

    if case.reset_ns:
        reset = found.get("in_reset")
        if reset is None:
            misses.append("no in_reset line")
        elif (reset["trim"], reset["done"], reset["fail"]) != (0, 0, 0):
            misses.append("outputs not at reset values in reset")

    if case.enable_ns:
        for outcome in allowed:
            ratio = case.parameters.period(outcome.code) / (REF_NS * 1e-9)
            fraction = search_reference.simple_fraction(ratio)
            if fraction is not None:
                misses.append(f"code {outcome.code} period is {fraction} of the reference")

    expected = ", ".join(f"{outcome.code}{' fail' if outcome.fail else ''}"
                         for outcome in sorted(allowed, key=lambda item: item.code))
    summary = (f"trim {result['trim']:3d} fail {result['fail']} done {result['done']}, "
               f"expected {expected}")
    return misses, summary


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    fits = fit_models(folder)
    simulations = folder / "logic"
    simulations.mkdir(exist_ok=True)

    failures = 0
    for case in build_cases(fits):
        misses, summary = check(case, simulate(case, simulations))
        failures += bool(misses)
        verdict = "pass" if not misses else "FAIL (" + "; ".join(misses) + ")"
        print(f"case {case.name:18s} {summary}  {verdict}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
