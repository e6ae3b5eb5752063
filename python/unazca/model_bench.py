import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from unazca import convert_report, spectrum, tester, trim
from unazca.testmode_bench import inline

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITANCE = 1e-12
SAMPLE_RATE = 50e3
SINE_SAMPLES = 4096
SINE_TARGET = 1e3
SINE_LOW, SINE_HIGH = 0.4, 1.2
SEED = 1

# ngspice may carry a circuit's options into the next one of the session, so the converter runs first,
# before the stage deck sets its reltol and trtol, and the noise deck last, since it takes the sparse solver
CONVERTER = ROOT / "benches" / "convert.sp"
PARTS = [ROOT / "benches" / "model" / "stage.sp", ROOT / "benches" / "model" / "comparators.sp",
         ROOT / "benches" / "model" / "feedback.sp", ROOT / "benches" / "model" / "noise.sp"]
UNPACED = ("feedback", "noise")
DC_INPUT = re.compile(r"^let vin_frame\[(\d+)\] = (\S+)\s*$", re.MULTILINE)

MODEL_SOURCES = [ROOT / "model" / "unazca_model.sv", ROOT / "rtl" / "unazca_ctrl.sv",
                 ROOT / "model" / "unazca_model_run.sv"]

STEP = re.compile(r"^\.param step_max = (\S+)n$", re.MULTILINE)
POINT = re.compile(r"^point ([ab]) (\d+) (\S+) (\S+) (\S+)\s*$")
THRESHOLD = re.compile(r"^threshold (\w+) = (\S+)\s*$")
NOISE = re.compile(r"^noise (output_rms|gain) = (\S+)\s*$")
FEEDBACK = re.compile(r"^feedback factor = (\S+)\s*$")
STAGE_POINTS = 6
THRESHOLDS = ("thi_a", "tlo_a", "thi_b", "tlo_b")
NOISES = ("noise_detector_a", "noise_detector_b", "noise_sample")


def part_deck(deck, header, netlist, folder, step_scale=1.0):
    """The bench deck with the corner's header and netlist after its title line, its step limit scaled."""
    title = deck.read_text().partition("\n")[0]
    path = folder / f"{deck.stem}.cir"
    text = inline(deck, folder).partition("\n")[2]
    text, found = STEP.subn(lambda match: f".param step_max = {float(match[1]) * step_scale:g}n", text)
    if found != 1 and deck.stem not in UNPACED:
        raise ValueError(f"{deck.name} sets its step limit {found} times")
    path.write_text("\n".join([title, f".include {header}", f".include {netlist}", text]) + "\n")
    return path.name


def master_deck(names):
    lines = ["unazca model: block runs for the model's parameters", ".control"]
    for name in names:
        lines += [f"source {name}", "remcirc"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def _value(text, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} {text!r} is not finite")
    return value


def dc_inputs(deck_text):
    """The five dc inputs of the converter deck, after its discarded frame and its trim frame."""
    found = {int(index): _value(value, f"vin_frame[{index}]") for index, value in DC_INPUT.findall(deck_text)}
    if sorted(found) != list(range(convert_report.FRAMES)):
        raise ValueError(f"the converter deck sets frames {sorted(found)}, not 0 to {convert_report.FRAMES - 1}")
    return [found[index] for index in range(convert_report.FIRST_INPUT_FRAME, convert_report.FRAMES)]


def parse(text, converter=True):
    """Stage points, comparator thresholds, the .noise estimate and, with the converter, its frames."""
    points = {"a": {}, "b": {}}
    thresholds, noise, feedback = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if match := POINT.match(line):
            stage, index = match[1], int(match[2])
            if index in points[stage]:
                raise ValueError(f"stage {stage} point {index} is reported twice")
            decision = _value(match[3], "decision")
            if decision not in tester.DECISIONS:
                raise ValueError(f"stage {stage} point {index} has decision {match[3]}")
            points[stage][index] = (int(decision), _value(match[4], "input"), _value(match[5], "output"))
        elif match := THRESHOLD.match(line):
            if match[1] in thresholds:
                raise ValueError(f"threshold {match[1]} is reported twice")
            thresholds[match[1]] = _value(match[2], match[1])
        elif match := NOISE.match(line):
            if match[1] in noise:
                raise ValueError(f"the .noise {match[1]} is reported twice")
            noise[match[1]] = _value(match[2], f".noise {match[1]}")
        elif match := FEEDBACK.match(line):
            feedback.append(_value(match[1], "the summing node's factor"))
    for stage, found in points.items():
        if sorted(found) != list(range(STAGE_POINTS)):
            raise ValueError(f"stage {stage} reported points {sorted(found)}, not 0 to {STAGE_POINTS - 1}")
    missing = [name for name in THRESHOLDS if name not in thresholds]
    if missing:
        raise ValueError(f"thresholds {missing} are missing")
    if sorted(noise) != ["gain", "output_rms"] or not (noise["gain"] > 0 and noise["output_rms"] > 0):
        raise ValueError("the log has no positive .noise output and gain")
    if len(feedback) != 1:
        raise ValueError(f"the summing node's factor is reported {len(feedback)} times")
    if not feedback[0] > 1:
        raise ValueError(f"the summing node's factor {feedback[0]} is not above one")
    frames = convert_report.read_frames(text) if converter else None
    return {"points": {stage: [found[index] for index in range(STAGE_POINTS)] for stage, found in points.items()},
            "thresholds": thresholds, "noise_v": noise["output_rms"] / noise["gain"], "feedback": feedback[0],
            "frames": frames}


def parameters(found, temperature):
    """The model's parameter file, every value from the runs at this corner."""
    values = {"vrefp": 1.3, "vcm": tester.VCM, "vrefn": 0.3}
    for stage in "ab":
        fitted = tester.fit(found["points"][stage])
        values |= {f"gain_{stage}": fitted.gain, f"step_{stage}": fitted.step, f"offset_{stage}": fitted.offset}
        values |= {f"{name}_{stage}": found["thresholds"][f"{name}_{stage}"] for name in ("thi", "tlo")}
        values[f"noise_detector_{stage}"] = found["noise_v"]
        values[f"feedback_{stage}"] = found["feedback"]
    values["noise_sample"] = math.sqrt(BOLTZMANN * (temperature + 273.15) / SAMPLING_CAPACITANCE)
    values["seed"] = SEED
    return values


def write_parameters(values, path):
    path.write_text("".join(f"{name} {value:.9g}\n" if name != "seed" else f"{name} {value}\n"
                            for name, value in values.items()))


def run_model(vvp, folder, name, parameter_file, inputs):
    """Codes of the model for one input per frame, in order."""
    input_file, code_file = folder / f"{name}.inputs", folder / f"{name}.codes"
    input_file.write_text("".join(f"{value:.9f}\n" for value in inputs))
    code_file.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["vvp", "-n", str(vvp), f"+params={parameter_file}", f"+inputs={input_file}",
                               f"+codes={code_file}"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise RuntimeError(f"the model run {name} exited with {code}, see {name}.log")
    return read_codes(code_file.read_text(), len(inputs))


def read_codes(text, count):
    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        if not re.fullmatch(r"\s*\d+\s*", line):
            raise ValueError(f"code line {number} reads {line!r}")
        codes.append(trim._dout(int(line), f"code {number}"))
    if len(codes) != count:
        raise ValueError(f"{len(codes)} codes for {count} inputs")
    return codes


def code_mismatch_lsb(model_codes, transistor_codes):
    """Worst |model code - transistor code| before trim, in LSB of 0.78 mV."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise ValueError("the model and the transistors converted different inputs")
    return max(abs(trim._dout(m) - trim._dout(t)) for m, t in zip(model_codes, transistor_codes)) * trim.CODE_SCALE


def sine_sndr_db(codes, cycles):
    """SNDR of the trimmed codes; the first code is the 0.4 V trim reading."""
    reference, readings = codes[0], codes[1:]
    return spectrum.sndr_db([trim.trimmed_code(code, reference) for code in readings], cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's block runs, its sine and its dc codes")
    parser.add_argument("--transistors", action="store_true",
                        help="convert the five dc inputs on transistors too, and print code_mismatch_lsb")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # the step limits can be scaled from the environment, to show that the figures have converged
    step_scale = float(os.environ.get("MODEL_STEP_SCALE", "1"))
    if not 0 < step_scale <= 1:
        raise ValueError(f"step scale {step_scale} is not in (0, 1]")
    decks = [CONVERTER] * args.transistors + PARTS
    names = [part_deck(deck, header, netlist, folder, step_scale) for deck in decks]
    (folder / "model.sp").write_text(master_deck(names))
    # the converter's pauses write notes to stderr, which can cut the frame lines in a shared file
    with open(folder / "model.log", "w") as log, open(folder / "model.err", "w") as notes:
        code = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, stdout=log, stderr=notes).returncode
    text = (folder / "model.log").read_text()
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code}, see model.log and model.err")
    found = parse(text, converter=args.transistors)
    seconds = convert_report.analysis_seconds(text)

    values = parameters(found, temperature)
    write_parameters(values, folder / "model.params")

    # ngspice's devices are silent in a transient, so the model meets the transistors without its noise
    quiet = values | {name: 0.0 for name in NOISES}
    write_parameters(quiet, folder / "model_quiet.params")
    for name, value in values.items():
        print(f"parameter {name} {value:.6g}")
    print(f"noise_estimate_uv = {found['noise_v'] * 1e6:.2f}")
    print("the detector noise in the model is a .noise estimate")

    vvp = folder / "unazca_model.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, MODEL_SOURCES)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed: {built.stdout}{built.stderr}")

    inputs = dc_inputs(CONVERTER.read_text())
    model = run_model(vvp, folder, "dc", folder / "model_quiet.params", inputs)
    if args.transistors:
        indices = range(convert_report.FIRST_INPUT_FRAME, convert_report.FRAMES)
        frames = found["frames"]
        if any(abs(frames[index][1] - vin) > 1e-9 for index, vin in zip(indices, inputs)):
            raise ValueError("the converter's log and its deck give different dc inputs")
        transistor = [int(frames[index][0]) for index in indices]
        for vin, model_code, transistor_code in zip(inputs, model, transistor):
            print(f"dc {vin:.3f} V: model {model_code}, transistors {transistor_code}")
        print(f"code_mismatch_lsb = {code_mismatch_lsb(model, transistor):.4f}")
        print("the model meets the transistors with its noise sources at zero")
    else:
        for vin, model_code in zip(inputs, model):
            print(f"dc {vin:.3f} V: model {model_code}")
        print("no transistor conversions in this run, so no code_mismatch_lsb: make model runs them")

    cycles, frequency = spectrum.coherent_frequency(SAMPLE_RATE, SINE_SAMPLES, SINE_TARGET)
    sine = [trim.TRIM_INPUT] + list(spectrum.sine_inputs(SINE_SAMPLES, cycles, SINE_LOW, SINE_HIGH))
    codes = run_model(vvp, folder, "sine", folder / "model.params", sine)
    print(f"sine {frequency:.2f} Hz, {cycles} cycles in {SINE_SAMPLES} samples at {SAMPLE_RATE / 1e3:g} kS/s")
    print(f"sndr_db = {sine_sndr_db(codes, cycles):.3f}")
    print(f"step_scale = {step_scale:g}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
