import argparse
import os
import re
import sys
from pathlib import Path

from unazca import trim

FRAME = re.compile(r"^frame (\d+) code (\S+) vin (\S+)\s*$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)")
TRIM_FRAME = 1
FIRST_INPUT_FRAME = 2
FRAMES = 7


def read_frames(text, count=FRAMES):
    frames = {}
    for line in text.splitlines():
        match = FRAME.match(line.strip())
        if not match:
            continue
        index = int(match[1])
        if index in frames:
            raise ValueError(f"frame {index} is reported twice")
        frames[index] = (float(match[2]), float(match[3]))
    missing = [index for index in range(count) if index not in frames]
    if missing:
        raise ValueError(f"frames {missing} are missing from the log")
    extra = [index for index in frames if index >= count]
    if extra:
        raise ValueError(f"frames {extra} are more than the {count} expected")
    return frames


def figures(frames):
    dout_trim, vin_trim = frames[TRIM_FRAME]
    if abs(vin_trim - 0.4) > 1e-9:
        raise ValueError(f"the trim frame converts {vin_trim} V, not the 0.4 V reference")
    errors = [trim.code_error_lsb(dout, dout_trim, vin)
              for dout, vin in (frames[index] for index in range(FIRST_INPUT_FRAME, len(frames)))]
    return {"code_error_lsb": trim.worst_code_error(errors), "offset_mv": trim.offset_mv(dout_trim)}


def analysis_seconds(text):
    found = [float(match[1]) for match in map(ANALYSIS.match, text.splitlines()) if match]
    if not found:
        raise ValueError("the log has no analysis time")
    return sum(found)


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--frames", type=int, default=FRAMES, help="frames that the deck reads, trim included")
    count = parser.parse_args(arguments).frames
    if count <= FIRST_INPUT_FRAME:
        raise ValueError(f"{count} frames hold no input after the trim")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    text = (folder / "run.log").read_text()
    frames = read_frames(text, count)
    for index in sorted(frames):
        dout, vin = frames[index]
        print(f"frame {index}: vin {vin:.3f} V, dout {dout:.0f}")
    for name, value in figures(frames).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {analysis_seconds(text):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"convert report: {error}", file=sys.stderr)
        sys.exit(1)
