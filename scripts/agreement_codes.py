import sys

from tdc_records import RecordError, read_records, report


def outputs(labels, source):
    """Code of every labelled conversion that the control logic reported valid."""
    codes = {}
    for name, entry in labels.items():
        if entry.logic is None:
            continue
        code, valid, late = entry.logic
        if not valid or late:
            raise RecordError(f"{source}: conversion {name} is not valid (valid {int(valid)}, late {int(late)})")
        codes[name] = code
    if not codes:
        raise RecordError(f"{source}: no logic records")
    return codes


def figures(transistor_log, model_log):
    transistors = read_records(transistor_log)
    measured = outputs(transistors, transistor_log)
    modelled = outputs(read_records(model_log), model_log)
    if set(measured) != set(modelled):
        raise RecordError(f"the two runs hold other conversions: {sorted(measured)} and {sorted(modelled)}")

    lines, worst = [], 0
    for name in measured:
        interval = transistors[name].conversion.interval_ps if transistors[name].conversion else float("nan")
        error = modelled[name] - measured[name]
        worst = max(worst, abs(error))
        lines.append(f"{name} {interval:g} ps transistors {measured[name]} model {modelled[name]} error {error:+d}")
    lines.append(f"code_error_lsb = {worst}")
    return lines


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(f"usage: {sys.argv[0]} TRANSISTOR_LOG MODEL_LOG", file=sys.stderr)
        sys.exit(2)
    sys.exit(report(lambda: figures(sys.argv[1], sys.argv[2])))
