import sys

from tap_linearity import tap_figures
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
    for name, entry in labels.items():
        if entry.taps:
            return entry.complete_taps(name)
    raise RecordError("no taps records")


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
    taps = tap_figures(first_taps(labels))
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
    lines += [
        f"code_errors = {errors}",
        f"offset_code = {at_zero[0].code}",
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
