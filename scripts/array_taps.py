import sys

from tap_linearity import tap_figures
from tdc_records import measured_label, run


def figures(labels):
    name, entry = measured_label(labels, "the run log")

    found = tap_figures(entry.complete_taps(name))
    lines = [f"{name} {entry.conversion.interval_ps:g} ps code {entry.conversion.code}"]
    lines += [f"{figure} = {value:.4g}" for figure, value in found.items()]
    lines.append(f"code = {entry.conversion.code}")
    return lines


if __name__ == "__main__":
    sys.exit(run(figures, sys.argv))
