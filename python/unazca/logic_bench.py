import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = ["model/unazca_model.sv", "rtl/unazca_ctrl.sv"]
PARAMS = "tests/cases/model_ideal.params"
TIMEOUT_S = 300

# bench top, its file, the figures that it prints, and the count that shows it did its work;
# failures from both benches add up
BENCHES = [
    ("unazca_ctrl_tb", "benches/logic/unazca_ctrl_tb.sv", ("failures",), "checks"),
    ("unazca_reset_tb", "benches/logic/unazca_reset_tb.sv", ("reset_unknowns", "failures"), "points"),
]


def count(text, name):
    """The one count printed as 'name = N' in a bench's output."""
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the bench printed {name} {len(found)} times")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ValueError(f"{name} = {value} is not a count")
    return int(value)


def figures(outputs):
    """The figures from each bench's output, in the order of BENCHES."""
    if len(outputs) != len(BENCHES):
        raise ValueError(f"{len(outputs)} outputs for {len(BENCHES)} benches")
    result = {}
    for (top, _, names, work), text in zip(BENCHES, outputs):
        if re.search(r"^(FATAL|ERROR|VVP error)", text, re.MULTILINE):
            raise ValueError(f"{top} stopped with an error")
        if count(text, work) == 0:
            raise ValueError(f"{top} made no check")
        for name in names:
            result[name] = result.get(name, 0) + count(text, name)
    return result


def run(top, bench, folder):
    image = folder / f"{top}.vvp"
    with open(folder / f"{top}.log", "w") as log:
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *SOURCES, bench]
        if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S).returncode != 0:
            raise RuntimeError(f"iverilog failed on {top}, see {top}.log")
        command = ["vvp", "-n", str(image), f"+params={PARAMS}"]
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                timeout=TIMEOUT_S)
        log.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode} on {top}, see {top}.log")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for path in [*SOURCES, PARAMS, *(bench for _, bench, _, _ in BENCHES)]:
        if not Path(path).is_file():
            raise OSError(f"{path} is missing")
    outputs = []
    for top, bench, _, _ in BENCHES:
        text = run(top, bench, folder)
        outputs.append(text)
        # each failed check, without the bench's counts and its closing line
        for line in text.splitlines():
            if " = " not in line and "$finish" not in line:
                print(line)
    for name, value in figures(outputs).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
