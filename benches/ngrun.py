"""Runs one ngspice deck in batch mode and refuses any run that did not reach its end.

ASAP7 runs can abort with exit code 0, so the exit code alone proves nothing: every deck that goes
through here ends its .control block with `echo RUN_COMPLETE`, and a log without that line, or with
an error line, raises SimulationFailed.
"""

import math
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


# A run continued from another's state


def final_lines(nodes):
    """Control lines that print the last value of each of NODES into the log."""
    return ["let last = length(time) - 1", *(f"print v({node})[last]" for node in nodes)] if nodes else []


def restart_nodes(names, deck_text):
    """Of the vector NAMES in a data file of DECK_TEXT, the nodes that a run can start from: every node
    but those a voltage source sets and the devices' internal ones."""
    sources = {line.split()[1].lower() for line in deck_text.splitlines() if line[:1] in "Vv" and len(line.split()) > 3}
    # an operating point's data file repeats its first vector as the scale
    return list(dict.fromkeys(name for name in names if name != "time" and "#" not in name and name.lower() not in sources))


def final_state(log, nodes):
    """The last value of each of NODES from a run's log."""
    found = dict(re.findall(r"(?m)^v\(([^)\s]+)\)\[last\]\s*=\s*(\S+)", log))
    missing = [node for node in nodes if node not in found]
    if missing:
        raise SimulationFailed(f"the run's log lacks the final voltage of {missing[:5]}")
    try:
        state = {node: float(found[node]) for node in nodes}
    except ValueError as error:
        raise SimulationFailed(f"a final voltage is not a number: {error}") from None
    if not all(map(math.isfinite, state.values())):
        raise SimulationFailed("a final voltage is not finite")
    return state


def joined(before, after, t_cut):
    """Waveforms of a run up to T_CUT and of the run started from its state there, on one time axis."""
    # imported here, so that this module's start time, which opens every bench's wall time, comes first
    import numpy as np

    from model.measure import MeasurementError

    keep = before["time"] < t_cut
    if set(before) != set(after) or not keep.any() or len(after["time"]) < 2 or after["time"][0] != 0:
        raise MeasurementError("the two runs do not join: other columns, or an empty side")
    return {key: np.concatenate([before[key][keep], after[key] + (t_cut if key == "time" else 0.0)]) for key in before}
