"""Self-checking Icarus bench of devrix_ctrl, built and run in the run folder.

The bench prints its own counts as "name = number". A missing tool, a failed build, a bench that
stops early or a count that is missing, repeated or not a whole number is an error.
"""

import os
import re
import shutil
import subprocess
import sys

from devrix import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/devrix_ctrl.sv", "tests/logic/serial_model.sv", "tests/logic/devrix_ctrl_tb.sv")
FIGURES = ("failures", "unknown_outputs", "checks")
TIME_LIMIT = 600


def parse(text):
    """Counts that the bench printed, each exactly once and a whole number."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in counts:
            raise spectrum.MeasurementError(f"the bench printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise spectrum.MeasurementError(f"the bench printed {name} as {value!r}, not a count")
        counts[name] = int(value)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise spectrum.MeasurementError(f"the bench printed no {', '.join(missing)}")
    if counts["checks"] == 0:
        raise spectrum.MeasurementError("the bench checked nothing")
    return [(name, counts[name]) for name in FIGURES]


def run(command, folder, log_name):
    """Runs one tool in the folder; its output goes to a log there and is returned."""
    if shutil.which(command[0]) is None:
        raise spectrum.MeasurementError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise spectrum.MeasurementError(f"{command[0]} did not end in {TIME_LIMIT} s") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-10:])
        raise spectrum.MeasurementError(f"{command[0]} exited with {result.returncode}:\n{tail}")
    return output


def simulate(folder, sources):
    for source in sources:
        if not os.path.isfile(source):
            raise spectrum.MeasurementError(f"no source {source}")
    os.makedirs(folder, exist_ok=True)
    run(["iverilog", "-g2012", "-o", "bench.vvp", *sources], folder, "iverilog.log")
    return parse(run(["vvp", "-n", "bench.vvp"], folder, "vvp.log"))


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_sim")
    sources = [os.path.abspath(source) for source in argv[1:]] or [os.path.join(ROOT, source) for source in SOURCES]
    return spectrum.report("logic_sim", lambda: simulate(os.path.abspath(folder), sources))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
