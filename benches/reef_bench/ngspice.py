import re
import resource
import subprocess
from pathlib import Path

# Gmin and source stepping may fail on the way to an operating point that is then found, so a
# failure line that names a stepping method does not fail the run. ngspice falls back to a
# transient operating point when Newton and stepping both fail, and every bench must start from
# a true DC point, so that line fails the run.
FAILURE_LINE = re.compile(r"^\s*error\b|timestep too small|doanalyses|simulation interrupted"
                          r"|singular matrix|transient op|^(?!.*stepping).*\bfailed\b", re.IGNORECASE)
TRANSIENT_OP = "Transient op started"


class NgspiceError(Exception):
    pass


def check_log(text, returncode, deck):
    """Raises NgspiceError when the log or the exit code shows a failed or voided run."""
    if TRANSIENT_OP in text:
        raise NgspiceError(f"{deck}: no DC operating point, ngspice started a transient one")
    failures = [line.strip() for line in text.splitlines() if FAILURE_LINE.search(line)]
    if returncode != 0 or failures:
        first = f": {failures[0]}" if failures else ""
        raise NgspiceError(f"{deck}: ngspice exited with {returncode}{first}")


def run(folder, deck_name, log_name):
    """Runs ngspice in batch mode on folder/deck_name with its output in folder/log_name.
    Returns the CPU seconds and the log text, or raises NgspiceError."""
    folder = Path(folder)
    deck = folder / deck_name
    if not deck.is_file():
        raise NgspiceError(f"{deck} is missing")
    log_path = folder / log_name
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        # A transient operating point can run for many minutes and is refused anyway,
        # so ngspice is stopped as soon as it starts one.
        while process.poll() is None:
            try:
                process.wait(timeout=1)
            except subprocess.TimeoutExpired:
                if TRANSIENT_OP in log_path.read_text(errors="replace"):
                    process.kill()
                    process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log_path.read_text(errors="replace")
    check_log(text, process.returncode, deck)
    return cpu, text
