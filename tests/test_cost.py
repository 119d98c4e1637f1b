import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# a bench that spends about 0.4 s of CPU in a child and 0.6 s asleep
BENCH = """
import subprocess, sys, time
sys.path.insert(0, {root!r})
from benches import ngrun
subprocess.run([sys.executable, "-c", "import time\\nend = time.process_time() + 0.4\\nwhile time.process_time() < end: pass"], check=True)
time.sleep(0.6)
ngrun.print_cost()
"""


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_cost_counts_the_children_cpu_and_the_wall_time():
    done = subprocess.run([sys.executable, "-c", BENCH.format(root=str(ROOT))], capture_output=True, text=True, check=True)
    values = figures(done.stdout)
    assert 0.35 <= values["cpu_s"] < 0.75
    assert values["wall_s"] >= 0.95
