import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run(script, *args):
    return subprocess.run([sys.executable, str(ROOT / "meas" / script), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
