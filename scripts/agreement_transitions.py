import sys

from linearity import LEAST_PER_LSB, SweepError, check_sweep, read_sweep, transitions
from tdc_records import STAGES, RecordError, number, read_lines, read_records, report

PARAMETER_NAMES = ("trim_code", "start", "stop", "offset", "done")


def read_offsets(path):
    """Arbiter offsets 1..63 in ps from the model's parameter file, every line of which must parse.

    Lines that begin with # are comments."""
    offsets = {}
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{line_number}"
        if len(words) != 3 or words[0] not in PARAMETER_NAMES or not words[1].isdigit():
            raise RecordError(f"{where}: a parameter line is 'name index value' with a known name")
        value = number(words[2], where)
        if words[0] == "offset":
            index = int(words[1])
            if not 1 <= index <= STAGES or index in offsets:
                raise RecordError(f"{where}: a stray or repeated offset for arbiter {index}")
            offsets[index] = value
    missing = [k for k in range(1, STAGES + 1) if k not in offsets]
    if missing:
        raise RecordError(f"{path}: no offset for arbiter {missing[0]} ({len(missing)} missing)")
    return offsets


def tap_transitions(labels, offsets):
    """Levels of arbiters 1..63 in the transistor run, in ps.

    The taps of each line are timed from their own pin. The edges meet at stage k at the interval
    start tap - stop tap, and arbiter k reads 1 from its offset above that."""
    with_taps = [name for name, entry in labels.items() if entry.taps]
    if len(with_taps) != 1:
        raise RecordError(f"{len(with_taps)} labels with taps, expected exactly one")
    name = with_taps[0]
    taps = labels[name].complete_taps(name)
    return [taps[k][0] - taps[k][1] + offsets[k] for k in range(1, STAGES + 1)]


def figures(transistor_log, parameters, sweep_path):
    levels = tap_transitions(read_records(transistor_log), read_offsets(parameters))
    lsb = (levels[-1] - levels[0]) / (STAGES - 1)
    if lsb <= 0:
        raise RecordError(f"the start line is not slower than the stop line (LSB {lsb:.2f} ps)")

    # with the encoder counting ones, code j begins at the j-th lowest level
    measured = sorted(levels)
    try:
        points = read_sweep(sweep_path)
        step = check_sweep(points)
    except SweepError as error:
        raise RecordError(str(error)) from None
    if lsb < LEAST_PER_LSB * step:
        raise RecordError(f"{lsb / step:.1f} sweep intervals per LSB, at least {LEAST_PER_LSB} are needed")
    modelled = transitions(points, step)

    errors = [(model - transistors) / lsb for model, transistors in zip(modelled, measured)]
    code = max(range(1, STAGES + 1), key=lambda j: (abs(errors[j - 1]), -j))
    peak = errors[code - 1]
    return [
        f"transition {code} transistors {measured[code - 1]:.2f} ps model {modelled[code - 1]:.2f} ps",
        f"lsb_taps_ps = {lsb:.4g}",
        f"transition_error_lsb = {abs(peak):.4g}",
        f"transition_error_peak_lsb = {peak:.4g}",
        f"transition_error_code = {code}",
    ]


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(f"usage: {sys.argv[0]} TRANSISTOR_LOG PARAMETER_FILE MODEL_SWEEP", file=sys.stderr)
        sys.exit(2)
    sys.exit(report(lambda: figures(*sys.argv[1:])))
