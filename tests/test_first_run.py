import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "first_run"
LAYOUTS = ("efp_quad.gds", "trim_dac.gds")

with open(ROOT / "signoff" / "devrix.limits.toml", "rb") as handle:
    CORNERS = [corner["name"] for corner in tomllib.load(handle)["corner"]]


def repository_copy(tmp_path):
    copy = tmp_path / "repository"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    return copy


def path_without(tool, tmp_path):
    """A PATH folder that links every command on PATH except tool."""
    folder = tmp_path / f"without_{tool}"
    folder.mkdir()
    for place in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(place):
            continue
        for name in os.listdir(place):
            source = os.path.join(place, name)
            if name == tool or (folder / name).exists() or not os.access(source, os.X_OK):
                continue
            (folder / name).symlink_to(source)
    return str(folder)


def run(command, folder, **changes):
    # an outer make (make test) passes its flags and variables on through the environment
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment.update(changes)
    result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout


def setup_lines(output):
    return [line for line in output.splitlines() if line.startswith("setup:")]


def earlier_layout(copy):
    """Stand-ins for an earlier good layout, older than the drawing script."""
    folder = copy / "build" / "layout"
    folder.mkdir(parents=True)
    for name in LAYOUTS:
        (folder / name).write_text(f"earlier {name}\n")
        os.utime(folder / name, (1e9, 1e9))
    return folder


def assert_earlier_layout(folder):
    assert sorted(os.listdir(folder)) == sorted(LAYOUTS)
    for name in LAYOUTS:
        assert (folder / name).read_text() == f"earlier {name}\n"


# set-up

def test_setup_passes_on_this_machine(tmp_path):
    status, output = run(["bash", "scripts/setup.sh"], ROOT, HOME=str(tmp_path))
    assert setup_lines(output) == []
    assert status == 0, output
    assert (tmp_path / ".xschem").is_dir()


@pytest.mark.parametrize("tool", ["magic", "ngspice", "klayout"])
def test_setup_names_a_missing_tool(tool, tmp_path):
    status, output = run(["bash", "scripts/setup.sh"], ROOT, HOME=str(tmp_path),
                         PATH=path_without(tool, tmp_path))
    assert setup_lines(output) == [f"setup: {tool} is not on PATH"], output
    assert status != 0


def test_setup_names_a_missing_pdk(tmp_path):
    status, output = run(["bash", "scripts/setup.sh"], ROOT, HOME=str(tmp_path), PDK_ROOT=str(tmp_path))
    lines = setup_lines(output)
    assert len(lines) == 1 and "sky130A" in lines[0] and str(tmp_path) in lines[0], output
    assert status != 0


def test_setup_names_missing_flow_scripts(tmp_path):
    status, output = run(["bash", "scripts/setup.sh"], ROOT, HOME=str(tmp_path), FLOW_HOME=str(tmp_path))
    lines = setup_lines(output)
    assert len(lines) == 1 and "FLOW_HOME" in lines[0], output
    assert status != 0


# corner of the whole chain

def test_corners_come_from_the_limits():
    assert CORNERS[0] == "tt_1v80_27c"
    assert len(CORNERS) == 3


@pytest.mark.parametrize("corner", CORNERS + [None])
def test_whole_runs_the_corner_asked_for(corner):
    command = ["make", "-n", "whole"] + ([f"CORNER={corner}"] if corner else [])
    status, output = run(command, ROOT)
    assert status == 0, output
    runs = [line for line in output.splitlines() if line.startswith("signoff sim signoff/devrix.toml whole")]
    assert runs == [f"signoff sim signoff/devrix.toml whole --corner {corner or 'tt_1v80_27c'}"]


@pytest.mark.parametrize("target", ["whole", "whole_mismatch"])
@pytest.mark.parametrize("corner", ["nokit_corner", "", "tt_1v80_27c ff_1v90_85c"])
def test_unknown_corner_stops_at_once(target, corner, tmp_path):
    # without signoff on PATH no simulation can start, even if the check let the corner through
    copy = repository_copy(tmp_path)
    status, output = run(["make", target, f"CORNER={corner}"], copy, PATH=path_without("signoff", tmp_path))
    lines = [line for line in output.splitlines() if line.strip()]
    assert len(lines) == 1, output
    assert f"unknown corner '{corner}'" in lines[0]
    assert all(name in lines[0] for name in CORNERS)
    assert status != 0
    assert not (copy / "build").exists()


# layout failures

def test_broken_layout_keeps_the_earlier_build(tmp_path):
    copy = repository_copy(tmp_path)
    folder = earlier_layout(copy)
    script = copy / "layout" / "core.tcl"
    text = script.read_text()
    assert "\ndraw_trim_dac\n" in text
    script.write_text(text.replace("\ndraw_trim_dac\n", "\n" + (CASES / "layout_broken.tcl").read_text() + "draw_trim_dac\n"))

    status, output = run(["make", "layout"], copy)
    assert status != 0
    assert "layout failed, last lines of build/layout.log:" in output
    assert 'invalid command name "rectangle"' in output
    assert len(output.splitlines()) < 40
    assert_earlier_layout(folder)


def test_missing_magic_keeps_the_earlier_build(tmp_path):
    copy = repository_copy(tmp_path)
    folder = earlier_layout(copy)
    status, output = run(["make", "layout"], copy, PATH=path_without("magic", tmp_path))
    assert status != 0
    assert "layout failed" in output
    assert "magic" in output.split("last lines of build/layout.log:")[1]
    assert_earlier_layout(folder)


def test_good_layout_replaces_the_earlier_build(tmp_path):
    copy = repository_copy(tmp_path)
    folder = earlier_layout(copy)
    status, output = run(["make", "layout"], copy)
    assert status == 0, output
    for name in LAYOUTS:
        assert (folder / name).read_bytes()[:4] == b"\x00\x06\x00\x02"
    assert not (copy / "build" / "staging" / "layout").exists()
