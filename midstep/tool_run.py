"""Running a tool of the flow or of a testbench with its output kept in a log."""
import os
import subprocess
from pathlib import Path


def run_logged(command, work, log, env=None, *, error):
    """Run command in work, write its stdout and stderr to work/log and return its stdout.

    env adds to the inherited environment. A non-zero exit raises error, naming the log.
    """
    command = [str(part) for part in command]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            env={**os.environ, **(env or {})})
    (Path(work) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise error(f"{command[0]} failed (exit {result.returncode}), see {Path(work) / log}")
    return result.stdout
