"""Runs a plain bench deck under the kit header and cell netlist that signoff gives a command bench."""

import argparse
import os
import re
import subprocess
import sys

from devrix import spectrum

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|\S+)")


class SimulationError(spectrum.MeasurementError):
    pass


def read_printed(text, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if not match:
        raise SimulationError(f"ngspice printed no {name}")
    return float(match.group(1))


def command_environment(names):
    """Run folder, header, netlist and the named corner settings (TEMP, VDD, ...) of a command bench."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit and the cells")
    settings = {}
    for name in names:
        if f"SIGNOFF_{name}" not in os.environ:
            raise SimulationError(f"the corner's SIGNOFF_{name} is not set")
        settings[name] = os.environ[f"SIGNOFF_{name}"]
    return os.environ.get("SIGNOFF_DIR", "."), header, netlist, settings


def run_deck(deck, folder, name, minutes=30):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        with open(log, "w") as handle:
            handle.write(_text(error.stdout) + _text(error.stderr))
        raise SimulationError(f"ngspice did not finish {name} in {minutes} minutes, see {name}.log") from error
    except OSError as error:
        raise SimulationError(f"ngspice did not finish {name}: {error}") from error
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", result.stdout + result.stderr,
                                           re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"ngspice failed on {name}, see {name}.log")
    missing = missing_nodes(result.stdout + result.stderr)
    if missing:
        raise SimulationError(f"{name}: {missing[0]}")
    return result.stdout


def missing_nodes(text):
    """Lines where ngspice names a preset or probe on a node that the netlist does not hold.

    ngspice only warns of these and runs on, so a renamed hierarchy would drop presets unseen.
    """
    return [line.strip() for line in text.splitlines() if "non-existent node" in line]


def _text(output):
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output


def parameter_values(path):
    """Name and value text of every .param line of a file outside its subcircuits."""
    try:
        with open(path) as handle:
            lines = _statements(handle.read().splitlines())
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from error
    values = {}
    depth = 0
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif _is_param(line) and depth == 0:
            values.update(_assignments(line))
    return values


def header_parameters(path):
    """Names that the header's .param lines set, which a deck must leave to it."""
    return set(parameter_values(path))


def compose(deck_path, header, netlist, settings=None):
    """The deck under the header and netlist, with its includes made absolute and settings in place.

    A parameter that the header sets (vdd, f_lo) is taken from the header, and the deck's own
    definition of it is dropped, so that every parameter is defined once.
    """
    settings = {name: _value(value) for name, value in (settings or {}).items()}
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    try:
        with open(deck_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {deck_path}: {error}") from error
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SimulationError(f"{deck_path} has no title line")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"no file {path}")

    from_header = header_parameters(header)
    clash = sorted(set(settings) & from_header)
    if clash:
        raise SimulationError(f"{', '.join(clash)} belong to the header and cannot be set")

    found = {name: 0 for name in settings}
    body = []
    depth = 0
    for line in _statements(lines[1:]):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word in (".include", ".inc"):
            line = _absolute_include(line)
        elif _is_param(line) and depth == 0:
            line = _set_parameters(line, settings, from_header, found)
            if line is None:
                continue
        body.append(line)

    missing = sorted(name for name, count in found.items() if count == 0)
    if missing:
        raise SimulationError(f"{deck_path} has no top-level .param {', '.join(missing)}")
    twice = sorted(name for name, count in found.items() if count > 1)
    if twice:
        raise SimulationError(f"{deck_path} sets {', '.join(twice)} more than once")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def outputs(deck):
    """Files that the deck's control block writes with wrdata or write."""
    return re.findall(r"^\s*(?:wrdata|write)\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE)


def run_bench(deck_path, header, netlist, folder, settings=None, minutes=30):
    """Composes the deck, runs it in the folder and returns ngspice's output.

    Fails on an ngspice error, a time-out, or a data file that the deck writes and the run left
    missing or empty. The composed deck and its log stay in the folder.
    """
    deck = compose(deck_path, header, netlist, settings)
    name = os.path.splitext(os.path.basename(deck_path))[0]
    os.makedirs(folder, exist_ok=True)
    written = [os.path.join(folder, path) for path in outputs(deck)]
    for path in written:
        if os.path.exists(path):
            os.remove(path)
    text = run_deck(deck, folder, name, minutes)
    for path in written:
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise SimulationError(f"{name} wrote no {os.path.basename(path)}, see {name}.log")
    return text


def _statements(lines):
    """Joins the continuation lines of a .param onto it; other lines pass as they are."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined and _is_param(joined[-1]):
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _is_param(line):
    return line.lower().startswith(".param")


def _assignments(line):
    rest = line.split(None, 1)[1] if len(line.split(None, 1)) > 1 else ""
    rest = rest.split(";")[0].split("$ ")[0]
    pairs = ASSIGNMENT.findall(rest)
    if not pairs or ASSIGNMENT.sub("", rest).strip():
        raise SimulationError(f"cannot read the line {line!r}")
    return pairs


def _set_parameters(line, settings, from_header, found):
    kept = []
    for name, value in _assignments(line):
        if name in from_header:
            continue
        if name in settings:
            found[name] += 1
            value = settings[name]
        kept.append(f"{name}={value}")
    return f".param {' '.join(kept)}" if kept else None


def _absolute_include(line):
    words = line.split(None, 1)
    if len(words) < 2:
        raise SimulationError(f"cannot read the line {line!r}")
    path = words[1].strip().strip("\"'")
    if not os.path.isabs(path):
        path = os.path.join(ROOT, path)
    return f"{words[0]} {path}"


def _value(value):
    if isinstance(value, (int, float)):
        return f"{value:.12g}"
    value = str(value).strip()
    if not value or (any(character.isspace() for character in value) and not value.startswith("{")):
        raise SimulationError(f"cannot set a parameter to {value!r}")
    return value


def _setting(text):
    name, equals, value = text.partition("=")
    if not equals or not re.fullmatch(r"\w+", name.strip()) or not value.strip():
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    return name.strip(), value.strip()


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m devrix.chain", description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--set", type=_setting, action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--minutes", type=float, default=30)
    parser.add_argument("--init", help="folder of the .spiceinit that signoff writes, for a run by hand")
    options = parser.parse_args(argv[1:])
    if options.init:
        os.environ["SPICE_USERINIT_DIR"] = os.path.abspath(options.init)
    try:
        run_bench(options.deck, options.header, options.netlist, os.path.abspath(options.folder),
                  dict(options.set), options.minutes)
    except spectrum.MeasurementError as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    name = os.path.splitext(os.path.basename(options.deck))[0]
    print(f"chain: {name} ran, see {os.path.join(options.folder, name + '.log')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
