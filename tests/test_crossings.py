import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

INPUTS = [0.4, 0.4, 0.41, 0.60, 0.80, 1.00, 1.19]
IDEAL = [0, 205, 225, 614, 1024, 1434, 1823]


def test_printed_figures_are_read_and_meas_lines_left_out():
    text = ("fire_ns = 299.45\n"
            "overshoot_mv = -3.5\n"
            "tfire               =  1.2994e-06\n"
            "row fire_time, met: 299 ns\n")
    assert crossings.read_figures(text) == {"fire_ns": 299.45, "overshoot_mv": -3.5}


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.read_figures("fire_ns = 2o0\n")


def test_figure_printed_twice_fails():
    with pytest.raises(ValueError):
        crossings.read_figures("fire_ns = 250\nfire_ns = 260\n")


def write_run(folder, corner, codes):
    run = folder / "spec" / "convert" / corner
    run.mkdir(parents=True)
    frames = (f"frame {index} code {code} vin {vin}" for index, (code, vin) in enumerate(zip(codes, INPUTS)))
    (run / "run.log").write_text("\n".join(frames) + "\n")


@pytest.mark.parametrize("hot_shift, cold_shift", [(8, 0), (0, 8)])
def test_trim_from_27_c_moves_the_error_of_the_corner_that_drifted(tmp_path, hot_shift, cold_shift):
    write_run(tmp_path, "tt", IDEAL)
    write_run(tmp_path, "tt_cold", [code + cold_shift for code in IDEAL])
    write_run(tmp_path, "tt_hot", [code + hot_shift for code in IDEAL])
    rows, drift = crossings.trim_rows(tmp_path)
    errors = {corner: (own, reference) for corner, _, _, own, reference in rows}
    # eight dout steps of drift are 5 lsb with the 27 c trim and nothing with the corner's own
    assert errors["tt_hot"][1] == pytest.approx(errors["tt_hot"][0] + 5 * (hot_shift > 0), abs=0.3)
    assert errors["tt_cold"][1] == pytest.approx(errors["tt_cold"][0] + 5 * (cold_shift > 0), abs=0.3)
    # 8 steps of 0.488 mV over 125 degrees, rising with temperature when the hot corner moved up
    expected = (hot_shift - cold_shift) * 1000 / 2048 / 125
    assert drift == pytest.approx(expected, rel=1e-9)


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "tt", IDEAL)
    write_run(tmp_path, "tt_hot", IDEAL)
    with pytest.raises(OSError):
        crossings.trim_rows(tmp_path)
