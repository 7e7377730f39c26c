import math
import sys

STAGES = 63
LEAST_PER_LSB = 16  # sweep intervals per LSB below which the code widths are too coarse
SPACING_TOLERANCE = 0.01


class SweepError(Exception):
    pass


# SWEEP FILE
# One line per interval, "interval_ps code", in increasing order and evenly spaced, then "end N"
# with the number of intervals. The end record tells a complete sweep from a truncated one. Lines
# that begin with # are comments.
def read_sweep(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as sweep:
            lines = sweep.read().splitlines()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None

    points = []
    count = None
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{line_number}"
        if count is not None:
            raise SweepError(f"{where}: a line after the end record")
        if words[0] == "end":
            if len(words) != 2 or not words[1].isdigit():
                raise SweepError(f"{where}: the end record is 'end N'")
            count = int(words[1])
            continue
        if len(words) != 2:
            raise SweepError(f"{where}: an interval line has 2 fields, found {len(words)}")
        try:
            interval = float(words[0])
        except ValueError:
            raise SweepError(f"{where}: '{words[0]}' is not a number") from None
        if not math.isfinite(interval):
            raise SweepError(f"{where}: '{words[0]}' is not a finite number")
        if not words[1].isdigit() or int(words[1]) > STAGES:
            raise SweepError(f"{where}: code '{words[1]}' is not 0 to {STAGES}")
        points.append((interval, int(words[1])))

    if not points:
        raise SweepError(f"{path}: no intervals")
    if count is None:
        raise SweepError(f"{path}: no end record, so the sweep is truncated")
    if count != len(points):
        raise SweepError(f"{path}: the end record counts {count} intervals, found {len(points)}")
    return points


def check_sweep(points):
    """Even spacing, codes from 0 to 63 that never fall; returns the spacing in ps."""
    if len(points) < 2:
        raise SweepError("fewer than two intervals")
    first, last = points[0][0], points[-1][0]
    step = (last - first) / (len(points) - 1)
    if step <= 0:
        raise SweepError("the intervals do not increase")
    for (before, code_before), (after, code) in zip(points, points[1:]):
        if abs(after - before - step) > SPACING_TOLERANCE * step:
            raise SweepError(f"uneven spacing between {before:g} and {after:g} ps, expected {step:.4g} ps")
        if code < code_before:
            raise SweepError(f"the code falls from {code_before} to {code} at {after:g} ps")
    if points[0][1] != 0:
        raise SweepError(f"the sweep starts at code {points[0][1]}, not 0")
    if points[-1][1] != STAGES:
        raise SweepError(f"the sweep ends at code {points[-1][1]}, not {STAGES}")
    return step


# CODE DENSITY
# Each interval stands for one step of input. Transition k, where code k begins, lies as many steps
# above the sweep's lower edge as there are intervals with a code below k.
def transitions(points, step):
    lower_edge = points[0][0] - step / 2
    counts = [0] * (STAGES + 1)
    for _, code in points:
        counts[code] += 1
    levels = []
    below = 0
    for code in range(1, STAGES + 1):
        below += counts[code - 1]
        levels.append(lower_edge + below * step)
    return levels


def linearity(levels, step):
    """INL at each transition and DNL of codes 1..62 against the line through transitions 1 and 63.

    A positive INL is a transition that comes later than the line, so the code there reads low.
    """
    lsb = (levels[-1] - levels[0]) / (STAGES - 1)
    if lsb < LEAST_PER_LSB * step:
        raise SweepError(f"{lsb / step:.1f} intervals per LSB, at least {LEAST_PER_LSB} are needed")
    inl = [(level - levels[0]) / lsb - index for index, level in enumerate(levels)]
    dnl = [(upper - lower) / lsb - 1 for lower, upper in zip(levels, levels[1:])]
    return lsb, inl, dnl


def worst(values, first_code):
    """Signed value of largest magnitude and its code; the lower code wins a tie."""
    index = max(range(len(values)), key=lambda i: (abs(values[i]), -i))
    return values[index], first_code + index


def figures(path):
    points = read_sweep(path)
    step = check_sweep(points)
    levels = transitions(points, step)
    lsb, inl, dnl = linearity(levels, step)
    inl_peak, inl_code = worst(inl, 1)
    dnl_peak, dnl_code = worst(dnl, 1)
    return [
        f"sweep {points[0][0]:g} to {points[-1][0]:g} ps, {len(points)} intervals, "
        f"{lsb / step:.1f} per LSB",
        f"inl_lsb = {abs(inl_peak):.4g}",
        f"dnl_lsb = {abs(dnl_peak):.4g}",
        f"inl_peak_lsb = {inl_peak:.4g}",
        f"inl_peak_code = {inl_code}",
        f"dnl_peak_lsb = {dnl_peak:.4g}",
        f"dnl_peak_code = {dnl_code}",
        f"first_transition_ps = {levels[0]:.4g}",
        f"lsb_model_ps = {lsb:.4g}",
        f"range_model_ns = {STAGES * lsb / 1000:.4g}",
    ]


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} SWEEP", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
