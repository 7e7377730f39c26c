import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

from run_deck import DeckError, ngspice, run_settings, write_deck

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
STAGES = 63
PROBED_COLUMN = 32
SWEEP_MARGIN_LSB = 3     # intervals beyond the first and last transition
SWEEP_PER_LSB = 64
LINE_FIRST_STAGE = 3     # stages 1 and 2 still carry the input edge's shape
BISECTION_BOUND_PS = 160.0
BISECTION_RESOLUTION_PS = 2 * BISECTION_BOUND_PS / 2 ** 11


class CharacteriseError(Exception):
    pass


# RUN SETTINGS
def environment():
    try:
        found = run_settings()
    except DeckError as error:
        raise CharacteriseError(str(error)) from None
    number(found["SIGNOFF_VDD"], "SIGNOFF_VDD")
    return found


def typical_trim():
    text = (ROOT / "benches" / "typical_trim.spice").read_text()
    match = re.search(r"^\.param\s+trim_code\s*=\s*(\d+)", text, re.MULTILINE)
    if not match:
        raise CharacteriseError("benches/typical_trim.spice has no trim_code")
    return int(match.group(1))


# SPICE TEXT
def statements(text):
    """Statements with continuation lines joined and comments dropped."""
    found = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def subcircuit(path, name):
    body = None
    for line in statements(Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            body = [line]
        elif body is not None:
            body.append(line)
            if words[0].lower() == ".ends":
                return body
    raise CharacteriseError(f"{path} has no subcircuit {name}")


# DECKS
def deck_from(template, folder, includes, words=None):
    return write_deck(MODEL / template, folder, includes, words)


def simulate(deck):
    try:
        return ngspice(deck)
    except DeckError as error:
        raise CharacteriseError(str(error)) from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CharacteriseError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: '{text}' is not a finite number")
    return value


def records(text, name, fields):
    """Numbers of every log line that starts with name and has that many fields after it."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == fields + 1 and words[0] == name:
            found.append([number(word, f"{name} record") for word in words[1:]])
    return found


# STEP 1: TAP DELAYS
def starved_nodes(netlist):
    """Column 32's starved nodes, as the extracted or the schematic array names them."""
    text = netlist.read_text(errors="replace")
    nodes = {}
    for line in ("start", "stop"):
        flat = f"xcolumn{PROBED_COLUMN}_x{line}_x"
        nodes[line] = (f"xdut.xarray.{flat}" if re.search(rf"\s{flat}\s", text)
                       else f"xdut.xarray.xcolumn{PROBED_COLUMN}.x{line}.x")
    return nodes


def tap_delays(settings):
    folder = settings["SIGNOFF_DIR"]
    nodes = starved_nodes(settings["SIGNOFF_NETLIST"])
    deck = deck_from("tap_delays.sp", folder,
                     {"HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"]},
                     {"STARVED_START": nodes["start"], "STARVED_STOP": nodes["stop"]})
    return delays_from_log(simulate(deck), deck.with_suffix(".log"))


def delays_from_log(text, where):
    """Stage delays (0: pin to line input, K: tap K-1 to tap K), done delay and starved-node falls in ps."""
    pins = records(text, "pin_crossings", 2)
    taps = {}
    for record in records(text, "tap_crossings", 3):
        stage = int(record[0])
        if stage != record[0] or not 0 <= stage <= STAGES or stage in taps:
            raise CharacteriseError(f"{where}: a stray or repeated record for tap {record[0]:g}")
        taps[stage] = record[1:]
    done = records(text, "done_toggle", 1)
    falls = records(text, "starved_falls", 2)
    missing = [k for k in range(STAGES + 1) if k not in taps]
    if missing:
        raise CharacteriseError(f"{where}: no crossings for tap {missing[0]} ({len(missing)} taps missing)")
    for name, found in (("pin_crossings", pins), ("done_toggle", done), ("starved_falls", falls)):
        if len(found) != 1:
            raise CharacteriseError(f"{where}: {len(found)} {name} records, expected exactly one")

    start = [taps[0][0] - pins[0][0]] + [taps[k][0] - taps[k - 1][0] for k in range(1, STAGES + 1)]
    stop = [taps[0][1] - pins[0][1]] + [taps[k][1] - taps[k - 1][1] for k in range(1, STAGES + 1)]
    if min(start + stop) <= 0:
        raise CharacteriseError(f"{where}: a stage delay is not positive, so the taps did not rise in order")
    done_delay = done[0][0] - taps[STAGES][1]
    if done_delay <= 0:
        raise CharacteriseError(f"{where}: done toggled before the last stop tap rose")
    return {"start": start, "stop": stop, "done": done_delay, "falls": falls[0]}


def line_figures(delays):
    """LSB as the mean start stage less the mean stop stage (ps), and the stop line's length (ns).

    The LSB leaves out the first stages, whose delays still follow the line input's edge. The stop
    line runs from its input to its last tap, the time that the stop input must stay high.
    """
    start = delays["start"][LINE_FIRST_STAGE:]
    stop = delays["stop"][LINE_FIRST_STAGE:]
    lsb = sum(start) / len(start) - sum(stop) / len(stop)
    return {"lsb_ps": lsb, "stop_line_ns": sum(delays["stop"][1:]) * 1e-3}


# STEP 2: ARBITER OFFSETS
def tap_driver():
    """The stage's restoring inverter, with the gates that a tap drives in its own stage and the next."""
    body = subcircuit(ROOT / "spice" / "delay_stage.spice", "delay_stage")
    devices = [line.split() for line in body[1:-1] if line[0].lower() == "x"]
    inverter = [words for words in devices if words[2] == "x" and "out" in (words[1], words[3])]
    loads = [words for words in devices if words[2] in ("in", "out") and words not in inverter]
    if len(inverter) != 2 or not loads:
        raise CharacteriseError("spice/delay_stage.spice: no restoring inverter from x to out")
    lines = [".subckt tap_driver x out vdd vss"]
    lines += [" ".join(words) for words in inverter]
    # each load keeps its size; drain and source go to its own body
    lines += [" ".join([words[0], words[4], "out", words[4], words[4]] + words[5:]) for words in loads]
    lines.append(".ends tap_driver")
    return lines


def arbiter_with_nodes():
    """tspc_arbiter with its inner nets as ports, so that each copy can carry its column's wiring."""
    body = subcircuit(ROOT / "spice" / "tspc_arbiter.spice", "tspc_arbiter")
    ports = body[0].split()[2:]
    inner = sorted({node for line in body[1:-1] if line[0].lower() == "x" for node in line.split()[1:5]}
                   - set(ports))
    lines = [" ".join([".subckt", "tspc_arbiter_nodes"] + ports + inner)] + body[1:-1]
    lines.append(".ends tspc_arbiter_nodes")
    return lines, ports, inner


def column_wiring(netlist, inner):
    """Extracted capacitors on each column's taps, q and arbiter nets, in the copy's own names.

    A capacitor between two of these nets stays a coupling; one to any other net goes to ground.
    """
    local = {}
    for column in range(1, STAGES + 1):
        local[f"s{column}"] = (column, f"s{column}")
        local[f"p{column}"] = (column, f"p{column}")
        local[f"q{column}"] = (column, f"q{column}")
        for node in inner:
            local[f"xcolumn{column}_xarbiter_{node}"] = (column, f"{node}_{column}")

    wiring = {column: {} for column in range(1, STAGES + 1)}

    def add(column, first, second, value):
        pair = tuple(sorted((first, second)))
        wiring[column][pair] = wiring[column].get(pair, 0.0) + value

    inside = False
    for line in statements(netlist.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == "vernier_array"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            first, second = local.get(words[1]), local.get(words[2])
            if first is None and second is None:
                continue
            value = number(words[3], f"{netlist}: {words[0]}")
            if first is not None and second is not None and first[0] == second[0]:
                add(first[0], first[1], second[1], value)
            else:
                for end in (first, second):
                    if end is not None:
                        add(end[0], end[1], "0", value)
    return wiring


def ramps(falls):
    """Driver input ramps (d, ck) in s: the starved nodes' 90 to 10 % falls, stretched to 0 to 100 %."""
    return tuple(max(fall / 0.8, 1.0) * 1e-12 for fall in falls)


def arbiter_copies(path, netlist, falls, supply):
    arbiter, ports, inner = arbiter_with_nodes()
    if ports != ["d", "ck", "q", "vdd", "vss"]:
        raise CharacteriseError(f"tspc_arbiter ports are {' '.join(ports)}, expected d ck q vdd vss")
    wiring = column_wiring(netlist, inner)
    start_ramp, stop_ramp = ramps(falls)
    event = 0.5e-9

    lines = ["* written by model/characterise.py"]
    lines += tap_driver() + arbiter
    for column in range(1, STAGES + 1):
        d, ck, q = f"s{column}", f"p{column}", f"q{column}"
        inside = {node: f"{node}_{column}" for node in inner}
        lines += [
            f"* COPY {column}",
            f"vd{column} d_ramp{column} 0 pwl(0 {supply} {event:.4g} {supply} {event + start_ramp:.6g} 0)",
            f"vck{column} ck_ramp{column} 0 pwl(0 {supply} {event:.4g} {supply} {event + stop_ramp:.6g} 0)",
            f"xdriverd{column} d_ramp{column} {d} vdd 0 tap_driver",
            f"xdriverck{column} ck_ramp{column} {ck} vdd 0 tap_driver",
            f"xarbiter{column} {d} {ck} {q} vdd 0 {' '.join(inside.values())} tspc_arbiter_nodes",
            f"xclockload{column} {d} vdd 0 arbiter_clock_load",
            f"xdataload{column} {ck} vdd 0 arbiter_data_load",
            f"xcapture{column} {q} vdd 0 flop_input",
        ]
        lines += [f"cwire{column}_{index} {first} {second} {value:.4e}"
                  for index, ((first, second), value) in enumerate(sorted(wiring[column].items()))]
        # q low, d and ck low, precharged
        high = [inside[node] for node in ("n1", "n1a", "n2", "qb") if node in inside] + [f"xcapture{column}.x"]
        lines.append(f".ic v({d})=0 v({ck})=0 v({q})=0 " + " ".join(f"v({node})={supply}" for node in high))
    Path(path).write_text("\n".join(lines) + "\n")


def arbiter_deck(folder, header, copies, falls, supply):
    return deck_from("arbiter_offsets.sp", folder, {"HEADER": header, "COPIES": copies},
                     {"STOP_RAMP": f"{ramps(falls)[1]:.6g}", "SUPPLY": supply})


def arbiter_offsets(settings, falls):
    folder = settings["SIGNOFF_DIR"]
    copies = folder / "arbiter_copies.spice"
    arbiter_copies(copies, settings["SIGNOFF_NETLIST"], falls, settings["SIGNOFF_VDD"])
    deck = arbiter_deck(folder, settings["SIGNOFF_HEADER"], copies, falls, settings["SIGNOFF_VDD"])
    return offsets_from_log(simulate(deck), deck.with_suffix(".log"))


def offsets_from_log(text, where):
    """Each arbiter's offset in ps, the middle of its final bracket moved by its drivers' skew, and notes.

    A bracket that never left one end of the search holds an offset beyond it. That offset is taken
    at the end of the search, which understates it, and a note says so.
    """
    found = {}
    for record in records(text, "arbiter_offset", 4):
        column = int(record[0])
        if column != record[0] or not 1 <= column <= STAGES or column in found:
            raise CharacteriseError(f"{where}: a stray or repeated record for arbiter {record[0]:g}")
        found[column] = record[1:]
    missing = [column for column in range(1, STAGES + 1) if column not in found]
    if missing:
        raise CharacteriseError(f"{where}: no offset for arbiter {missing[0]} ({len(missing)} missing)")
    offsets = []
    notes = []
    for column in range(1, STAGES + 1):
        lower, upper, driver = found[column]
        if not 0 < upper - lower <= 2 * BISECTION_RESOLUTION_PS:
            raise CharacteriseError(f"{where}: arbiter {column} bracket {lower:.3f} to {upper:.3f} ps did not close")
        middle = (lower + upper) / 2
        if abs(middle) > BISECTION_BOUND_PS - BISECTION_RESOLUTION_PS:
            notes.append(f"note: arbiter {column} offset lies beyond {middle:+.0f} ps at its inputs, taken as that")
        offsets.append(middle + driver)
    return offsets, notes


# STEP 3: PARAMETER FILE
def write_parameters(path, trim_code, delays, offsets):
    lines = [f"trim_code 0 {trim_code}"]
    for name in ("start", "stop"):
        lines += [f"{name} {k} {value:.4f}" for k, value in enumerate(delays[name])]
    lines += [f"offset {k} {value:.4f}" for k, value in enumerate(offsets, 1)]
    lines.append(f"done 0 {delays['done']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


# STEP 4: MODEL SWEEP
def sweep_range(delays, offsets):
    """First interval, step and count that cover every transition with some way to spare, in ps."""
    start, stop = delays["start"][0], delays["stop"][0]
    levels = []
    for k in range(1, STAGES + 1):
        start += delays["start"][k]
        stop += delays["stop"][k]
        levels.append(start - stop + offsets[k - 1])
    lsb = (levels[-1] - levels[0]) / (STAGES - 1)
    if lsb <= 0:
        raise CharacteriseError(f"the start line is not slower than the stop line (LSB {lsb:.2f} ps)")
    step = lsb / SWEEP_PER_LSB
    first = min(levels) - SWEEP_MARGIN_LSB * lsb
    count = math.ceil((max(levels) + SWEEP_MARGIN_LSB * lsb - first) / step) + 1
    return first, step, count


def model_sweep(folder, parameters, trim_code, delays, offsets):
    first, step, count = sweep_range(delays, offsets)
    program = folder / "sweep.vvp"
    sweep = folder / "sweep.txt"
    compile_command = ["iverilog", "-g2012", "-o", str(program), f'-DPARAMETERS="{parameters}"',
                       str(MODEL / "selkie_vernier_model.sv"), str(MODEL / "sweep_tb.sv")]
    run_command = ["vvp", "-N", str(program), f"+first={first:.4f}", f"+step={step:.6f}", f"+count={count}",
                   f"+trim={trim_code}", f"+sweep={sweep}"]
    with open(folder / "sweep.log", "w") as log:
        for command in (compile_command, run_command):
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise CharacteriseError(f"{command[0]} failed (exit {result.returncode}), see {folder / 'sweep.log'}")
    return sweep


# STEP 5: INL AND DNL
def linearity(sweep):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "linearity.py"), str(sweep)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacteriseError(f"scripts/linearity.py failed: {result.stderr.strip()}")
    return result.stdout


def main(argv):
    parser = argparse.ArgumentParser(description="characterise the macro for its model and measure the INL")
    parser.parse_args(argv[1:])

    times = {}
    try:
        settings = environment()
        folder = settings["SIGNOFF_DIR"]
        trim_code = typical_trim()

        began = time.monotonic()
        delays = tap_delays(settings)
        times["tap_delays"] = time.monotonic() - began

        began = time.monotonic()
        offsets, notes = arbiter_offsets(settings, delays["falls"])
        times["arbiter_offsets"] = time.monotonic() - began

        parameters = folder / "model_parameters.txt"
        write_parameters(parameters, trim_code, delays, offsets)
        print(f"parameters written to {parameters}")

        began = time.monotonic()
        sweep = model_sweep(folder, parameters, trim_code, delays, offsets)
        times["model_sweep"] = time.monotonic() - began
        figures = linearity(sweep)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for step, seconds in times.items():
        print(f"{step} took {seconds:.0f} s")
    for note in notes:
        print(note)
    falls = delays["falls"]
    print(f"starved node falls {falls[0]:.1f} ps (start) and {falls[1]:.1f} ps (stop), column {PROBED_COLUMN}")
    print(f"t1 {sum(delays['start'][1:]) / STAGES:.2f} ps, t2 {sum(delays['stop'][1:]) / STAGES:.2f} ps, "
          f"offsets {min(offsets):.2f} to {max(offsets):.2f} ps")
    for name, value in line_figures(delays).items():
        print(f"{name} = {value:.4f}")
    print(figures, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
