"""The four paths of a mixer quad, as the match bench, the block figures and the model take them."""

from collections import namedtuple

# quad: lo phase, in quarter periods, at its lop and lon inputs
QUAD_PHASE = {"i": (0, 2), "q": (3, 1)}
QUADS = tuple(QUAD_PHASE)

# rf node, baseband side (which names the half), set-a and set-b gate bias ports, and the lo
# input that holds the path on (0 for lop, 1 for lon)
Path = namedtuple("Path", "rf side gate_a gate_b lo")
PATHS = {
    "pp": Path("p", "p", "a_p_lop", "b_lon", 0),
    "np": Path("n", "p", "a_p_lon", "b_lop", 1),
    "pn": Path("p", "n", "a_n_lon", "b_lop", 1),
    "nn": Path("n", "n", "a_n_lop", "b_lon", 0),
}
HALF_P = tuple(name for name, path in PATHS.items() if path.side == "p")
HALF_N = tuple(name for name, path in PATHS.items() if path.side == "n")
GATES = tuple(f"gate_{group}_{name}" for group in "ab" for name in PATHS)
