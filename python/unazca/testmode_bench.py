import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from unazca import tester

ROOT = Path(__file__).resolve().parents[2]
VCM = 0.8
STEP = 0.5
OVERSHOOT = 0.02
HALF_WIDTH = 0.2
STEPS = 13
MAX_STEP_NS = 2.0
FRAME_US = 2.0

# Each stop falls a quarter cycle after the rising edge that latches TDEC, so the force pins and
# VIN change 250 ns ahead of the falling edge that registers FORCE and every frame can be read.
# Stage A's residue is complete 2 ns before the end of its amplify phase, 752 ns before the stop.
FIRST_STOP_US = 9.25
RESIDUE_BEFORE_STOP_US = 0.752

# forced decision and force pins, two inputs each, then the comparator's own search
SEARCHES = [(-1, "0 vdd", 0.50), (-1, "0 vdd", 0.60), (0, "vdd 0", 0.75), (0, "vdd 0", 0.85),
            (1, "vdd vdd", 1.00), (1, "vdd vdd", 1.10), (0, "vdd 0", 0.80)]

RESULT = re.compile(r"^search (\d+) vin (\S+) d (\S+) lo (\S+) hi (\S+) moved_lo (\S+) moved_hi (\S+) residue (\S+)\s*$")


def design_residue(vin, decision):
    return VCM + 2 * (vin - VCM) - decision * STEP + OVERSHOOT


def inline(path, folder):
    """The file's text with its .include lines read in, since ngspice reads no $ROOT.

    ngspice lowers the case of a model's strings, so each d_cosim model is copied into the run folder
    under a lower-case name and named from there.
    """
    text = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            text.append(inline(Path(path).parent / match[1], folder))
            continue
        for model in re.findall(r'"\$ROOT/([^"]+)"', line):
            local = Path(model).name.lower()
            shutil.copyfile(ROOT / model, Path(folder) / local)
            line = line.replace(f'"$ROOT/{model}"', f'"./{local}"')
        text.append(line)
    return "\n".join(text)


def deck(header, netlist, vdd, folder, max_step_ns=MAX_STEP_NS, searches=None):
    searches = range(len(SEARCHES)) if searches is None else searches
    lines = ["unazca testmode: tester null search on vtest", f".include {header}", f".include {netlist}",
             inline(ROOT / "spice" / "unazca.spice", folder),
             f"vdd vdd 0 pwl(0 0 1u {vdd})",
             "vrefp refp_src 0 pwl(0 0 1u 1.3)", "vcm cm_src 0 pwl(0 0 1u 0.8)", "vrefn refn_src 0 pwl(0 0 1u 0.3)",
             "rrefp refp_src refp 100", "rcm cm_src cm 100", "rrefn refn_src refn 100",
             "crefp refp 0 100p", "ccm cm 0 100p", "crefn refn 0 100p",
             "ibias ibias 0 1u", "ribias ibias 0 10meg", "cibias ibias 0 1p",
             f"vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)", "rclk clk_src clk 50",
             f"vrst rst_src 0 pwl(0 0 4.25u 0 4.251u {vdd})", "rrst rst_src rst_n 50",
             f"vhalt halt_src 0 {vdd}", "rhalt halt_src halt 50",
             "vforce1 force1_src 0 dc 0", "rforce1 force1_src force1 50",
             "vforce0 force0_src 0 dc 0", "rforce0 force0_src force0 50",
             "vvtest vtest_src 0 dc 0.8", "rvtest vtest_src vtest 1k",
             "vvin vin_src 0 dc 0.5", "rvin vin_src vin 1k",
             "xdut vin refp cm refn ibias clk rst_n halt force1 force0 vtest",
             "+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy tdec vdd 0 unazca",
             # XSPICE gates would cut trtol to 1; the step limit keeps the detector latches and the
             # residue converged instead
             ".option xtrtol=7",
             ".control", "set num_threads=1", "save vdd tdec xdut.xcore.outa"]
    stop = FIRST_STOP_US
    frames = len(searches) * STEPS + 1
    lines += [f"stop when time = {stop}u", f"tran 10n {FIRST_STOP_US + FRAME_US * frames}u 0 {max_step_ns}n",
              "let missed = 0"]
    for index in searches:
        decision, force, vin = SEARCHES[index]
        high, low = (vdd if word == "vdd" else 0 for word in force.split())
        center = design_residue(vin, decision)
        lines += [f"alter vvin dc = {vin}", f"alter vforce1 dc = {high}", f"alter vforce0 dc = {low}",
                  f"let lo = {center - HALF_WIDTH}", f"let hi = {center + HALF_WIDTH}",
                  "let moved_lo = 0", "let moved_hi = 0", "let vtest = (lo + hi) / 2",
                  "alter vvtest dc = $&vtest"]
        for step in range(STEPS):
            stop += FRAME_US
            lines += [f"stop when time = {stop}u", "resume",
                      f"if abs(time[length(time) - 1] - {stop}e-6) > 1e-9", "  let missed = missed + 1", "end",
                      "let vth = v(vdd)[length(v(vdd)) - 1] / 2",
                      "if v(tdec)[length(v(tdec)) - 1] > vth",
                      "  let lo = vtest", "  let moved_lo = 1",
                      "else", "  let hi = vtest", "  let moved_hi = 1", "end",
                      "let vtest = (lo + hi) / 2", "alter vvtest dc = $&vtest"]
        probe = stop - RESIDUE_BEFORE_STOP_US
        lines += [f"meas tran residue_{index} find v(xdut.xcore.outa) at={probe}u",
                  f"let residue = residue_{index}",
                  f'echo "search {index} vin {vin} d {decision} lo $&lo hi $&hi moved_lo $&moved_lo moved_hi $&moved_hi residue $&residue"']
    lines += ['echo "missed stops $&missed"', "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_stops(text):
    """A stop that ngspice skipped leaves the search reading a later frame, so any such run fails."""
    counts = re.findall(r"^missed stops (\S+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError("the run did not report its missed stops")
    if float(counts[0]) != 0:
        raise ValueError(f"{counts[0]} stops were missed")


def parse(text):
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            results[int(match[1])] = tuple(float(word) for word in match.groups()[1:])
    missing = [index for index in range(len(SEARCHES)) if index not in results]
    if missing:
        raise ValueError(f"searches {missing} gave no result")
    return results


def figures(results):
    nulls, residues = [], []
    for index, (decision, _, vin) in enumerate(SEARCHES):
        got_vin, got_decision, low, high, moved_low, moved_high, residue = results[index]
        if abs(got_vin - vin) > 1e-9 or got_decision != decision:
            raise ValueError(f"search {index} reports vin {got_vin} d {got_decision}")
        null = (low + high) / 2 if moved_low and moved_high else None
        nulls.append((decision, vin, null))
        residues.append((decision, vin, residue))
    *search_nulls, (_, _, reference_null) = nulls
    *direct, (_, _, reference_residue) = residues
    if reference_null is None:
        raise ValueError("the comparator's own search did not find its null")
    offset = tester.comparator_offset(reference_null, reference_residue)
    procedure = tester.fit(search_nulls)
    measured = tester.fit(direct)
    return {"gain_error_pct": tester.gain_error_pct(procedure, measured),
            "offset_error_mv": tester.offset_error_mv(procedure, measured, offset),
            "comparator_offset_mv": offset * 1e3,
            "procedure_gain": procedure.gain, "direct_gain": measured.gain}


def main(arguments=None):
    options = argparse.ArgumentParser(prog="unazca.testmode_bench")
    # the step limit can be halved from the environment, to show that the nulls have converged
    options.add_argument("--max-step-ns", type=float, default=float(os.environ.get("TESTMODE_MAX_STEP_NS", MAX_STEP_NS)))
    # a convergence check may rerun some searches alone; it prints their nulls and no figures
    options.add_argument("--searches", default=os.environ.get("TESTMODE_SEARCHES"))
    options = options.parse_args(arguments)
    if not options.max_step_ns > 0:
        raise ValueError(f"step limit {options.max_step_ns} ns is not positive")
    searches = None
    if options.searches:
        searches = [int(word) for word in options.searches.split(",")]
        if not searches or any(index not in range(len(SEARCHES)) for index in searches):
            raise ValueError(f"searches {options.searches} are not among 0 to {len(SEARCHES) - 1}")

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    (folder / "testmode.sp").write_text(deck(header, netlist, vdd, folder, options.max_step_ns, searches))
    with open(folder / "testmode.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "testmode.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "testmode.log").read_text()
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code}, see testmode.log")
    seconds = sum(float(line.split("=")[1]) for line in text.splitlines() if "Total analysis time" in line)
    for line in text.splitlines():
        if line.startswith("search "):
            print(line)
    check_stops(text)
    if searches is None:
        for name, value in figures(parse(text)).items():
            print(f"{name} = {value:.6g}")
    else:
        found = [line for line in text.splitlines() if RESULT.match(line.strip())]
        if len(found) != len(searches):
            raise ValueError(f"{len(found)} of {len(searches)} searches gave a result")
    print(f"max_step_ns = {options.max_step_ns:g}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"testmode bench: {error}", file=sys.stderr)
        sys.exit(1)
