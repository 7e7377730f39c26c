import sys
from statistics import linear_regression

from tap_linearity import tap_figures
from tdc_records import STAGES, RecordError, run


def straight_line(conversions):
    inside = [c for c in conversions if 0 < c.code < STAGES]
    intervals = [c.interval_ps for c in inside]
    if len(set(intervals)) < 2:
        return None

    slope, intercept = linear_regression(intervals, [c.code for c in inside])
    return lambda interval: min(max(intercept + slope * interval, 0), STAGES)


def failures(conversions, outputs):
    """Failure kinds of each conversion, which must be sorted by interval; outputs holds the logic's."""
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
        code, valid, late = outputs[conversion.label]
        if not valid or late:
            found.append("invalid")
        elif code != conversion.code and not conversion.bubbled:
            found.append("encoder")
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


def first_taps(labels):
    """Name and taps of the first label with taps."""
    for name, entry in labels.items():
        if entry.taps:
            return name, entry.complete_taps(name)
    raise RecordError("no taps records")


def offset(taps, taps_interval, conversions):
    """Code of the transfer's line at zero interval, the arbiters' threshold and its bracket (ps).

    With the stop line launched taps_interval after the start line, the edges meet at stage k at
    the interval skew[k] = start tap - stop tap + taps_interval, and code k begins at
    skew[k] + threshold, where the threshold is how far the start edge must lead for an arbiter to
    read 1. A conversion at interval d with code c (0 < c < 63, no bubble) puts the threshold at or
    above d - skew[c + 1] and below d - skew[c]; the midpoint of the brackets' overlap is taken.
    The least-squares line through the 63 transitions, code k at a + b k, reads -a / b at zero
    interval: 0 when code k begins at k LSB, negative when the codes read low."""
    skew = [taps[k][0] - taps[k][1] + taps_interval for k in range(STAGES + 1)]
    inside = [c for c in conversions if 0 < c.code < STAGES and not c.bubbled]
    if not inside:
        return None
    low = max(c.interval_ps - skew[c.code + 1] for c in inside)
    high = min(c.interval_ps - skew[c.code] for c in inside)
    threshold = (low + high) / 2
    codes = range(1, STAGES + 1)
    slope, intercept = linear_regression(codes, [skew[k] + threshold for k in codes])
    return -intercept / slope, threshold, high - low


def window(labels, conversions):
    """Worst done margin, stop-line margin, longest interval done before the capture, latest done (ps)."""
    rows = []
    for conversion in conversions:
        entry = labels[conversion.label]
        for kind in ("completion", "release"):
            if getattr(entry, kind) is None:
                raise RecordError(f"label {conversion.label}: no {kind} record")
        done, capture = entry.completion
        last_tap, release = entry.release
        rows.append((capture - done, release - last_tap, capture - (done - conversion.interval_ps), done))
    done_margin, line_margin, longest, latest = zip(*rows)
    return min(done_margin), min(line_margin), min(longest), max(latest)


def figures(labels):
    conversions = sorted((entry.conversion for entry in labels.values() if entry.conversion),
                         key=lambda c: c.interval_ps)
    if not conversions:
        raise RecordError("no conversion records")

    at_zero = [c for c in conversions if c.interval_ps == 0]
    if len(at_zero) != 1:
        raise RecordError(f"{len(at_zero)} conversions at interval 0, expected exactly one")
    taps_name, tap_times = first_taps(labels)
    if labels[taps_name].conversion is None:
        raise RecordError(f"label {taps_name}: taps without a conversion record")
    taps = tap_figures(tap_times)
    centre = offset(tap_times, labels[taps_name].conversion.interval_ps, conversions)
    lsb = taps["lsb_ps"]
    done_margin, line_margin, longest, latest_done = window(labels, conversions)

    outputs = {}
    for c in conversions:
        if labels[c.label].logic is None:
            raise RecordError(f"label {c.label}: no logic record")
        outputs[c.label] = labels[c.label].logic
    flagged = [name for name, entry in labels.items() if entry.logic and not entry.conversion]
    if not flagged:
        raise RecordError("no conversion that must set late (a logic record without a conversion)")

    line, kinds = failures(conversions, outputs)
    for name in flagged:
        code, valid, late = labels[name].logic
        kinds[name] = [] if late and not valid else ["not-late"]
    lines = []
    if line is None:
        lines.append("note: fewer than two intervals with 0 < code < 63, so no line is fitted "
                     "and every conversion counts as an error")
    for c in conversions:
        lines.append(f"{c.label} {c.interval_ps:g} ps code {c.code} logic {outputs[c.label][0]} "
                     f"{' '.join(kinds[c.label]) or 'ok'}")
    for name in flagged:
        code, valid, late = labels[name].logic
        lines.append(f"{name} late {int(late)} valid {int(valid)} {' '.join(kinds[name]) or 'ok'}")

    errors = sum(1 for found in kinds.values() if found)
    if centre is None:
        lines.append("note: no conversion with 0 < code < 63 brackets the arbiters' threshold, so "
                     "offset_lsb is not given")
    elif centre[2] < 0:
        lines.append(f"note: the codes bracket the arbiters' threshold {-centre[2]:.3g} ps apart; "
                     "the midpoint is used")
    lines += [
        f"code_errors = {errors}",
        f"offset_code = {at_zero[0].code}",
    ]
    if centre is not None:
        lines += [f"offset_lsb = {centre[0]:.4g}", f"threshold_ps = {centre[1]:.4g}",
                  f"threshold_bracket_ps = {centre[2]:.4g}"]
    lines += [
        f"lsb_ps = {lsb:.4g}",
        f"t1_ps = {taps['t1_ps']:.4g}",
        f"t2_ps = {taps['t2_ps']:.4g}",
        f"inl_taps_lsb = {taps['inl_taps_lsb']:.4g}",
        f"dnl_taps_lsb = {taps['dnl_taps_lsb']:.4g}",
        f"done_ns = {latest_done / 1000:.4g}",
        f"done_margin_ns = {done_margin / 1000:.4g}",
        f"line_margin_ns = {line_margin / 1000:.4g}",
        f"window_ns = {longest / 1000:.4g}",
        f"range_ns = {min(STAGES * lsb, longest) / 1000:.4g}",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(run(figures, sys.argv))
