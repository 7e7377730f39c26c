import sys

from tap_linearity import tap_figures
from tdc_records import RecordError, run


def figures(labels):
    with_taps = [name for name, entry in labels.items() if entry.taps]
    if len(with_taps) != 1:
        raise RecordError(f"{len(with_taps)} labels with taps, expected exactly one")
    name = with_taps[0]
    entry = labels[name]
    if entry.conversion is None:
        raise RecordError(f"no conversion for label {name}")

    found = tap_figures(entry.complete_taps(name))
    lines = [f"{name} {entry.conversion.interval_ps:g} ps code {entry.conversion.code}"]
    lines += [f"{figure} = {value:.4g}" for figure, value in found.items()]
    lines.append(f"code = {entry.conversion.code}")
    return lines


if __name__ == "__main__":
    sys.exit(run(figures, sys.argv))
