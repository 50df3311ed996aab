# ---------------------------------------------------------------------------
# test_core_minutes.py  core-minutes table of a whole run
# ---------------------------------------------------------------------------
import importlib.util
import json
import os
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "core_minutes", Path(__file__).resolve().parent.parent / "tools" / "core_minutes.py")
core_minutes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_minutes)


def timed_file(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (seconds, seconds))


def run_folder(root, start, length):
    timed_file(root / "deck.sp", start)
    timed_file(root / "sub" / "run.log", start + length)


def whole_run(tmp_path, faults=True):
    build = tmp_path / "bugle_tick"
    run_folder(build / "spec" / "osc" / "tt_0C", 1000, 120)
    run_folder(build / "spec" / "osc" / "tt_85C", 1000, 60)
    run_folder(build / "spec" / "flow" / "run", 1000, 30)
    run_folder(build / "spec" / "logic" / "run", 1000, 100)
    run_folder(build / "spec" / "logic" / "run" / "fit_tt", 1000, 50)
    run_folder(build / "spec" / "logic" / "run" / "fit_ss_cold", 1000, 70)
    checks = {"spec": {"seconds": 600}}
    if faults:
        fault = build / "faults" / "window"
        timed_file(fault / "patch.log.cmd", 2000)
        timed_file(fault / "patch.log", 2001)
        timed_file(fault / "build.log.cmd", 2001)
        timed_file(fault / "build.log", 2011)
        run_folder(fault / "run" / "spec" / "logic" / "run", 2011, 300)
        checks["faults"] = {"seconds": 310}
    (build / "report.json").write_text(json.dumps({"checks": checks}))
    return build


def test_table_sums_run_folders(tmp_path):
    text = core_minutes.table(whole_run(tmp_path))
    lines = {line.split()[1]: line.split() for line in text.splitlines()[1:-2]}
    assert lines["osc"][2:] == ["2", "3.0", "2.0"]
    assert lines["flow"][2:] == ["1", "1.0", "1.0"]           # two threads
    assert lines["logic"][2:] == ["1", "2.5", "2.5"]          # fits side by side
    assert lines["window"][2:] == ["3", "5.2", "5.0"]         # patch, build and its run
    assert text.splitlines()[-2].split()[1:] == ["7", "11.7"]
    assert text.splitlines()[-1] == "wall: spec 10.0 min, faults 5.2 min"


def test_run_without_faults(tmp_path):
    text = core_minutes.table(whole_run(tmp_path, faults=False))
    assert text.splitlines()[-1] == "wall: spec 10.0 min"


@pytest.mark.parametrize("damage", ["report", "spec", "empty_bench", "seconds"])
def test_damaged_run_is_an_error(tmp_path, damage):
    build = whole_run(tmp_path)
    if damage == "report":
        (build / "report.json").unlink()
    elif damage == "spec":
        os.rename(build / "spec", build / "elsewhere")
    elif damage == "empty_bench":
        (build / "spec" / "noise").mkdir()
    else:
        (build / "report.json").write_text(json.dumps({"checks": {"spec": {}}}))
    with pytest.raises(core_minutes.ReadError):
        core_minutes.table(build)


def test_missing_folder_fails_on_the_command_line(tmp_path, capsys):
    assert core_minutes.main(["core_minutes.py", str(tmp_path / "none")]) == 1
    assert "no spec folder" in capsys.readouterr().err
