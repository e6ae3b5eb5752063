#!/usr/bin/env python3
"""Draws the datasheet's plots from the files of a run folder.

    python3 scripts/datasheet_plots.py {spectrum,residue,transfer,firing} INPUT OUTPUT.png
"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from unazca import spectrum  # noqa: E402

VCM = 0.8
VREFP = 1.3
THRESHOLD_HIGH = 0.90
THRESHOLD_LOW = 0.65
SAMPLE_RATE = 50e3
SINE_TARGET = 1e3
FULL_SCALE = 1024
FLOOR_DBFS = -160
SIZE = (6.4, 3.6)
DPI = 100


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Rows of numbers from a text file, with # comments and an optional header line of names."""
    names, rows, width = None, [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        # ngspice writes vector names as the first line when wr_vecnames is set
        if names is None and not rows and not any(_is_number(field) for field in fields):
            names = fields
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: {line.strip()!r} holds a value that is not finite")
        if width is None:
            width = len(values)
        elif len(values) != width:
            raise ValueError(f"{path}:{number}: {len(values)} columns where earlier rows have {width}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return np.array(rows)


def ideal_decision(vin):
    return 1 if vin > THRESHOLD_HIGH else -1 if vin < THRESHOLD_LOW else 0


def ideal_residue(vin, decision):
    return VCM + 2 * (np.asarray(vin, dtype=float) - VCM) - decision * (VREFP - VCM)


def firing_time(time, detector):
    """First time the detector's output crosses the middle of its swing, linearly interpolated."""
    middle = (detector.min() + detector.max()) / 2
    side = np.sign(detector - middle)
    crossed = np.nonzero(side != side[0])[0]
    if detector.max() - detector.min() <= 0 or side[0] == 0 or not len(crossed):
        raise ValueError("the detector output never crosses the middle of its swing")
    after = crossed[0]
    before = after - 1
    fraction = (middle - detector[before]) / (detector[after] - detector[before])
    return time[before] + fraction * (time[after] - time[before])


def plot_spectrum(arguments):
    codes = spectrum.read_codes(arguments.input)
    cycles = arguments.cycles
    if cycles is None:
        cycles = spectrum.coherent_frequency(arguments.sample_rate, len(codes), SINE_TARGET)[0]
    found = spectrum.figures(codes, cycles)
    bins, dbfs = spectrum.spectrum_dbfs(codes, arguments.full_scale)
    frequency = bins * arguments.sample_rate / len(codes)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e3, np.maximum(dbfs, FLOOR_DBFS), linewidth=0.6, color="#234")
    axes.set_xlim(0, arguments.sample_rate / 2e3)
    axes.set_ylim(max(FLOOR_DBFS, 10 * math.floor(dbfs.min() / 10)), 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"{arguments.label}, {len(codes)} points: SNDR {found.sndr_db:.2f} dB, "
                   f"SFDR {found.sfdr_db:.1f} dB, ENOB {found.enob:.2f}", fontsize=10)
    axes.grid(linewidth=0.3)
    return figure


def plot_residue(arguments):
    table = read_table(arguments.input)
    if table.shape[1] != 2:
        raise ValueError(f"{arguments.input} has {table.shape[1]} columns, not input and residue")
    if len(table) < 2:
        raise ValueError(f"{arguments.input} holds fewer than two points")
    table = table[np.argsort(table[:, 0])]
    vin, residue = table[:, 0], table[:, 1]

    figure, axes = plt.subplots(figsize=SIZE)

    # draw the ideal one segment at a time, so that its steps are not joined by slopes
    edges = [vin[0]] + [edge for edge in (THRESHOLD_LOW, THRESHOLD_HIGH)
                        if arguments.decision is None and vin[0] < edge < vin[-1]] + [vin[-1]]
    for number, (start, end) in enumerate(zip(edges, edges[1:])):
        middle = (start + end) / 2
        decision = arguments.decision if arguments.decision is not None else ideal_decision(middle)
        span = np.array([start, end])
        axes.plot(span, ideal_residue(span, decision), "--", color="#999", linewidth=1,
                  label="ideal 1.5-bit" if number == 0 else None)
    axes.plot(vin, residue, "o-", markersize=3, linewidth=1, color="#a33", label=arguments.label)
    axes.set_xlabel("stage input (V)")
    axes.set_ylabel("residue (V)")
    axes.set_title("residue transfer of one stage", fontsize=10)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8)
    return figure


def read_parameters(path):
    """The model's parameter file, one name and value a line."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2 or not _is_number(fields[1]):
            raise ValueError(f"{path}:{number}: {line.strip()!r} is not a name and a value")
        values[fields[0]] = float(fields[1])
    return values


def read_points(path, stage):
    """The stage bench's (decision, input, output) points of one stage, from its log."""
    points = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 6 and fields[:2] == ["point", stage]:
            points.append(tuple(float(field) for field in fields[3:]))
    if not points:
        raise ValueError(f"{path} holds no points of stage {stage}")
    return np.array(points)


def model_residue(vin, values, stage, decision=None):
    high, low = values[f"thi_{stage}"], values[f"tlo_{stage}"]
    if decision is None:
        decision = np.where(vin > high, 1, np.where(vin < low, -1, 0))
    decision = np.broadcast_to(decision, np.shape(vin))
    step = np.where(decision > 0, values[f"step_{stage}"],
                    values[f"step_{stage}"] * (values["vcm"] - values["vrefn"]) / (values["vrefp"] - values["vcm"]))
    return values["vcm"] + values[f"gain_{stage}"] * (vin - values["vcm"]) - decision * step + values[f"offset_{stage}"]


def plot_transfer(arguments):
    values = read_parameters(arguments.input)
    needed = [f"{name}_{arguments.stage}" for name in ("gain", "step", "offset", "thi", "tlo")] + ["vcm", "vrefp", "vrefn"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise ValueError(f"{arguments.input} gives no {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=SIZE)
    edges = [0.3, values[f"tlo_{arguments.stage}"], values[f"thi_{arguments.stage}"], 1.3]
    for number, (start, end) in enumerate(zip(edges, edges[1:])):
        span = np.linspace(start, end, 50)
        axes.plot(span, ideal_residue(span, ideal_decision((start + end) / 2)), "--", color="#999", linewidth=1,
                  label="ideal 1.5-bit" if number == 0 else None)
        axes.plot(span, model_residue(span, values, arguments.stage), color="#234", linewidth=1,
                  label=f"model of stage {arguments.stage.upper()}" if number == 0 else None)
    # the stage bench forces some decisions outside the sub-ADC's own band
    whole = np.linspace(0.3, 1.3, 100)
    for number, decision in enumerate((-1, 0, 1)):
        axes.plot(whole, model_residue(whole, values, arguments.stage, decision), color="#bbc", linewidth=0.6,
                  label="model, each decision" if number == 0 else None)
    if arguments.points:
        points = read_points(arguments.points, arguments.stage)
        axes.plot(points[:, 1], points[:, 2], "o", markersize=4, color="#a33", label=arguments.label)
    axes.set_ylim(0.2, 1.45)
    axes.set_xlabel("stage input (V)")
    axes.set_ylabel("residue (V)")
    axes.set_title(f"residue transfer of stage {arguments.stage.upper()}: gain {values[f'gain_{arguments.stage}']:.5f}, "
                   f"offset {values[f'offset_{arguments.stage}'] * 1e3:.1f} mV", fontsize=10)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8)
    return figure


def plot_firing(arguments):
    table = read_table(arguments.input)

    # wrdata repeats the time before every vector unless wr_singlescale is set
    if table.shape[1] == 6:
        if not (np.array_equal(table[:, 0], table[:, 2]) and np.array_equal(table[:, 0], table[:, 4])):
            raise ValueError(f"{arguments.input} has six columns whose time columns differ")
        table = table[:, [0, 1, 3, 5]]
    elif table.shape[1] != 4:
        raise ValueError(f"{arguments.input} has {table.shape[1]} columns, not time, ramp, top plate, detector")
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{arguments.input} does not hold a rising time axis")

    start = table[0, 0] if arguments.phase_start is None else arguments.phase_start * 1e-9
    time = (table[:, 0] - start) * 1e9
    ramp, top_plate, detector = table[:, 1], table[:, 2], table[:, 3]
    fire = firing_time(time, detector)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2, 1))
    upper.plot(time, ramp, color="#234", linewidth=1, label="ramp output")
    upper.plot(time, top_plate, color="#a33", linewidth=1, label="top plate")
    upper.axhline(VCM, color="#999", linestyle=":", linewidth=1, label="VCM")
    upper.set_ylabel("V")
    upper.legend(fontsize=8, loc="upper left")
    lower.plot(time, detector, color="#363", linewidth=1)
    lower.set_ylabel("detector (V)")
    lower.set_xlabel("time after the phase edge (ns)")
    for axes in (upper, lower):
        axes.axvline(fire, color="#555", linestyle="--", linewidth=0.8)
        axes.grid(linewidth=0.3)
    upper.set_title(f"ramp and detector at {arguments.corner}, firing at {fire:.1f} ns", fontsize=10)
    return figure


def parse(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from the files of a run")
    plots = parser.add_subparsers(dest="plot", required=True)

    codes = plots.add_parser("spectrum", help="output spectrum from a file of one integer code a line")
    codes.add_argument("--cycles", type=int, help="signal bin, by default the prime count nearest 1 kHz")
    codes.add_argument("--sample-rate", type=float, default=SAMPLE_RATE, help="Hz")
    codes.add_argument("--full-scale", type=float, default=FULL_SCALE,
                       help="peak-to-peak codes of a full-scale sine (1024 for 10-bit codes)")
    codes.add_argument("--label", default="model output")
    codes.set_defaults(draw=plot_spectrum)

    transfer = plots.add_parser("residue", help="residue transfer from two columns, input V and residue V")
    transfer.add_argument("--decision", type=int, choices=(-1, 0, 1),
                          help="forced decision of the run, by default the sub-ADC's own")
    transfer.add_argument("--label", default="simulated")
    transfer.set_defaults(draw=plot_residue)

    model = plots.add_parser("transfer", help="a stage's transfer from the model's parameter file")
    model.add_argument("--stage", choices=("a", "b"), default="a")
    model.add_argument("--points", type=Path, help="the model bench's log, whose stage points are drawn")
    model.add_argument("--label", default="stage bench")
    model.set_defaults(draw=plot_transfer)

    ramp = plots.add_parser("firing", help="ramp and detector from wrdata columns: time, ramp, top plate, detector")
    ramp.add_argument("--corner", default="ss_cold")
    ramp.add_argument("--phase-start", type=float, help="ns, by default the first time in the file")
    ramp.set_defaults(draw=plot_firing)

    for command in (codes, transfer, model, ramp):
        command.add_argument("input", type=Path)
        command.add_argument("output", type=Path)
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        figure = arguments.draw(arguments)
    except (OSError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=DPI)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
