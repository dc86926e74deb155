import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# a child that burns at least 1.5 s of CPU and prints the CPU time it counted itself
BURN = ("import time\n"
        "start = time.process_time()\n"
        "while time.process_time() - start < 1.5:\n"
        "    sum(range(10000))\n"
        "print(time.process_time())\n")


def shell(script):
    result = subprocess.run(["bash", "-c", f"set -euo pipefail\nsource .ci/cost.sh\n{script}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout.split("\n")


def test_cpu_of_the_run_counts_a_child_of_known_cpu():
    lines = shell(f"read_cpu\necho $cpu_total\n{sys.executable} -c '{BURN}'\nread_cpu\necho $cpu_total")
    before, burnt, after = float(lines[0]), float(lines[1]), float(lines[2])
    # the child's own count, plus the start of Python (well under 0.5 s)
    assert after - before == pytest.approx(burnt, abs=0.5)
    assert burnt >= 1.5


def test_stage_line_gives_the_cpu_of_its_stage():
    lines = shell("stage_start=$(date +%s)\nstage_cpu=0\nsummary=()\nread_cpu\nstage_cpu=$cpu_total\n"
                  f"{sys.executable} -c '{BURN}' > /dev/null\nstage burn\n"
                  "stage idle\nprintf '%s\\n' \"${summary[@]}\"")
    burn, idle = lines[-3].split(), lines[-2].split()
    assert burn[0] == "burn" and burn[-1] == "core-seconds" and 1.5 <= float(burn[-2]) <= 2.5
    assert idle[0] == "idle" and float(idle[-2]) < 0.5
