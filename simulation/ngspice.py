"""ngspice runs in batch mode, one deck in its own folder with the kit's spiceinit."""

import os
import shutil
import subprocess
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    name: str
    folder: str
    log: str
    cpu_s: float


def log_failure(text):
    """The first sign of a failed run in an ngspice log, or None."""
    for marker in ("Error:", "error:", "Timestep too small"):
        if marker in text:
            return marker
    # a singular matrix that ngspice reports as a warning during the operating point is retried
    # with gmin stepping, so only an unwarned one voids the run
    for line in text.splitlines():
        if "singular matrix" in line and not line.startswith("Warning:"):
            return "singular matrix"
    return None


def run(deck_text, folder, name="run", failure=log_failure):
    """Write deck_text to folder/name.sp and run it, with its CPU time, raising on any failure.

    failure reads each output stream and names the first sign of a failed run, or returns None.
    """
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)

    # stdout and stderr go to their own files, because the models' debug lines on one stream
    # otherwise split ngspice's warnings on the other in mid-line
    environment = dict(os.environ, PDK="ihp-sg13g2")
    log_path, error_path = os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.err")
    with open(log_path, "w") as log, open(error_path, "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment,
                                   stdout=log, stderr=errors)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log_path) as log, open(error_path) as errors:
        text, error_text = log.read(), errors.read()

    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {deck}")
    for stream, content in ((log_path, text), (error_path, error_text)):
        found = failure(content)
        if found:
            raise SimulationError(f"'{found}' in {stream}")
    return Run(name, folder, text, usage.ru_utime + usage.ru_stime)
