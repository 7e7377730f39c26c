import subprocess
import sys
from pathlib import Path

SCRIPTS = Path(__file__).parents[1] / "scripts"
CASES = Path(__file__).parent / "cases"


def run(script, log):
    return subprocess.run([sys.executable, SCRIPTS / script, log], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}
