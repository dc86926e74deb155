import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass

from . import kit_views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join("tests", "bench", "error_sweep.v")
RTL = os.path.join("rtl", "rca8.v")
VIEWS = [os.path.join("views", "verilog", f"amble_{family}_1.v") for family in ("inxa1", "inxa2", "inxa3", "fa", "ha")]
CONFIGURATIONS = [(kind, nab) for kind in (1, 2, 3) for nab in range(9)]
PAIRS = 65536
TIMEOUT = 1800      # seconds for the sweep

CONFIG = re.compile(r"config kind=(\d+) nab=(\d+) errors=(\d+) ed_sum=(\d+) red_sum=(\S+)")
DONE = re.compile(r"done (\d+)")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sums:
    errors: int
    ed_sum: int
    red_sum: float

    @property
    def mred(self):
        return self.red_sum / PAIRS


def parse(text, configurations=CONFIGURATIONS, where="error_sweep output"):
    """Sums of every configuration in the testbench output, by (KIND, NAB)."""
    found = {}
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("config"):
            match = CONFIG.fullmatch(line)
            if not match:
                raise BenchError(f"{where}:{number}: cannot read {line!r}")
            kind, nab, errors, ed_sum = (int(field) for field in match.groups()[:4])
            try:
                red_sum = float(match.group(5))
            except ValueError:
                raise BenchError(f"{where}:{number}: cannot read red_sum {match.group(5)!r}") from None
            if not math.isfinite(red_sum) or red_sum < 0:
                raise BenchError(f"{where}:{number}: red_sum {match.group(5)!r} is not a finite sum")
            if (kind, nab) in found:
                raise BenchError(f"{where}:{number}: KIND {kind} NAB {nab} is reported twice")
            if (kind, nab) not in configurations:
                raise BenchError(f"{where}:{number}: KIND {kind} NAB {nab} was not asked for")
            found[(kind, nab)] = Sums(errors, ed_sum, red_sum)
        elif line.startswith("done"):
            match = DONE.fullmatch(line)
            if not match:
                raise BenchError(f"{where}:{number}: cannot read {line!r}")
            done = int(match.group(1))

    # COMPLETENESS
    missing = [f"KIND {kind} NAB {nab}" for kind, nab in configurations if (kind, nab) not in found]
    if missing:
        raise BenchError(f"{where}: {len(missing)} of {len(configurations)} configurations missing "
                         f"({', '.join(missing[:5])}{', ...' if len(missing) > 5 else ''})")
    if done is None:
        raise BenchError(f"{where}: no done line, the sweep did not finish")
    if done != len(found):
        raise BenchError(f"{where}: done line counts {done} configurations, the output has {len(found)}")
    return found


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH, Icarus Verilog is needed for the error sweep")
    return path


def _messages(stream):
    # The kit's cell models give one "sorry: ifnone" line for every conditional path, which is harmless.
    return "\n".join(line for line in stream.splitlines() if "sorry: ifnone" not in line)[-3000:]


def run(folder, root=ROOT, views=None):
    """Compiles and runs the error sweep in folder, and returns its sums by (KIND, NAB).

    views is a folder of cell views to use instead of the committed views/verilog.
    """
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    try:
        models = kit_views.models()
    except RuntimeError as error:
        raise BenchError(f"cannot find the kit's cell models ({error})") from None
    cells = [os.path.join(views, os.path.basename(path)) if views else os.path.join(root, path) for path in VIEWS]
    sources = [os.path.join(root, path) for path in (BENCH, RTL)] + cells + models
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{path}: no such file")

    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "error_sweep.vvp")
    compiled = subprocess.run([iverilog, "-g2012", "-o", image, *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog exited with {compiled.returncode}:\n{_messages(compiled.stderr)}")
    try:
        swept = subprocess.run([vvp, "-n", image], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"vvp did not finish the sweep in {TIMEOUT} s") from None
    output = os.path.join(folder, "error_sweep.log")
    with open(output, "w") as handle:
        handle.write(swept.stdout)
    if swept.returncode != 0:
        raise BenchError(f"vvp exited with {swept.returncode}:\n{swept.stdout[-3000:]}{_messages(swept.stderr)}")
    return parse(swept.stdout, CONFIGURATIONS, output)
