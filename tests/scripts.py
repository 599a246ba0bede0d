# Command-line runs of the layout scripts

import subprocess
import sys
from pathlib import Path


def run(script, path, *extra, timeout=120):
    """Run a script on a file; its completed process and its name = number figures."""
    print(f"{Path(script).stem} on {Path(path).name} {' '.join(map(str, extra))}")
    result = subprocess.run([sys.executable, str(script), str(path), *map(str, extra)],
                            capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures
