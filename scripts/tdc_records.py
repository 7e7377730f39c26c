import math
import sys
from dataclasses import dataclass, field

STAGES = 63


class RecordError(Exception):
    pass


@dataclass
class Conversion:
    label: str
    interval_ps: float
    bits: str

    @property
    def code(self):
        return self.bits.count("1")

    @property
    def bubbled(self):
        return "01" in self.bits


@dataclass
class Label:
    conversion: Conversion | None = None
    taps: dict = field(default_factory=dict)  # stage -> (start_ps, stop_ps)
    completion: tuple | None = None  # (done_ps, capture_ps) after the launch edge
    release: tuple | None = None  # (last_stop_tap_ps, stop_release_ps) after the launch edge
    logic: tuple | None = None  # (code, valid, late) from the control logic

    def complete_taps(self, name, last=STAGES):
        missing = [stage for stage in range(last + 1) if stage not in self.taps]
        if missing:
            raise RecordError(f"label {name}: no taps for stage {missing[0]} ({len(missing)} stages missing)")
        return self.taps


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: '{text}' is not a finite number")
    return value


def parse_conversion(words, where):
    if len(words) != 4:
        raise RecordError(f"{where}: a conversion record has 4 fields, found {len(words)}")
    _, label, interval, bits = words
    if len(bits) != STAGES or set(bits) - {"0", "1"}:
        raise RecordError(f"{where}: bits must be {STAGES} characters of 0 and 1")
    return Conversion(label, number(interval, where), bits)


def parse_taps(words, where):
    if len(words) != 5:
        raise RecordError(f"{where}: a taps record has 5 fields, found {len(words)}")
    _, label, stage, start, stop = words
    if not stage.isdigit() or int(stage) > STAGES:
        raise RecordError(f"{where}: stage '{stage}' is not 0 to {STAGES}")
    return label, int(stage), number(start, where), number(stop, where)


def measured_label(labels, where):
    """The one label with taps, which must also hold a conversion."""
    with_taps = [name for name, entry in labels.items() if entry.taps]
    if len(with_taps) != 1:
        raise RecordError(f"{where}: {len(with_taps)} labels with taps, expected exactly one")
    name = with_taps[0]
    if labels[name].conversion is None:
        raise RecordError(f"{where}: no conversion for label {name}")
    return name, labels[name]


def parse_times(words, where):
    if len(words) != 4:
        raise RecordError(f"{where}: a {words[0]} record has 4 fields, found {len(words)}")
    _, label, first, second = words
    return label, (number(first, where), number(second, where))


def parse_logic(words, where):
    if len(words) != 5:
        raise RecordError(f"{where}: a logic record has 5 fields, found {len(words)}")
    _, label, code, valid, late = words
    if not code.isdigit() or int(code) > STAGES:
        raise RecordError(f"{where}: code '{code}' is not 0 to {STAGES}")
    if valid not in ("0", "1") or late not in ("0", "1"):
        raise RecordError(f"{where}: valid and late must be 0 or 1")
    return label, (int(code), valid == "1", late == "1")


def read_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as text:
            return text.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def read_records(path):
    """Return the log's labels, in order of first appearance."""
    labels = {}
    for line_number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words or words[0] not in ("conversion", "taps", "completion", "release", "logic"):
            continue
        where = f"{path}:{line_number}"

        if words[0] == "conversion":
            conversion = parse_conversion(words, where)
            entry = labels.setdefault(conversion.label, Label())
            if entry.conversion is not None:
                raise RecordError(f"{where}: a second conversion for label {conversion.label}")
            entry.conversion = conversion
        elif words[0] == "logic":
            label, outputs = parse_logic(words, where)
            entry = labels.setdefault(label, Label())
            if entry.logic is not None:
                raise RecordError(f"{where}: a second logic record for label {label}")
            entry.logic = outputs
        elif words[0] in ("completion", "release"):
            label, times = parse_times(words, where)
            entry = labels.setdefault(label, Label())
            if getattr(entry, words[0]) is not None:
                raise RecordError(f"{where}: a second {words[0]} record for label {label}")
            setattr(entry, words[0], times)
        else:
            label, stage, start, stop = parse_taps(words, where)
            entry = labels.setdefault(label, Label())
            if stage in entry.taps:
                raise RecordError(f"{where}: a second taps record for label {label} stage {stage}")
            entry.taps[stage] = (start, stop)

    if not labels:
        raise RecordError(f"{path}: no conversion, taps, completion, release or logic records")
    return labels


def report(compute):
    """Print the figures only when every one of them could be computed."""
    try:
        lines = compute()
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


def run(compute, argv):
    """Figures of one run log."""
    if len(argv) != 2:
        print(f"usage: {argv[0]} LOG", file=sys.stderr)
        return 2
    return report(lambda: compute(read_records(argv[1])))
