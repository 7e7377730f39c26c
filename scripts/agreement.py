import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "agreement.sp"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
COSIM = ROOT / "tb" / "selkie_vernier_ctrl_cosim.sv"
MODEL = [ROOT / "model" / "selkie_vernier_model.sv", ROOT / "model" / "agreement_tb.sv"]

# the transfer deck's control logic is built by make with the same hold-off
HOLD_OFF = 1

# as signoff sets them for its own ngspice runs on this kit
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class BenchError(Exception):
    pass


def step(command, folder, log_name):
    """Run one step in the run folder; its output goes to log_name, and a failure stops the bench."""
    log = folder / log_name
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed with {done.returncode}; see {log}")
    return log


def deck_text(header, netlist):
    """The agreement deck with the corner's models and cells, its project includes made absolute."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        body.append(f".include {ROOT / match[1]}" if match else line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def intervals():
    found = dict(re.findall(r"(?m)^\.param interval([1-8]) = (\d+)p$", DECK.read_text()))
    if sorted(found) != [str(n) for n in range(1, 9)]:
        raise BenchError(f"{DECK} does not give interval1 to interval8 in ps")
    return [f"+interval{n}={found[str(n)]}" for n in range(1, 9)]


def characterisation(folder):
    """The model's characterisation with its sweep, started in a folder of its own beside the transistor run."""
    folder.mkdir(exist_ok=True)
    log = open(folder / "characterise.log", "w")
    command = [sys.executable, ROOT / "model" / "characterise.py"]
    process = subprocess.Popen(command, cwd=folder, env={**os.environ, "SIGNOFF_DIR": str(folder)}, stdout=log,
                               stderr=subprocess.STDOUT)
    log.close()
    return process


def run(folder, header, netlist):
    # read before the half-hour transient, so that a deck without its intervals fails at once
    model_intervals = intervals()
    characterised = folder / "characterisation"
    parameters = characterised / "model_parameters.txt"

    # The characterisation runs beside the transistor run, which takes about three times as long,
    # so the bench takes about as long as that run alone.
    characterise = characterisation(characterised)
    try:
        # TRANSISTORS UNDER THE CONTROL LOGIC
        step(["iverilog", "-g2012", "-s", "selkie_vernier_ctrl_cosim", f"-Pselkie_vernier_ctrl_cosim.HOLD_OFF={HOLD_OFF}",
              "-o", "selkie_vernier_ctrl.vvp", COSIM, *RTL], folder, "cosim_build.log")
        (folder / "agreement.sp").write_text(deck_text(header, netlist))
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        transistor_log = step(["ngspice", "-b", "agreement.sp"], folder, "agreement.log")
        if re.search(r"(?m)^(Error|.*fatal)", transistor_log.read_text()):
            raise BenchError(f"ngspice reported an error; see {transistor_log}")
    except BaseException:
        characterise.kill()
        characterise.wait()
        raise
    if characterise.wait() != 0:
        raise BenchError(f"model/characterise.py failed with {characterise.returncode}; see "
                         f"{folder / 'characterisation' / 'characterise.log'}")

    # MODEL UNDER THE SAME LOGIC
    step(["iverilog", "-g2012", f'-Pagreement_tb.PARAMETER_FILE="{parameters}"',
          f"-Pagreement_tb.HOLD_OFF={HOLD_OFF}", "-s", "agreement_tb", "-o", "agreement_model.vvp",
          *MODEL, *RTL], folder, "model_build.log")
    model_log = step(["vvp", "-n", "agreement_model.vvp", *model_intervals], folder, "model.log")

    # CODES AT THE EIGHT INTERVALS, THEN THE TRANSITIONS FROM THE TAPS
    status = 0
    for command in (["agreement_codes.py", transistor_log, model_log],
                    ["agreement_transitions.py", transistor_log, parameters, characterised / "sweep.txt"]):
        compare = subprocess.run([sys.executable, ROOT / "scripts" / command[0], *command[1:]],
                                 capture_output=True, text=True)
        print(compare.stdout, end="")
        print(compare.stderr, end="", file=sys.stderr)
        status = status or compare.returncode
    return status


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    try:
        return run(folder, header, netlist)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
