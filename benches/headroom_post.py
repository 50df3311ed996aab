# ---------------------------------------------------------------------------
# headroom_post.py  core pair and TC device margins by net
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from bugle_tick import netlist  # noqa: E402

CODES    = ("0", "127")
INSTANCE = "xcore"

folder = Path(os.environ["SIGNOFF_DIR"])
# the deck may carry bt_core itself while the core is simulated from its leaves
text = (folder / "cells.spice").read_text() + (folder / "run.sp").read_text()
found = netlist.devices(text, "bt_core", INSTANCE)
log = (folder / "run.log").read_text(errors="replace")
tables = netlist.read_show(log, "headroom_code")
blocks = [float(value) for value in re.findall(r"^margin_blocks_mv = (\S+)$", log, re.M)]
if len(blocks) != len(CODES):
    raise SystemExit(f"headroom_post: {len(blocks)} margin_blocks_mv lines, expected {len(CODES)}")
missing = [code for code in CODES if code not in tables]
if missing:
    raise SystemExit(f"headroom_post: no show table for codes {', '.join(missing)}")

# pairs by their common source
pairs = {
    "ota": netlist.find(found, "sky130_fd_pr__pfet_01v8", source="itail"),
    "tc":  netlist.find(found, "sky130_fd_pr__pfet_01v8", source="itc"),
}
tc_device = netlist.find(found, "sky130_fd_pr__nfet_01v8_lvt", gate=f"{INSTANCE}.vtc", source="vss")

# mirror and comparator margins come from the deck, one line per code
for code, block_margin in zip(CODES, blocks):
    table = tables[code]
    worst = block_margin / 1e3
    for name, devices in pairs.items():
        margin = min(abs(point["vds"]) - abs(point["vdsat"])
                     for point in (netlist.operating_point(table, device) for device in devices))
        print(f"margin_{name}_pair_mv = {margin * 1e3:.4f}")
        worst = min(worst, margin)
    print(f"margin_mv = {worst * 1e3:.4f}")

# triode margin where the TC device carries most of V_R
points = [netlist.operating_point(tables["127"], device, source="vss") for device in tc_device]
margin = min(point["vgs"] - point["vth"] - 2 * point["vds"] for point in points)
print(f"tc_margin_mv = {margin * 1e3:.4f}")
