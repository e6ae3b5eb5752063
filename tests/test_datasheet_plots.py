import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "datasheet_plots.py"
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)

case_spec = importlib.util.spec_from_file_location("plot_cases", CASES / "plot_cases.py")
plot_cases = importlib.util.module_from_spec(case_spec)
case_spec.loader.exec_module(plot_cases)


def run(*arguments):
    return datasheet_plots.main([str(argument) for argument in arguments])


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


@pytest.mark.parametrize("plot, case", [("spectrum", "plot_codes.txt"), ("residue", "plot_residue.txt"),
                                        ("firing", "plot_firing.txt")])
def test_plot_of_each_case(tmp_path, plot, case):
    output = tmp_path / f"{plot}.png"
    result = subprocess.run([sys.executable, str(SCRIPT), plot, str(CASES / case), str(output)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert png_size(output) == (640, 360)


def test_cases_match_their_generator(tmp_path):
    plot_cases.main(tmp_path)
    for name in ("plot_codes.txt", "plot_residue.txt", "plot_firing.txt"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


def test_single_scale_wrdata_with_names(tmp_path):
    table = datasheet_plots.read_table(CASES / "plot_firing.txt")[:, [0, 1, 3, 5]]
    path = tmp_path / "firing.txt"
    path.write_text("time v(outa) v(xa) v(deta)\n" + "".join(" ".join(map(str, row)) + "\n" for row in table))
    assert run("firing", path, tmp_path / "firing.png") == 0
    assert png_size(tmp_path / "firing.png") == (640, 360)


def test_firing_time_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert datasheet_plots.firing_time(time, np.array([0.0, 0.0, 1.8, 1.8])) == pytest.approx(1.5)
    assert datasheet_plots.firing_time(time, np.array([0.2, 0.45, 1.8, 1.8])) == pytest.approx(1 + 0.55 / 1.35)
    assert datasheet_plots.firing_time(time, np.array([1.8, 1.8, 1.8, 0.0])) == pytest.approx(2.5)


def test_firing_of_the_case_follows_its_crossing():
    table = datasheet_plots.read_table(CASES / "plot_firing.txt")
    fire = datasheet_plots.firing_time(table[:, 0] * 1e9, table[:, 5])
    assert fire == pytest.approx(15 + 1200 / 3.4 + 10 + 1, abs=0.5)


@pytest.mark.parametrize("detector", [[0.0, 0.0, 0.0, 0.0], [0.9, 0.0, 1.8, 1.8]])
def test_detector_that_never_fires_fails(detector):
    with pytest.raises(ValueError):
        datasheet_plots.firing_time(np.arange(4.0), np.array(detector))


def test_ideal_residue_known_answers():
    assert [datasheet_plots.ideal_decision(vin) for vin in (0.6, 0.8, 0.95)] == [-1, 0, 1]
    assert datasheet_plots.ideal_residue(0.5, -1) == pytest.approx(0.7)
    assert datasheet_plots.ideal_residue(0.75, 0) == pytest.approx(0.7)
    assert datasheet_plots.ideal_residue(1.0, 1) == pytest.approx(0.7)


GARBLED = {
    "spectrum": ["512\n" * 4000 + "5l2\n" + "512\n" * 95, "512\n" * 100, ""],
    "residue": ["0.5 0.7 0.1\n0.6 0.9 0.1\n", "0.5 0.7\n0.6\n", "0.5 0.7\n", "0.5 nan\n0.6 0.9\n", "0.5 0.7\n0.6 O.9\n"],
    "firing": ["0 0 0 0 0\n1e-9 0 0 0 0\n", "0 0 0.2 0\n1e-9 0.1 0.3 0\n2e-9 0.2 0.4 0\n",
               "0 0 0 0.2 0 0\n1e-9 0 2e-9 0.3 1e-9 1.8\n", "1e-9 0 0.2 0\n0 0.1 0.3 1.8\n", "time v(a) v(b) v(c)\n"],
}


@pytest.mark.parametrize("plot, text", [(plot, text) for plot, texts in GARBLED.items() for text in texts])
def test_garbled_input_fails(tmp_path, capsys, plot, text):
    path, output = tmp_path / "input.txt", tmp_path / "plot.png"
    path.write_text(text)
    assert run(plot, path, output) == 1
    assert "datasheet_plots:" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("plot", ["spectrum", "residue", "firing"])
def test_missing_input_fails(tmp_path, plot):
    assert run(plot, tmp_path / "none.txt", tmp_path / "plot.png") == 1
    assert not (tmp_path / "plot.png").exists()


def test_wrong_signal_bin_fails(tmp_path):
    assert run("spectrum", "--cycles", 81, CASES / "plot_codes.txt", tmp_path / "plot.png") == 1
    assert not (tmp_path / "plot.png").exists()


def test_transfer_from_model_parameters(tmp_path):
    params = CASES / "model_ideal.params"
    log = tmp_path / "model.log"
    log.write_text("point a 0 0 0.735 0.70\npoint a 1 1 1.165 1.06\npoint b 0 0 0.7 0.63\n")
    output = tmp_path / "transfer.png"
    assert datasheet_plots.main(["transfer", "--points", str(log), str(params), str(output)]) == 0
    assert output.stat().st_size > 1000


def test_model_residue_known_answers():
    values = {"vcm": 0.8, "vrefp": 1.3, "vrefn": 0.3, "gain_a": 2.0, "step_a": 0.5, "offset_a": 0.03,
              "thi_a": 0.9, "tlo_a": 0.65}
    vin = np.array([0.5, 0.75, 1.0])
    assert datasheet_plots.model_residue(vin, values, "a") == pytest.approx([0.73, 0.73, 0.73])
    values["gain_a"] = 2.002
    assert datasheet_plots.model_residue(np.array([1.0]), values, "a")[0] == pytest.approx(0.7304)


def test_transfer_without_a_parameter_fails(tmp_path):
    params = tmp_path / "bad.params"
    params.write_text("vcm 0.8\ngain_a 2\n")
    assert datasheet_plots.main(["transfer", str(params), str(tmp_path / "x.png")]) == 1
