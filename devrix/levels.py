"""Levels that the benches and the model share, read from benches/levels.spice."""

import os

from devrix import chain

PATH = os.path.join(chain.ROOT, "benches", "levels.spice")


def read(path=PATH):
    """Every .param of the file that is a plain number; an expression is left to the decks."""
    values = {}
    for name, text in chain.parameter_values(path).items():
        if text.startswith("{"):
            continue
        try:
            values[name] = float(text)
        except ValueError as error:
            raise chain.SimulationError(f"{path} sets {name} to {text!r}, which is not a number") from error
    return values


def level(values, name):
    if name not in values:
        raise chain.SimulationError(f"{PATH} has no .param {name}")
    return values[name]


VALUES = read()
LO_FREQUENCY = level(VALUES, "lo_frequency")
BIAS_B = level(VALUES, "bias_b")
GATE_B = level(VALUES, "gate_b")
WANTED_OFFSET = level(VALUES, "wanted_offset")
RESET_CODE = int(level(VALUES, "reset_code"))
SOURCE_RESISTANCE = level(VALUES, "source_resistance")
PORT_RESISTANCE = 2 * SOURCE_RESISTANCE
