#!/usr/bin/env python3
import argparse
import pathlib
import textwrap

from gen_vernier_array import mos

ROOT = pathlib.Path(__file__).resolve().parent.parent
MIRROR = ROOT / "spice" / "starve_mirror.spice"
SECTION = "* LINE DIODES"
NEXT_SECTION = "* RESET"
UNIT_WIDTH = 0.42
UNIT_LENGTH = 0.25

START_STRINGS = 19
START_UNITS = 16
STOP_STRINGS = 17
STOP_UNITS = 16


def diode(line, strings, units):
    bias = f"vbn_{line}"
    lines = []
    for string in range(1, strings + 1):
        drain = bias
        for unit in range(1, units + 1):
            source = "vss" if unit == units else f"{line}_diode{string}_{unit}"
            name = f"xmn{line}" if (string, unit) == (1, 1) else f"xmn{line}{string}_{unit}"
            lines.append(mos(name, drain, bias, source, "vss", "nfet_01v8", UNIT_WIDTH, UNIT_LENGTH))
            drain = source
    return lines


def section(start, stop):
    note = (f"Written by scripts/gen_line_diodes.py. Each line's diode is a set of parallel strings of "
            f"separate W={UNIT_WIDTH} L={UNIT_LENGTH} units in series, every gate on the line: {start[0]} strings "
            f"of {start[1]} on the start line and {stop[0]} strings of {stop[1]} on the stop line. One unit's "
            "threshold moved its whole line, and a long device of another bin loses the stages' tracking "
            "over the corners. The top unit of each first string keeps the old diode's name, which the "
            "startup bench walks for headroom.")
    return [
        SECTION,
        *("* " + line for line in textwrap.wrap(note, 98)),
        *diode("start", *start),
        "",
        *diode("stop", *stop),
        "",
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start-strings", type=int, default=START_STRINGS)
    parser.add_argument("--start-units", type=int, default=START_UNITS)
    parser.add_argument("--stop-strings", type=int, default=STOP_STRINGS)
    parser.add_argument("--stop-units", type=int, default=STOP_UNITS)
    parser.add_argument("--mirror", type=pathlib.Path, default=MIRROR)
    arguments = parser.parse_args()

    text = arguments.mirror.read_text().splitlines()
    first = text.index(SECTION)
    last = text.index(NEXT_SECTION, first)
    block = section((arguments.start_strings, arguments.start_units),
                    (arguments.stop_strings, arguments.stop_units))
    arguments.mirror.write_text("\n".join(text[:first] + block + text[last:]) + "\n")


if __name__ == "__main__":
    main()
