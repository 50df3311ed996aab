# ---------------------------------------------------------------------------
# reset.py  unknown trim search outputs after reset, in Icarus
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from bugle_tick import logic_logs  # noqa: E402

TOP         = "reset_tb"
SOURCES     = [ROOT / "rtl" / "bt_trim_search.sv", ROOT / "benches" / "reset_tb.sv"]
CHECKPOINTS = ["in_reset", "released"]
SCENARIOS   = {"known_inputs": 0, "start_and_osc_clk_x": 1}


def simulate(name, unknown_inputs, folder):
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(binary),
                                   f"-P{TOP}.UNKNOWN_INPUTS={unknown_inputs}", *map(str, SOURCES)],
                                  stdout=handle, stderr=subprocess.STDOUT)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {name}, see {log}")
    with open(log, "a") as handle:
        ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder,
                             stdout=handle, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise RuntimeError(f"vvp failed on {name}, see {log}")
    return logic_logs.read_unknown_bits(log.read_text(errors="replace"), CHECKPOINTS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    total = 0
    for name, unknown_inputs in SCENARIOS.items():
        bits = simulate(name, unknown_inputs, folder)
        total += sum(bits.values())
        print(f"{name:20s} " + ", ".join(f"{point} {count} unknown" for point, count in bits.items()))
    print(f"unknown_outputs = {total}")


if __name__ == "__main__":
    main()
