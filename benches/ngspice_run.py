"""Batch ngspice runs of the command benches, and the figure lines that they print."""

import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*")
NGSPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such (command|vector)|"
    r"is not a valid .* line|undefined parameter|unable to open|ic on non-existent node|"
    r"too (few|many) parameters for subcircuit", re.I | re.M)


class NgspiceError(Exception):
    pass


def run_batch(folder, deck_name, log_name):
    """Run one deck in folder, its output into log_name. A non-zero exit or an error line fails."""
    log = folder / log_name
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    error = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or error:
        line = text[error.start():].split("\n")[0].strip() if error else f"exit code {done.returncode}"
        raise NgspiceError(f"ngspice failed in {folder}: {line}")
