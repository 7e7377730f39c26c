import sys

from tdc_records import STAGES, RecordError, run


def straight_line(conversions):
    inside = [c for c in conversions if 0 < c.code < STAGES]
    intervals = [c.interval_ps for c in inside]
    if len(set(intervals)) < 2:
        return None

    mean_interval = sum(intervals) / len(inside)
    mean_code = sum(c.code for c in inside) / len(inside)
    spread = sum((c.interval_ps - mean_interval) ** 2 for c in inside)
    slope = sum((c.interval_ps - mean_interval) * (c.code - mean_code) for c in inside) / spread
    return lambda interval: min(max(mean_code + slope * (interval - mean_interval), 0), STAGES)


def failures(conversions):
    """Failure kinds of each conversion, which must be sorted by interval."""
    line = straight_line(conversions)
    kinds = {}
    largest = None  # largest code at a smaller interval
    index = 0
    for conversion in conversions:
        while conversions[index].interval_ps < conversion.interval_ps:
            code = conversions[index].code
            largest = code if largest is None else max(largest, code)
            index += 1

        found = []
        if conversion.bubbled:
            found.append("bubbled")
        if largest is not None and conversion.code < largest:
            found.append("non-monotonic")
        if line is None:
            found.append("no-line")
        elif abs(conversion.code - line(conversion.interval_ps)) > 1:
            found.append("off-line")
        kinds[conversion.label] = found
    return line, kinds


def line_delays(labels):
    for name, entry in labels.items():
        if entry.taps:
            taps = entry.complete_taps(name)
            start_delay = (taps[STAGES][0] - taps[0][0]) / STAGES
            stop_delay = (taps[STAGES][1] - taps[0][1]) / STAGES
            return start_delay, stop_delay
    raise RecordError("no taps records")


def figures(labels):
    conversions = sorted((entry.conversion for entry in labels.values() if entry.conversion),
                         key=lambda c: c.interval_ps)
    if not conversions:
        raise RecordError("no conversion records")

    at_zero = [c for c in conversions if c.interval_ps == 0]
    if len(at_zero) != 1:
        raise RecordError(f"{len(at_zero)} conversions at interval 0, expected exactly one")
    start_delay, stop_delay = line_delays(labels)
    lsb = start_delay - stop_delay

    line, kinds = failures(conversions)
    lines = []
    if line is None:
        lines.append("note: fewer than two intervals with 0 < code < 63, so no line is fitted "
                     "and every conversion counts as an error")
    for c in conversions:
        lines.append(f"{c.label} {c.interval_ps:g} ps code {c.code} {' '.join(kinds[c.label]) or 'ok'}")

    errors = sum(1 for found in kinds.values() if found)
    lines += [
        f"code_errors = {errors}",
        f"offset_code = {at_zero[0].code}",
        f"lsb_ps = {lsb:.4g}",
        f"t1_ps = {start_delay:.4g}",
        f"t2_ps = {stop_delay:.4g}",
        f"range_ns = {STAGES * lsb / 1000:.4g}",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(run(figures, sys.argv))
