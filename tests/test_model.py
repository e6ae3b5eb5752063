import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
SOURCES = ["model/unazca_model.sv", "rtl/unazca_ctrl.sv", "model/unazca_model_run.sv"]
VCM = 0.8
OFFSET = 0.03
STEP_V = 1.0 / 2048


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "unazca_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *(str(ROOT / name) for name in SOURCES)], check=True)
    return path


def convert(image, folder, levels, params=IDEAL):
    inputs = folder / "inputs.txt"
    codes = folder / "codes.txt"
    inputs.write_text("".join(f"{level:.9f}\n" for level in levels))
    result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+inputs={inputs}", f"+codes={codes}"],
                            capture_output=True, text=True, timeout=120)
    return result, codes


def stage_code(level):
    code, residue = 1024, level
    for position in range(1, 11):
        decision = 1 if residue > 0.90 else -1 if residue < 0.65 else 0
        code += decision * 2 ** (10 - position)
        residue = VCM + 2 * (residue - VCM) - decision * 0.5 + OFFSET
    return code


def test_ideal_ramp(image, tmp_path):
    levels = [0.4 + 0.8 * (index + 0.5) / 300 for index in range(300)]
    result, codes = convert(image, tmp_path, levels)
    assert result.returncode == 0, result.stdout
    codes = [int(line) for line in codes.read_text().split()]
    assert len(codes) == len(levels)
    assert codes == [stage_code(level) for level in levels]
    assert all(later >= earlier for earlier, later in zip(codes, codes[1:]))

    # the overshoot of every residue refers to the input as offset, less the last stage's share
    for level, code in zip(levels, codes):
        assert abs(code - 1024 - (level - VCM + OFFSET * (1 - 2 ** -9)) / STEP_V) <= 1


def test_codes_follow_input_order(image, tmp_path):
    result, codes = convert(image, tmp_path, [1.1, 0.5])
    assert result.returncode == 0, result.stdout
    assert [int(line) for line in codes.read_text().split()] == [stage_code(1.1), stage_code(0.5)]


@pytest.mark.parametrize("change", [
    ("seed 1\n", ""),
    ("gain_b 2.0\n", "gain_b 2.0x\n"),
    ("tlo_a 0.65\n", "tlo_a\n"),
    ("vcm 0.8\n", "vcm 0.8\nvcm 0.8\n"),
    ("vcm 0.8\n", "vcm 0.8\nvcom 0.8\n"),
    ("seed 1\n", "seed 1.5\n"),
])
def test_bad_parameter_file_stops_the_run(image, tmp_path, change):
    params = tmp_path / "bad.params"
    text = IDEAL.read_text()
    assert change[0] in text
    params.write_text(text.replace(change[0], change[1]))
    result, codes = convert(image, tmp_path, [0.8], params)
    assert result.returncode != 0
    assert "FATAL" in result.stdout


def test_garbled_input_stops_the_run(image, tmp_path):
    inputs = tmp_path / "inputs.txt"
    inputs.write_text("0.8\nhalf\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+params={IDEAL}", f"+inputs={inputs}",
                             f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def test_missing_code_stops_the_run(tmp_path):
    # a controller that never strobes DRDY leaves every code missing
    rtl = tmp_path / "unazca_ctrl.sv"
    rtl.write_text((ROOT / "rtl" / "unazca_ctrl.sv").read_text().replace("DRDY <= 1'b1;", "DRDY <= 1'b0;"))
    image = tmp_path / "broken.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / SOURCES[0]), str(rtl), str(ROOT / SOURCES[2])],
                   check=True)
    result, _ = convert(image, tmp_path, [0.8, 0.9])
    assert result.returncode != 0
    assert "0 of 2 codes" in result.stdout


def copy_project(folder):
    for name in ["model", "rtl", "benches/logic", "tests/cases"]:
        shutil.copytree(ROOT / name, folder / name)


def run_bench(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "unazca.logic_bench"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_logic_bench_passes_on_the_design(tmp_path):
    copy_project(tmp_path)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["failures = 0", "reset_unknowns = 0"]


@pytest.mark.parametrize("path, old, new", [
    ("tests/cases/model_ideal.params", "seed 1\n", ""),
    ("rtl/unazca_ctrl.sv", "endmodule", ""),
])
def test_logic_bench_fails_without_figures(tmp_path, path, old, new):
    copy_project(tmp_path)
    target = tmp_path / path
    target.write_text(target.read_text().replace(old, new))
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "reset_unknowns =" not in result.stdout


@pytest.mark.parametrize("name", ["noise_sample", "noise_detector_a"])
def test_noise_has_its_rms_and_repeats(image, tmp_path, name):
    # 1 mV at every stage refers to the input as 1 mV times sqrt(4/3), or 2.37 codes
    text = IDEAL.read_text().replace(f"{name} 0\n", f"{name} 1e-3\n")
    if name == "noise_detector_a":
        text = text.replace("noise_detector_b 0\n", "noise_detector_b 1e-3\n")
    runs = []
    for seed in (1, 1, 2):
        params = tmp_path / f"noise{seed}.params"
        params.write_text(text.replace("seed 1\n", f"seed {seed}\n"))
        result, codes = convert(image, tmp_path, [0.8037] * 400, params)
        assert result.returncode == 0, result.stdout
        runs.append([int(line) for line in codes.read_text().split()])
    mean = sum(runs[0]) / len(runs[0])
    rms = (sum((code - mean) ** 2 for code in runs[0]) / len(runs[0])) ** 0.5
    assert 2.0 < rms < 2.8
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]


def stage_pair_code(level, stages, vcm=VCM, vrefp=1.3, vrefn=0.32):
    code, residue = 1024, level
    for position in range(1, 11):
        gain, step, offset, upper, lower = stages[(position - 1) % 2]
        decision = 1 if residue > upper else -1 if residue < lower else 0
        code += decision * 2 ** (10 - position)
        dac = step if decision > 0 else -step * (vcm - vrefn) / (vrefp - vcm) if decision < 0 else 0
        residue = vcm + gain * (residue - vcm) - dac + offset
    return code


def test_each_stage_takes_its_own_parameters(image, tmp_path):
    # stage A makes the odd decisions, stage B the even ones
    stages = [(1.98, 0.49, 0.02, 0.92, 0.64), (2.01, 0.505, 0.04, 0.88, 0.67)]
    text = IDEAL.read_text().replace("vrefn 0.3\n", "vrefn 0.32\n")
    for suffix, (gain, step, offset, upper, lower) in zip("ab", stages):
        for name, value in [("gain", gain), ("step", step), ("offset", offset), ("thi", upper), ("tlo", lower)]:
            text = "\n".join(f"{name}_{suffix} {value}" if line.startswith(f"{name}_{suffix} ") else line
                             for line in text.splitlines()) + "\n"
    params = tmp_path / "stages.params"
    params.write_text(text)
    levels = [0.4 + 0.8 * (index + 0.37) / 97 for index in range(97)]
    result, codes = convert(image, tmp_path, levels, params)
    assert result.returncode == 0, result.stdout
    codes = [int(line) for line in codes.read_text().split()]
    assert codes == [stage_pair_code(level, stages) for level in levels]
    assert codes != [stage_pair_code(level, stages[::-1]) for level in levels]


def test_detector_noise_reaches_the_output_through_the_summing_nodes_factor(image, tmp_path):
    # with the factor doubled from 2 to 4 the same 1 mV at the summing node gives twice the codes' rms
    text = IDEAL.read_text().replace("noise_detector_a 0\n", "noise_detector_a 1e-3\n")
    text = text.replace("noise_detector_b 0\n", "noise_detector_b 1e-3\n")
    text = text.replace("feedback_a 2.0\n", "feedback_a 4.0\n").replace("feedback_b 2.0\n", "feedback_b 4.0\n")
    params = tmp_path / "factor.params"
    params.write_text(text)
    result, codes = convert(image, tmp_path, [0.8037] * 400, params)
    assert result.returncode == 0, result.stdout
    codes = [int(line) for line in codes.read_text().split()]
    mean = sum(codes) / len(codes)
    rms = (sum((code - mean) ** 2 for code in codes) / len(codes)) ** 0.5
    assert 4.0 < rms < 5.6


def test_factor_below_one_stops_the_run(image, tmp_path):
    params = tmp_path / "low.params"
    params.write_text(IDEAL.read_text().replace("feedback_b 2.0\n", "feedback_b 0.5\n"))
    result, _ = convert(image, tmp_path, [0.8], params)
    assert result.returncode != 0
