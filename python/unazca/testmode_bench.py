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
STEPS = 11
MAX_STEP_NS = 0.5
PERIOD_US = 1.0

# A test frame is one cycle. Each stop falls 50 ns after the rising edge that latches TDEC, early in
# stage A's amplify phase and before its ramp crosses, so a new VTEST settles on CMPIN before the strobe
# and its step on the comparator reaches OUTA while the ramp can still absorb it. The decision read at
# a stop was formed in the amplify phase that ended 552 ns earlier, so that is where the residue is probed.
FIRST_STOP_US = 9.05
RESIDUE_BEFORE_STOP_US = 0.552

# Within each cycle the step limit holds from 5 ns before the rising edge until 20 ns after stage A's
# detector fires (or 480 ns into the phase if it does not), and again around the test comparator's
# strobe, from 10 ns before the falling edge until 50 ns after. Elsewhere the truncation error sets the
# step: stage A then holds or tracks, and stage B's ramp reads into no decision. Each entry is a pause
# from the stop, 0.37 ns off the grid of source corners.
FIRE_BOUND_US = 0.43037
STROBE_US = (0.44037, 0.50037)
NEXT_EDGE_US = 0.94537

# the supply ramp runs without the limit up to the first stop after the clock starts
SETTLE_CYCLES = 7

# forced decision and force pins, two inputs each
INPUTS = [(-1, "0 vdd", 0.50), (-1, "0 vdd", 0.60), (0, "vdd 0", 0.75), (0, "vdd 0", 0.85),
          (1, "vdd vdd", 1.00), (1, "vdd vdd", 1.10)]
ORDERS = ("direct", "swapped")
SEARCHES = [(order, *entry) for order in range(len(ORDERS)) for entry in INPUTS]

# Every decision costs a whole conversion, so only the first search spans the full bracket, since the
# overshoot and the comparator's offset are common to every search. The others are centred on what the
# nulls found so far predict, and fall back to the full bracket if the null is not inside. The first
# swapped null lies twice the comparator's offset from the first direct one, and the later ones add the
# shift that the swap gave at the same residue level, since the comparator's offset moves with level.
# Each entry is the half width in volts and the centre as an expression of earlier nulls. Every search
# takes the steps that bring its bracket within NULL_WIDTH.
NULL_WIDTH = 25e-6
STEPS = tester.steps_for(HALF_WIDTH, NULL_WIDTH)
GAIN_PAIR = "((null_1 - null_0) / 0.1)"
BRACKETS = [
    (HALF_WIDTH, None),
    (HALF_WIDTH / 32, "null_0 + 0.2"),
    (HALF_WIDTH / 16, f"null_1 + {GAIN_PAIR} * 0.15 - {STEP}"),
    (HALF_WIDTH / 128, f"null_2 + {GAIN_PAIR} * 0.1"),
    (HALF_WIDTH / 32, f"null_3 + {GAIN_PAIR} * 0.15 - (null_1 + {GAIN_PAIR} * 0.15 - null_2)"),
    (HALF_WIDTH / 128, f"null_4 + {GAIN_PAIR} * 0.1"),
    (HALF_WIDTH / 8, "null_0"),
    (HALF_WIDTH / 64, "null_1 + (null_6 - null_0)"),
    (HALF_WIDTH / 256, "null_2 + (null_6 - null_0)"),
    (HALF_WIDTH / 256, "null_3 + (null_7 - null_1)"),
    (HALF_WIDTH / 256, "null_4 + (null_6 - null_0)"),
    (HALF_WIDTH / 256, "null_5 + (null_7 - null_1)"),
]
PLAN = [(half_width, tester.steps_for(half_width, NULL_WIDTH), centre) for half_width, centre in BRACKETS]
RESOLUTION = 2 * HALF_WIDTH / 2 ** STEPS

RESULT = re.compile(r"^search (\d+) order (\S+) vin (\S+) d (\S+) lo (\S+) hi (\S+) moved_lo (\S+) moved_hi (\S+) "
                    r"residue (\S+)\s*$")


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


def advance(cycles="1"):
    """Runs `cycles` clock cycles on to the next stop, with the step limit held only in each cycle's windows.

    Every resume reads nostepsizelimit again. delete all clears the pauses already passed, and the running
    plot keeps its saved vectors.
    """
    def pause(offset):
        return [f"let pause = tnext + {offset}e-6", "stop when time > $&pause"]

    def free(until):
        return (["  delete all", f"  let pause = tnext + {until}e-6", "  if time[length(time) - 1] < pause",
                 "    set nostepsizelimit", "    stop when time > $&pause", "    resume", "  end",
                 "  unset nostepsizelimit"])

    return (["let cycle = 0", f"while cycle < {cycles}", "  delete all", "  stop when v(xdut.xcore.xa.fire) > $&fire_level"]
            + ["  " + line for line in pause(FIRE_BOUND_US)]
            + ["  resume", "  delete all", "  let pause = time[length(time) - 1] + 20e-9", "  stop when time > $&pause",
               "  resume"]
            + free(STROBE_US[0])
            + ["  delete all"] + ["  " + line for line in pause(STROBE_US[1])] + ["  resume"]
            + free(NEXT_EDGE_US)
            + ["  delete all", f"  let tnext = tnext + {PERIOD_US}e-6", "  stop when time = $&tnext", "  resume",
               "  if abs(time[length(time) - 1] - tnext) > 1e-9", "    let missed = missed + 1", "  end",
               "  let cycle = cycle + 1", "end"])


def set_input(search, vdd):
    _, _, force, vin = SEARCHES[search]
    high, low = (vdd if word == "vdd" else 0 for word in force.split())
    return [f"alter vvin dc = {vin}", f"alter vforce1 dc = {high}", f"alter vforce0 dc = {low}"]


def bisection(steps, before_last):
    """Reads TDEC at each stop and halves the bracket.

    The first read waits `wait` cycles. The lines in before_last run at the stop that sets the last
    VTEST, where the next search's input and decision can already be set, because FORCE is registered
    and VIN sampled only after the strobe that takes this search's last decision.
    """
    lines = []
    for step in range(steps):
        lines += advance("wait" if step == 0 else "1")
        lines += ["let vth = v(vdd)[length(v(vdd)) - 1] / 2",
                  "if v(tdec)[length(v(tdec)) - 1] > vth",
                  "  let lo = vtest", "  let moved_lo = 1",
                  "else", "  let hi = vtest", "  let moved_hi = 1", "end"]
        if step < steps - 1:
            lines += ["let vtest = (lo + hi) / 2", "alter vvtest dc = $&vtest"]
            if step == steps - 2:
                lines += before_last
    return lines


def bracket(centre, half_width):
    return [f"let lo = {centre} - {half_width}", f"let hi = {centre} + {half_width}",
            "let moved_lo = 0", "let moved_hi = 0", "let vtest = (lo + hi) / 2", "alter vvtest dc = $&vtest"]


def deck(header, netlist, vdd, folder, max_step_ns=MAX_STEP_NS, searches=None):
    searches = list(range(len(SEARCHES))) if searches is None else searches
    lines = ["unazca testmode: tester null search on vtest, comparator inputs in both orders",
             f".include {header}", f".include {netlist}",
             inline(ROOT / "spice" / "unazca.spice", folder),
             "* trtol 7 in place of the 1 that ngspice sets under d_cosim, with a 0.5 ns limit on the ramp,",
             "* where trtol 7 with a 2 ns limit had moved the nulls by up to 0.49 mV",
             ".options xtrtol=7",
             f"vdd vdd 0 pwl(0 0 1u {vdd})",
             "vrefp refp_src 0 pwl(0 0 1u 1.3)", "vcm cm_src 0 pwl(0 0 1u 0.8)", "vrefn refn_src 0 pwl(0 0 1u 0.3)",
             "rrefp refp_src refp 100", "rcm cm_src cm 100", "rrefn refn_src refn 100",
             "crefp refp 0 100p", "ccm cm 0 100p", "crefn refn 0 100p",
             "ibias ibias 0 1u", "ribias ibias 0 10meg", "cibias ibias 0 1p",
             f"vclk clk_src 0 pulse(0 {vdd} 2u 1n 1n 499n 1u)", "rclk clk_src clk 50",
             f"vrst rst_src 0 pwl(0 0 4.25u 0 4.251u {vdd})", "rrst rst_src rst_n 50",
             f"vhalt halt_src 0 dc {vdd}", "rhalt halt_src halt 50",
             "vforce1 force1_src 0 dc 0", "rforce1 force1_src force1 50",
             "vforce0 force0_src 0 dc 0", "rforce0 force0_src force0 50",
             "vvtest vtest_src 0 dc 0.8", "rvtest vtest_src vtest 1k",
             "vvin vin_src 0 dc 0.5", "rvin vin_src vin 1k",
             "xdut vin refp cm refn ibias clk rst_n halt force1 force0 vtest",
             "+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 drdy tdec vdd 0 unazca",
             ".control", "set num_threads=1", "save vdd tdec xdut.xcore.outa xdut.xcore.xa.fire",
             f"let fire_level = {vdd / 2:g}",
             "let missed = 0", f"let tnext = {FIRST_STOP_US - SETTLE_CYCLES * PERIOD_US:.5f}e-6",
             "stop when time = $&tnext", "set nostepsizelimit", f"tran {max_step_ns}n {FIRST_STOP_US + PERIOD_US * 400}u"]
    lines += advance(SETTLE_CYCLES) + ["let wait = 2"]
    lines += [f"let null_{index} = {design_residue(vin, decision)}"
              for index, (_, decision, _, vin) in enumerate(SEARCHES)]
    lines += set_input(searches[0], vdd)
    for position, index in enumerate(searches):
        order, decision, _, vin = SEARCHES[index]
        half_width, steps, centre = PLAN[index]
        following = searches[position + 1] if position + 1 < len(searches) else None
        design = design_residue(vin, decision)

        changes_order = following is not None and SEARCHES[following][0] != order
        before_last = set_input(following, vdd) if following is not None and not changes_order else []

        lines += [f"* search {index}"]
        lines += bracket(design if centre is None else f"({centre})", half_width)
        lines += bisection(steps, before_last)

        # a search that left its bracket is taken again over the full bracket, with its own input back
        if centre is not None:
            retry = set_input(index, vdd) + bracket(design, HALF_WIDTH) + ["let wait = 2"]
            retry += bisection(STEPS, [])
            lines += ["if moved_lo = 0 or moved_hi = 0", f'  echo "search {index} left its bracket, searching again"']
            lines += ["  " + line for line in retry]
            lines += ["  let repeated = 1", "else", "  let repeated = 0", "end"]
        else:
            lines += ["let repeated = 0"]
        lines += ["if moved_lo = 1 and moved_hi = 1", f"  let null_{index} = (lo + hi) / 2", "end",
                  f"let probe = tnext - {RESIDUE_BEFORE_STOP_US}e-6",
                  f"meas tran residue_{index} find v(xdut.xcore.outa) at=$&probe",
                  f"let residue = residue_{index}",
                  f'echo "search {index} order {ORDERS[order]} vin {vin} d {decision} lo $&lo hi $&hi '
                  'moved_lo $&moved_lo moved_hi $&moved_hi residue $&residue"']
        if following is None:
            continue
        # The order is chosen by FORCE = 11 at the edge that enters test mode, so HALT falls for one
        # cycle and rises again with FORCE at 11, which holds until the next search sets its own FORCE.
        if changes_order:
            lines += ["alter vhalt dc = 0", f"alter vforce1 dc = {vdd}", f"alter vforce0 dc = {vdd}"] + advance("1")
            lines += [f"alter vhalt dc = {vdd}"] + advance("1") + set_input(following, vdd) + ["let wait = 2"]
        else:
            # after a repeated search the next input was never set, so it waits for a fresh sample
            lines += ["let wait = 1", "if repeated = 1"] + ["  " + line for line in set_input(following, vdd)]
            lines += ["  let wait = 2", "end"]
    lines += ["let points = length(time)", 'echo "missed stops $&missed"', 'echo "time points $&points"',
              "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_stops(text):
    """A stop that ngspice skipped leaves the search reading a later frame, so any such run fails."""
    counts = re.findall(r"^missed stops (\S+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError("the run did not report its missed stops")
    if float(counts[0]) != 0:
        raise ValueError(f"{counts[0]} stops were missed")


def time_points(text):
    counts = re.findall(r"^time points (\d+)\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError("the run did not report its time points")
    return int(counts[0])


def parse(text):
    results = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            index = int(match[1])
            if index in results:
                raise ValueError(f"search {index} reported twice")
            if match[2] not in ORDERS:
                raise ValueError(f"search {index} reports the order {match[2]}")
            results[index] = (ORDERS.index(match[2]), *(float(word) for word in match.groups()[2:]))
    missing = [index for index in range(len(SEARCHES)) if index not in results]
    if missing:
        raise ValueError(f"searches {missing} gave no result")
    return results


def figures(results):
    nulls = {order: [] for order in range(len(ORDERS))}
    residues, path = [], []
    for index, (order, decision, _, vin) in enumerate(SEARCHES):
        got_order, got_vin, got_decision, low, high, moved_low, moved_high, residue = results[index]
        if got_order != order or abs(got_vin - vin) > 1e-9 or got_decision != decision:
            raise ValueError(f"search {index} reports order {got_order} vin {got_vin} d {got_decision}")
        if not (moved_low and moved_high):
            raise ValueError(f"search {index} ended outside its bracket")
        null = (low + high) / 2
        nulls[order].append((decision, vin, null))
        if order == 0:
            residues.append((decision, vin, residue))
        if decision == 0:
            path.append(null - residue)
    procedure = tester.fit_swapped(nulls[0], nulls[1])
    measured = tester.fit(residues)

    # The swap takes the comparator's own offset out of the procedure's offset, but not the part of
    # the kicks that differs between INB and CMPIN. That part is the test path's offset, read at the
    # d = 0 inputs in both orders as the null less the probed residue.
    path_offset = tester._number(sum(path) / len(path), "test path offset")
    return {"gain_error_pct": tester.gain_error_pct(procedure.stage, measured),
            "offset_error_mv": tester.offset_error_mv(procedure.stage, measured, path_offset),
            "path_offset_mv": path_offset * 1e3,
            "comparator_offset_mv": procedure.comparator_offset * 1e3,
            "comparator_spread_mv": procedure.comparator_spread * 1e3,
            "one_way_gain_error_pct": tester.gain_error_pct(tester.fit(nulls[0]), measured),
            "procedure_gain": procedure.stage.gain, "direct_gain": measured.gain}


def main(arguments=None):
    options = argparse.ArgumentParser(prog="unazca.testmode_bench")
    # the step limit can be halved from the environment, to show that the nulls have converged
    options.add_argument("--max-step-ns", type=float, default=float(os.environ.get("TESTMODE_MAX_STEP_NS", MAX_STEP_NS)))
    # a convergence check may rerun the first searches alone; it prints their nulls and no figures
    options.add_argument("--searches", type=int, default=int(os.environ.get("TESTMODE_SEARCHES", len(SEARCHES))))
    options = options.parse_args(arguments)
    if not options.max_step_ns > 0:
        raise ValueError(f"step limit {options.max_step_ns} ns is not positive")
    if not 1 <= options.searches <= len(SEARCHES):
        raise ValueError(f"{options.searches} searches is not between 1 and {len(SEARCHES)}")

    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    searches = list(range(options.searches))
    (folder / "testmode.sp").write_text(deck(header, netlist, vdd, folder, options.max_step_ns, searches))
    # ngspice writes each pause's note to stderr, which cut echoed result lines when both shared one file
    with open(folder / "testmode.log", "w") as log, open(folder / "testmode.err", "w") as notes:
        code = subprocess.run(["ngspice", "-b", "testmode.sp"], cwd=folder, stdout=log, stderr=notes).returncode
    text = (folder / "testmode.log").read_text()
    if code != 0:
        raise RuntimeError(f"ngspice exited with {code}, see testmode.log and testmode.err")
    seconds = sum(float(line.split("=")[1]) for line in text.splitlines() if "Total analysis time" in line)
    for line in text.splitlines():
        if line.startswith("search "):
            print(line)
    check_stops(text)
    if len(searches) == len(SEARCHES):
        for name, value in figures(parse(text)).items():
            print(f"{name} = {value:.6g}")
    else:
        found = [line for line in text.splitlines() if RESULT.match(line.strip())]
        if len(found) != len(searches):
            raise ValueError(f"{len(found)} of {len(searches)} searches gave a result")
    print(f"max_step_ns = {options.max_step_ns:g}")
    print(f"time_points = {time_points(text)}")
    print(f"cpu_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"testmode bench: {error}", file=sys.stderr)
        sys.exit(1)
