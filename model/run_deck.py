import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class DeckError(Exception):
    pass


def run_settings():
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        value = os.environ.get(name)
        if not value:
            raise DeckError(f"{name} is not set; run this through signoff sim")
        found[name] = value if name == "SIGNOFF_VDD" else Path(value).resolve()
    return found


# DECKS
# A deck names the project's files from its root and the run's own files by a capitalised
# placeholder (HEADER, NETLIST and others); each run gets its own copy with absolute paths.
def write_deck(template, folder, includes, words=None):
    lines = []
    for line in Path(template).read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].lower() == ".include":
            name = parts[1]
            if name in includes:
                line = f".include {includes[name]}"
            elif not name.startswith("/"):
                line = f".include {ROOT / name}"
        for word, replacement in (words or {}).items():
            line = line.replace(word, replacement)
        lines.append(line)
    deck = Path(folder) / Path(template).name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ngspice(deck):
    """Run a deck in its own folder with one thread; return its log, or fail on any error."""
    folder = deck.parent
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or ("meas" in lowered and "failed" in lowered):
            raise DeckError(f"{log}: {line.strip()}")
    return text


# FIGURES
# A deck run by this script marks each figure line with a leading "figure"; only those are printed.
def main(argv):
    parser = argparse.ArgumentParser(description="run a deck on the run's header and cells and print its figures")
    parser.add_argument("deck", help="deck with .include HEADER and .include NETLIST")
    options = parser.parse_args(argv[1:])
    try:
        settings = run_settings()
        deck = write_deck(ROOT / options.deck, settings["SIGNOFF_DIR"],
                          {"HEADER": settings["SIGNOFF_HEADER"], "NETLIST": settings["SIGNOFF_NETLIST"]})
        text = ngspice(deck)
    except DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures = [line.split(None, 1)[1] for line in text.splitlines() if line.startswith("figure ")]
    if not figures:
        print(f"error: {deck.with_suffix('.log')} has no figure lines", file=sys.stderr)
        return 1
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
