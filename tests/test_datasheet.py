import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet.py"
spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

ROWS = {"offset": {"name": "offset", "min": -80, "max": 80, "unit": "mV"},
        "stage_gain": {"name": "stage_gain", "max": 0.2, "unit": "%"}}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def cells(lines, name):
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 6]]


def test_least_typical_and_greatest_over_corners(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "offset,tt,63.1,mV,schematic\noffset,ss_cold,49.4,mV,schematic\noffset,ff_hot,70.9,mV,schematic\n"
                 "stage_gain,tt sample 1,0.15,%,schematic\nstage_gain,tt sample 2,0.09,%,schematic\n"
                 "stage_gain,ff_hot sample 1,0.18,%,schematic\n")
    lines = datasheet.table(ROWS, datasheet.read_values([path]))
    assert cells(lines, "offset") == ["-80 to 80", "49.4", "63.1", "70.9", "mV"]
    assert cells(lines, "stage_gain") == ["at most 0.2", "0.09", "0.09 to 0.15", "0.18", "%"]


def test_negative_values_keep_their_sign(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\noffset,tt,-12.5,mV,schematic\noffset,ff_hot,3,mV,schematic\n")
    lines = datasheet.table(ROWS, datasheet.read_values([path]))
    assert cells(lines, "offset")[1:4] == ["-12.5", "-12.5", "3"]


def test_row_without_values_says_so(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\noffset,tt,1,mV,schematic\n")
    lines = datasheet.table(ROWS, datasheet.read_values([path]))
    assert cells(lines, "stage_gain")[1] == "not run"


@pytest.mark.parametrize("text", ["row,where,value\noffset,tt,1\n", "row,where,value,unit\noffset,tt,nan,mV\n",
                                  "row,where,value,unit\noffset,tt,abc,mV\n", ""])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(ValueError):
        datasheet.read_values([write(tmp_path, text)])
