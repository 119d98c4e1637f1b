"""Runs one ngspice deck in batch mode and refuses any run that did not reach its end.

ASAP7 runs can abort with exit code 0, so the exit code alone proves nothing: every deck that goes
through here ends its .control block with `echo RUN_COMPLETE`, and a log without that line, or with
an error line, raises SimulationFailed.
"""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

END_MARK = "RUN_COMPLETE"
_ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|unable to open|is not a valid|too (few|many) parameters|undefined parameter|"
                     r"could not find a valid modelname|singular matrix")


STARTED = time.monotonic()


class SimulationFailed(RuntimeError):
    """ngspice did not finish the deck, or said something that makes its results worthless."""


def header_lines():
    """The lines that put the corner's models, temperature and parameters, and the leaf cells, in a deck.

    Under signoff they are the files it names in SIGNOFF_HEADER and SIGNOFF_NETLIST; both must exist.
    """
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SimulationFailed(f"{key} names no file; run the bench through signoff")
        lines.append(f'.include "{path}"')
    return lines


def run(deck_text, folder, name):
    """Write DECK_TEXT as FOLDER/NAME.sp, run it, and return the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    if END_MARK not in deck_text:
        raise SimulationFailed(f"deck {name} has no 'echo {END_MARK}' at the end of its .control block")
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [line.strip() for line in text.splitlines() if _ERRORS.search(line)]
    if done.returncode != 0 or bad or not re.search(rf"(?m)^{END_MARK}\s*$", text):
        reason = bad[0] if bad else f"exit code {done.returncode}" if done.returncode else "the run stopped before its end"
        raise SimulationFailed(f"ngspice on {deck}: {reason} (log: {log})")
    return text


def corner():
    """The corner's name and parameters as signoff passes them in the environment."""
    env = os.environ
    try:
        return {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"], "vdd": float(env["SIGNOFF_VDD"]),
                "temp": float(env["SIGNOFF_TEMP"]), "rscale": float(env["SIGNOFF_RSCALE"]),
                "cscale": float(env["SIGNOFF_CSCALE"]), "cwire": float(env["SIGNOFF_CWIRE"]),
                "wscale": float(env["SIGNOFF_WSCALE"])}
    except KeyError as missing:
        raise SimulationFailed(f"the environment lacks {missing}; run the bench through signoff") from None


def work_folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimulationFailed("SIGNOFF_DIR is not set; run the bench through signoff")
    return Path(path)


def print_cost():
    """The bench's CPU time (its own and every finished child's, ngspice's among them) and its wall time."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - STARTED:.1f}")
