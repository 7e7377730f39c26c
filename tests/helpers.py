import subprocess
import sys
from pathlib import Path

SCRIPTS = Path(__file__).parents[1] / "scripts"
CASES = Path(__file__).parent / "cases"


def run(script, log):
    return subprocess.run([sys.executable, SCRIPTS / script, log], capture_output=True, text=True)


def rewrite_taps(source, target, change):
    """Copy a case log, passing the words of every taps record through change."""
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if words and words[0] == "taps":
            change(words)
        lines.append(" ".join(words))
    target.write_text("\n".join(lines) + "\n")
    return target


def swap_lines(words):
    words[3], words[4] = words[4], words[3]


def fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}
