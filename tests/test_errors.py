# Bad inputs end in one line from make and from the bench scripts
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import bench_module
from lacus import corners, netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
COPIED = ["lacus", "benches", "cells", "signoff", "layout", "rtl", "Makefile"]
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
BENCHES = {
    "loop": ["benches/loop.py", "whole"],
    "vco": ["benches/vco.py"],
    "core": ["benches/core.py"],
    "model": ["benches/model.py"],
}


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """A copy of the project's sources without build/, so the extraction is missing."""
    copy = tmp_path_factory.mktemp("tree")
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    return copy


def environment(**changes):
    """This process's environment for a child, without make's own variables or a sign-off run's."""
    env = {key: value for key, value in os.environ.items()
           if key not in MAKE_VARIABLES and not key.startswith("SIGNOFF_")}
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


def path_without(tool, folder):
    """PATH with every program but tool, linked into folder from the PATH entries that hold tool."""
    folder.mkdir(exist_ok=True)
    entries = []
    for entry in os.environ["PATH"].split(os.pathsep):
        place = pathlib.Path(entry)
        if not (place / tool).exists():
            entries.append(entry)
            continue
        for program in place.iterdir():
            if program.name != tool and not (folder / program.name).exists():
                (folder / program.name).symlink_to(program)
    assert shutil.which(tool, path=os.pathsep.join([str(folder)] + entries)) is None
    return os.pathsep.join([str(folder)] + entries)


def one_line(command, cwd, env):
    """Run a command that must stop on a bad input; return its one stderr line."""
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=120)
    lines = result.stderr.strip().splitlines()
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "Traceback" not in result.stdout + result.stderr
    assert len(lines) == 1, lines
    return lines[0]


def make(target, *settings):
    return ["make", "--no-print-directory", target, f"PYTHON={sys.executable}", *settings]


def script(name, *arguments):
    return [sys.executable, *BENCHES[name], *arguments]


@pytest.mark.parametrize("target", ["loop", "vco", "core", "model"])
def test_unknown_corner_from_make(tree, target):
    line = one_line(make(target, "CORNER=xx"), tree, environment())
    assert "unknown corner 'xx'" in line and "tt" in line


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_unknown_corner_from_a_bench(tree, name):
    line = one_line(script(name, "--corner", "xx"), tree, environment())
    assert line.startswith(f"{name}: unknown corner 'xx'")
    assert "use one of ff, fs, sf, ss, tt" in line


@pytest.mark.parametrize("name", ["pump", "pfd"])
def test_unknown_corner_from_a_schematic_bench(tree, name):
    line = one_line([sys.executable, f"benches/{name}.py", "--corner", "xx"], tree, environment())
    assert line.startswith(f"{name}: unknown corner 'xx'")


@pytest.mark.parametrize("command", [make("loop"), make("model"), script("vco")])
def test_pdk_root_unset(tree, command):
    line = one_line(command, tree, environment(PDK_ROOT=None))
    assert "PDK_ROOT is not set" in line and "sky130A" in line


@pytest.mark.parametrize("command", [make("vco"), script("loop"), script("model")])
def test_pdk_root_without_the_kit(tree, tmp_path, command):
    (tmp_path / "nokit" / "libs.tech" / "combined").mkdir(parents=True)
    line = one_line(command, tree, environment(PDK_ROOT=str(tmp_path)))
    assert f"PDK_ROOT={tmp_path} holds no sky130A kit" in line
    assert "export PDK_ROOT" in line


@pytest.mark.parametrize("command", [make("loop"), make("vco"), make("core"), make("model"), script("loop"),
                                     script("vco")])
def test_ngspice_missing(tree, tmp_path, command):
    line = one_line(command, tree, environment(PATH=path_without("ngspice", tmp_path / "bin")))
    assert "ngspice is not on PATH" in line and "install" in line


@pytest.mark.parametrize("command", [make("logic"), make("model"), [sys.executable, "benches/logic.py"]])
def test_icarus_missing(tree, tmp_path, command):
    line = one_line(command, tree, environment(PATH=path_without("iverilog", tmp_path / "bin")))
    assert "iverilog is not on PATH" in line and "install Icarus Verilog" in line


@pytest.mark.parametrize("target", ["loop", "vco", "core", "model", "extract"])
def test_signoff_missing_where_the_extraction_must_be_made(tree, tmp_path, target):
    line = one_line(make(target), tree, environment(PATH=path_without("signoff", tmp_path / "bin")))
    assert "signoff is not on PATH" in line and "extraction" in line


@pytest.mark.parametrize("name", sorted(BENCHES))
def test_missing_extraction_from_a_bench(tree, name):
    assert not (tree / "build" / "merged" / "vco_core.spice").exists()
    line = one_line(script(name, "--corner", "tt"), tree, environment())
    assert line == f"{name}: the drawn vco_core has no extraction at build/merged/vco_core.spice: run make extract"


def test_bench_targets_extract_the_core_first(tree, tmp_path):
    # A stand-in signoff on PATH lets the dry run expand the extraction's recipe; nothing runs.
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "signoff").write_text("#!/bin/sh\nexit 1\n")
    (folder / "signoff").chmod(0o755)
    env = environment(PATH=os.pathsep.join([str(folder), os.environ["PATH"]]))
    for target, bench in (("loop", "benches/loop.py whole"), ("vco", "benches/vco.py"),
                          ("core", "benches/core.py"), ("model", "benches/model.py")):
        result = subprocess.run(["make", "-n", target, f"PYTHON={sys.executable}"], cwd=tree, env=env,
                                capture_output=True, text=True, timeout=60)
        print(f"make -n {target}:", result.stdout)
        assert result.returncode == 0, result.stderr
        steps = result.stdout.splitlines()
        extract = next(index for index, step in enumerate(steps) if step.startswith("signoff extract"))
        run = next(index for index, step in enumerate(steps) if bench in step)
        assert extract < run


def test_help_lists_every_target():
    result = subprocess.run(["make", "--no-print-directory", "help"], cwd=ROOT, env=environment(),
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    phony = next(line for line in (ROOT / "Makefile").read_text().replace("\\\n", " ").splitlines()
                 if line.startswith(".PHONY:"))
    targets = phony.split(":", 1)[1].split()
    assert len(targets) > 15
    for target in targets:
        assert f"make {target} " in result.stdout, target


def test_loop_takes_the_drawn_core_from_its_extraction(tmp_path, monkeypatch):
    extracted = tmp_path / "merged"
    extracted.mkdir()
    core = "* stand-in extraction\n" + (ROOT / "cells" / "vco_core.spice").read_text()
    (extracted / "vco_core.spice").write_text(core)
    monkeypatch.setattr(netlist, "EXTRACTED", extracted)
    loop = bench_module.load("loop")
    monkeypatch.setattr(loop, "SNAPSHOT", {})
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert loop.snapshot()["vco_core"] == core
    path = loop.leaf_netlist(["vco"], tmp_path, complete=True)
    assert path.read_text().startswith(core)


def test_loop_without_the_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "EXTRACTED", tmp_path)
    loop = bench_module.load("loop")
    monkeypatch.setattr(loop, "SNAPSHOT", {})
    with pytest.raises(corners.SetupError, match="run make extract"):
        loop.snapshot()


def test_entry_turns_a_setup_error_into_one_line_and_exit_2(capsys):
    from lacus import bench

    def bad_corner():
        bench.check_setup(["xx"])

    def failed_run():
        raise ValueError("no edge")

    assert bench.exit_code(bad_corner, "probe", (ValueError,)) == 2
    assert capsys.readouterr().err == "probe: unknown corner 'xx': use one of ff, fs, sf, ss, tt\n"
    assert bench.exit_code(failed_run, "probe", (ValueError,)) == 1
    assert capsys.readouterr().err == "probe bench failed: no edge\n"
    with pytest.raises(ValueError):
        bench.exit_code(failed_run, "probe")
