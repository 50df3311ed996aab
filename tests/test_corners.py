# ---------------------------------------------------------------------------
# test_corners.py  corner header derivation checks
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from bugle_tick import MeasurementError
from bugle_tick import corners

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "bugle_tick.limits.toml"
KIT    = "/opt/pdk/sky130A/libs.tech/combined"


def header(process="tt", res="nom", cap="nom", rescap="res_typical__cap_typical",
           temp="27", vdd="1.8", title="* tt"):
    return "\n".join([
        title,
        ".param MC_MM_SWITCH=0",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
        f".include {KIT}/continuous/models_fet.spice",
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        ".option seed=1 reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".param vref=0.5",
        ""])


@pytest.fixture(scope="module")
def table():
    return corners.corner_table(LIMITS)


# ---------------------------------------------------------------------------
# Corner table
# ---------------------------------------------------------------------------

def test_table_holds_the_three_corners(table):
    assert sorted(table) == ["ff_hot", "ss_cold", "tt"]
    assert (table["ss_cold"].process, table["ss_cold"].res, table["ss_cold"].vdd,
            table["ss_cold"].temp) == ("ss", "high", 1.62, 0.0)
    assert (table["tt"].res, table["tt"].cap) == ("typ", "typ")
    assert table["ff_hot"].params == {"vref": 0.5}


@pytest.mark.parametrize("text", [
    "not toml [",
    "kind = 'models'\n",
    "[[corner]]\nname = 'x'\nprocess = 'tt'\ntemp = 27\n",
    "[[corner]]\nname = 'x'\nprocess = 'tt'\nvdd = 1.8\ntemp = 27\nres = 'medium'\n",
], ids=["garbled", "no corners", "no vdd", "unknown res"])
def test_table_rejects(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        corners.corner_table(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        corners.corner_table(tmp_path / "none.toml")


# ---------------------------------------------------------------------------
# Header exchange
# ---------------------------------------------------------------------------

def test_typical_to_slow_cold_as_signoff_writes_it(table):
    derived = corners.derive_header(header(), table["tt"], table["ss_cold"])
    assert derived == header(process="ss", res="high", cap="high", rescap="res_high__cap_high",
                             temp="0", vdd="1.62", title="* ss_cold")


def test_typical_to_fast_hot(table):
    derived = corners.derive_header(header(), table["tt"], table["ff_hot"])
    assert derived == header(process="ff", res="low", cap="low", rescap="res_low__cap_low",
                             temp="85", vdd="1.98", title="* ff_hot")


def test_round_trip_and_identity(table):
    slow = corners.derive_header(header(), table["tt"], table["ss_cold"])
    assert corners.derive_header(slow, table["ss_cold"], table["tt"]) == header()
    assert corners.derive_header(header(), table["tt"], table["tt"]) == header()


@pytest.mark.parametrize("drop", [".temp", ".param vdd", ".param vref", "parameters_res_",
                                  "specialized_cells", "__lin.spice"])
def test_missing_line_fails(table, drop):
    text = "\n".join(line for line in header().splitlines() if drop not in line)
    with pytest.raises(MeasurementError):
        corners.derive_header(text, table["tt"], table["ss_cold"])


def test_header_of_another_corner_fails(table):
    with pytest.raises(MeasurementError, match="not corner tt"):
        corners.derive_header(header(temp="85"), table["tt"], table["ss_cold"])
    with pytest.raises(MeasurementError, match="not corner tt"):
        corners.derive_header(header(process="ff"), table["tt"], table["ss_cold"])


def test_doubled_line_fails(table):
    text = header() + ".temp 27\n"
    with pytest.raises(MeasurementError, match="2 lines"):
        corners.derive_header(text, table["tt"], table["ss_cold"])


def test_parameters_must_match(table):
    other = corners.Corner(name="x", process="ss", vdd=1.62, temp=0, params={})
    with pytest.raises(MeasurementError):
        corners.derive_header(header(), table["tt"], other)
