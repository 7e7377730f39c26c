import sys

from tdc_records import STAGES, RecordError, run

QUIET = "quiet"
# The deck times the taps up to this stage. A mid-scale interval releases the start line before its
# edge reaches the last stages, so those taps may never rise.
LAST_TAP = 56


def skews(labels, name):
    entry = labels.get(name)
    if entry is None or entry.conversion is None:
        raise RecordError(f"no conversion for label {name}")
    taps = entry.complete_taps(name, LAST_TAP)
    return entry.conversion.code, [taps[k][1] - taps[k][0] for k in range(LAST_TAP + 1)]


def position(skew, threshold, name):
    """Fractional stage where the skew falls through the threshold."""
    for k in range(LAST_TAP):
        if skew[k] >= threshold > skew[k + 1]:
            return k + (skew[k] - threshold) / (skew[k] - skew[k + 1])
    raise RecordError(f"label {name}: the skew never falls through {threshold:g} ps")


def figures(labels):
    quiet_code, quiet_skew = skews(labels, QUIET)
    if not 0 < quiet_code < LAST_TAP:
        raise RecordError(f"quiet code {quiet_code} is not inside 1 to {LAST_TAP - 1}")
    setup = (quiet_skew[quiet_code] + quiet_skew[quiet_code + 1]) / 2
    quiet_position = position(quiet_skew, setup, QUIET)

    drooped = [name for name in labels if name != QUIET]
    if not drooped:
        raise RecordError("no drooped label beside quiet")

    lines = [f"{QUIET} code {quiet_code} position {quiet_position:.3f} setup {setup:.2f} ps"]
    shift = 0.0
    code_shift = 0
    for name in drooped:
        code, skew = skews(labels, name)
        moved = position(skew, setup, name) - quiet_position
        lines.append(f"{name} code {code} shift {moved:+.3f} LSB")
        shift = max(shift, abs(moved))
        code_shift = max(code_shift, abs(code - quiet_code))

    lines += [
        f"shift_lsb = {shift:.3f}",
        f"code_mid = {quiet_code}",
        f"code_shift = {code_shift}",
    ]
    return lines


if __name__ == "__main__":
    sys.exit(run(figures, sys.argv))
