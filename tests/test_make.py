import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import pytest

from iclevelshift import files, lef, verilog

REPO = Path(__file__).resolve().parent.parent
KIT_DIRS = ["ihp-sg13g2", "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks",
            "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds", "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef",
            "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice"]
VIEW_FOLDERS = ("gds", "lef", "extracted", "lib", "verilog")
FAKE_CHARACTERISER = f"{sys.executable} tests/fakechar.py"
FAKE_FLOW = f"{sys.executable} tests/fakeflow.py"
FAKE_STRESS = f"{sys.executable} tests/fakestress.py"
FAKE_DELAY = f"{sys.executable} tests/fakedelay.py"

# Stands in for signoff: logs every call with the build files then present, and writes the netlist
# that `signoff extract` would.
STUB = """\
#!{python}
import json, sys, time
from pathlib import Path

present = {{str(path): path.stat().st_mtime_ns for path in Path("build").rglob("*") if path.is_file()}}
with open({log!r}, "a") as log:
    log.write(json.dumps({{"argv": sys.argv[1:], "time": time.time_ns(), "files": present}}) + "\\n")
if sys.argv[1] == "extract":
    for cell in sys.argv[3:]:
        Path("build/extracted").mkdir(parents=True, exist_ok=True)
        Path(f"build/extracted/{{cell}}.spice").write_text(f"* stub netlist of {{cell}}\\n")
elif sys.argv[1] == "run":
    print("SIGNOFF PASS")
"""


# TREE COPY

def copy_tree(destination):
    """Copy the tracked and the new untracked files, keeping their times, and share the project venv."""
    stamp = REPO / ".venv" / ".stamp"
    if not stamp.is_file() or stamp.stat().st_mtime_ns < (REPO / "pyproject.toml").stat().st_mtime_ns:
        # a stale stamp would make the copy reinstall the shared venv from itself
        pytest.fail("the venv is older than pyproject.toml; run make setup first")

    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                            cwd=REPO, capture_output=True, text=True, check=True).stdout
    for name in filter(None, listed.split("\0")):
        source = REPO / name
        if not source.is_file():
            continue
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    (destination / ".venv").symlink_to(REPO / ".venv")
    return destination


def make_env(**changes):
    env = dict(os.environ)

    # an outer make (make test) must not pass its flags, jobs or variables on
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKE_TERMS"):
        env.pop(name, None)
    env.setdefault("PDK_ROOT", "/opt/pdk")

    # made-up tables in place of the ngspice runs, which test_characterise covers
    env["CHARACTERISE"] = FAKE_CHARACTERISER
    env["BLOCK_FLOW"] = FAKE_FLOW
    env["STRESSCHECK"] = FAKE_STRESS
    env["DELAYRUN"] = FAKE_DELAY
    env.update(changes)
    return env


def run_make(tree, *arguments, env=None):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=tree,
                          env=env or make_env(), capture_output=True, text=True, timeout=600)


def make_list(tree, name):
    match = re.search(rf"^{name}\s*:=\s*(.+)$", (tree / "Makefile").read_text(), re.M)
    return match.group(1).split()


def cell_names(tree):
    return make_list(tree, "CELLS")


def view_contents(tree):
    return {str(path.relative_to(tree)): path.read_bytes()
            for folder in VIEW_FOLDERS for path in sorted((tree / "build" / folder).glob("*"))}


def view_sources(tree, cell):
    """Every view that signoff run judges, with the files that make rebuilds it from."""
    code = sorted((tree / "iclevelshift").glob("*.py")) + [tree / "cells" / "cells.toml"]
    gds = tree / "build" / "gds" / f"{cell}.gds"
    lef_view = tree / "build" / "lef" / f"{cell}.lef"
    extracted = tree / "build" / "extracted" / f"{cell}.spice"
    libs = [tree / "build" / "lib" / f"iclevelshiftcells_{corner}.lib" for corner in make_list(tree, "CORNERS")]
    typical = tree / "build" / "lib" / f"iclevelshiftcells_{make_list(tree, 'TYPICAL')[0]}.lib"
    views = {
        gds: code + [tree / "cells" / cell / f"{cell}.py"],
        lef_view: code + [gds],
        extracted: [gds, tree / "cells" / cell / f"{cell}.cdl", *sorted((tree / "signoff").glob("*.toml"))],
        tree / "build" / "verilog" / f"{cell}.v": code + [typical],
    }
    for lib in libs:
        views[lib] = code + [lef_view, extracted]
    return views


@pytest.fixture
def tree(tmp_path):
    return copy_tree(tmp_path / "tree")


@pytest.fixture
def stub(tmp_path):
    folder = tmp_path / "stub"
    folder.mkdir()
    log = tmp_path / "signoff.log"
    script = folder / "signoff"
    script.write_text(STUB.format(python=sys.executable, log=str(log)))
    script.chmod(0o755)
    env = make_env(PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    return env, log


def calls(log):
    if not log.is_file():
        return []
    return [json.loads(line) for line in log.read_text().splitlines()]


# ATOMIC WRITER

def test_write_text_replaces_file(tmp_path):
    path = tmp_path / "cell.v"
    path.write_text("old\n")
    files.write_text(path, "new\n")
    assert path.read_text() == "new\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["cell.v"]


def test_exception_leaves_no_file(tmp_path):
    path = tmp_path / "cell.gds"
    with pytest.raises(RuntimeError, match="part-way"):
        with files.replacing(path) as temporary:
            assert temporary.parent == tmp_path
            assert temporary.suffix == ".gds"
            temporary.write_bytes(b"\0" * 100)
            raise RuntimeError("part-way")
    assert not list(tmp_path.iterdir())


def test_exception_keeps_existing_file(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("old\n")
    with pytest.raises(RuntimeError):
        with files.replacing(path) as temporary:
            temporary.write_text("half")
            raise RuntimeError("part-way")
    assert path.read_text() == "old\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["cell.lef"]


def test_block_that_writes_nothing_fails(tmp_path):
    path = tmp_path / "cell.v"
    path.write_text("old\n")
    with pytest.raises(FileNotFoundError):
        with files.replacing(path):
            pass
    assert path.read_text() == "old\n"


def failing_write(self, text, *arguments, **options):
    with open(self, "w") as handle:
        handle.write(text[: len(text) // 2])
    raise OSError("no space left on device")


def test_verilog_writer_failure_keeps_old_model(tmp_path, monkeypatch):
    model = tmp_path / "isoand_x1.v"
    model.write_text("old\n")
    monkeypatch.setattr(Path, "write_text", failing_write)
    with pytest.raises(OSError, match="no space"):
        verilog.write_models(["isoand_x1"], tmp_path)
    monkeypatch.undo()
    assert model.read_text() == "old\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["isoand_x1.v"]


def test_lef_writer_failure_leaves_no_file(tmp_path, monkeypatch):
    monkeypatch.setattr(lef, "build_lef", lambda name, gds_dir, cells_path: f"MACRO {name}\n" * 20)
    monkeypatch.setattr(Path, "write_text", failing_write)
    with pytest.raises(OSError, match="no space"):
        lef.write_lefs(["isoand_x1"], tmp_path, tmp_path / "lef")
    monkeypatch.undo()
    assert not list((tmp_path / "lef").iterdir())


def test_gds_writer_failure_keeps_old_file(tmp_path, monkeypatch):
    import klayout.db as db

    from iclevelshift import gds

    def failing_layout_write(self, path, *arguments):
        Path(path).write_bytes(b"\0" * 64)
        raise RuntimeError("write failed")

    old = tmp_path / "isoand_x1.gds"
    old.write_bytes(b"old")
    monkeypatch.setattr(db.Layout, "write", failing_layout_write)
    with pytest.raises(RuntimeError, match="write failed"):
        gds.main(["isoand_x1", "--out-dir", str(tmp_path)])
    monkeypatch.undo()
    assert old.read_bytes() == b"old"
    assert [entry.name for entry in tmp_path.iterdir()] == ["isoand_x1.gds"]


# BUILD ORDER

def test_parallel_build_equals_serial_build(tree):
    serial = run_make(tree, "build")
    serial_views = view_contents(tree)
    run_make(tree, "clean")
    assert not (tree / "build").exists()
    parallel = run_make(tree, "-j4", "build")

    assert serial.returncode == 0, serial.stdout + serial.stderr
    assert parallel.returncode == serial.returncode, parallel.stdout + parallel.stderr
    assert sorted(view_contents(tree)) == sorted(serial_views)
    assert view_contents(tree) == serial_views
    per_cell = len(VIEW_FOLDERS) - 1
    assert len(serial_views) == per_cell * len(cell_names(tree)) + len(make_list(tree, "CORNERS"))


def test_empty_view_is_rebuilt(tree, stub):
    env, log = stub
    assert run_make(tree, "-j4", "build", env=env).returncode == 0
    built = view_contents(tree)

    gds = tree / "build" / "gds" / "isoand_x1.gds"
    gds.write_bytes(b"")
    result = run_make(tree, "build", env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "iclevelshift.gds isoand_x1" in result.stdout
    assert view_contents(tree) == built
    assert run_make(tree, "-q", "build", env=env).returncode == 0


def assert_run_after_views(tree, log):
    entries = calls(log)
    runs = [entry for entry in entries if entry["argv"][0] == "run"]
    assert len(runs) == 1, [entry["argv"] for entry in entries]
    run = runs[0]
    assert entries[-1] is run
    for suffix in ("odb", "gds"):
        name = f"build/block/6_final.{suffix}"
        assert name in run["files"], f"{name} did not exist when signoff run started"
        for lef_view in sorted((tree / "lef").glob("*.lef")):
            assert run["files"][name] > lef_view.stat().st_mtime_ns, f"{name} was older than {lef_view.name}"
    for cell in cell_names(tree):
        for view, sources in view_sources(tree, cell).items():
            name = str(view.relative_to(tree))
            assert name in run["files"], f"{name} did not exist when signoff run started"
            for source in sources:
                assert run["files"][name] > source.stat().st_mtime_ns, \
                    f"{name} was older than {source.relative_to(tree)} when signoff run started"
    return run


def test_signoff_runs_after_every_view(tree, stub):
    env, log = stub
    result = run_make(tree, "-j4", "signoff", env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    first = assert_run_after_views(tree, log)

    # an edit of the table makes every view stale
    time.sleep(0.05)
    with open(tree / "cells" / "cells.toml", "a") as table:
        table.write("\n# edited\n")
    log.unlink()
    result = run_make(tree, "-j4", "signoff", env=env)
    assert result.returncode == 0, result.stdout + result.stderr
    second = assert_run_after_views(tree, log)
    assert second["time"] > first["time"]


def test_broken_table_stops_before_signoff(tree, stub):
    env, log = stub
    assert run_make(tree, "-j4", "signoff", env=env).returncode == 0
    old_model = (tree / "build" / "verilog" / "isoand_x1.v").read_bytes()

    table = tree / "cells" / "cells.toml"
    text, count = re.subn(r'^function = "A & !ISO"$', 'function = "A & !EN"', table.read_text(), flags=re.M)
    assert count == 1
    time.sleep(0.05)
    table.write_text(text)
    log.unlink()

    result = run_make(tree, "signoff", env=env)
    assert result.returncode != 0
    assert ("characterise: error: cells/cells.toml: isoand_x1: function 'A & !EN': EN is not an input pin"
            in result.stderr)
    assert not [entry for entry in calls(log) if entry["argv"][0] == "run"]
    assert (tree / "build" / "verilog" / "isoand_x1.v").read_bytes() == old_model
    assert sorted(path.name for path in (tree / "build" / "verilog").iterdir()) == \
        sorted(f"{cell}.v" for cell in cell_names(tree))


# KIT CHECK

def fake_kit(root, leave_out=None):
    for folder in KIT_DIRS:
        if folder != leave_out and not (leave_out and folder.startswith(leave_out + "/")):
            (root / folder).mkdir(parents=True, exist_ok=True)
    root.mkdir(exist_ok=True)
    return root


def kit_message(result):
    lines = (result.stdout + result.stderr).splitlines()
    assert result.returncode != 0
    assert len(lines) == 1, lines
    return lines[0]


@pytest.mark.parametrize("target", ["gds", "kit"])
def test_empty_pdk_root_stops_make(target, tree, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    result = run_make(tree, target, env=make_env(PDK_ROOT=str(empty)))
    assert kit_message(result).endswith(f"kit folder missing: {empty}/ihp-sg13g2.  Stop.")
    assert not (tree / "build").exists()


def test_empty_pdk_root_stops_make_test(tree, tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()

    # PYTEST=false keeps a broken check from running this suite inside itself
    result = run_make(tree, "test", "PYTEST=false", env=make_env(PDK_ROOT=str(empty)))
    assert kit_message(result).endswith(f"kit folder missing: {empty}/ihp-sg13g2.  Stop.")


@pytest.mark.parametrize("missing", KIT_DIRS[1:])
def test_each_missing_kit_folder_is_named(missing, tree, tmp_path):
    root = fake_kit(tmp_path / "pdk", leave_out=missing)
    result = run_make(tree, "kit", env=make_env(PDK_ROOT=str(root)))
    assert kit_message(result).endswith(f"kit folder missing: {root}/{missing}.  Stop.")


def test_complete_kit_folders_pass(tree, tmp_path):
    root = fake_kit(tmp_path / "pdk")
    result = run_make(tree, "kit", env=make_env(PDK_ROOT=str(root)))
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("pdk_root, message", [("", "PDK_ROOT is empty"),
                                               ("/nonexistent/pdk", "PDK_ROOT /nonexistent/pdk is not a folder")])
def test_unusable_pdk_root_stops_make(pdk_root, message, tree):
    result = run_make(tree, "test", "PYTEST=false", env=make_env(PDK_ROOT=pdk_root))
    assert kit_message(result).endswith(f"{message}.  Stop.")


def run_module(module, *arguments, pdk_root):
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=REPO, env=env,
                          capture_output=True, text=True)


def test_gds_step_reports_kit_error_in_one_line(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    result = run_module("iclevelshift.gds", "isoand_x1", "--out-dir", tmp_path / "gds", pdk_root=empty)
    assert result.returncode == 1
    assert result.stderr == f"gds: error: no kit ihp-sg13g2 under {empty}\n"
    assert not (tmp_path / "gds").exists()


def test_lef_step_reports_kit_error_in_one_line(tmp_path):
    built = run_module("iclevelshift.gds", "isoand_x1", "--out-dir", tmp_path / "gds",
                       pdk_root=os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert built.returncode == 0, built.stderr

    empty = tmp_path / "pdk"
    empty.mkdir()
    result = run_module("iclevelshift.lef", "isoand_x1", "--gds-dir", tmp_path / "gds",
                        "--out-dir", tmp_path / "lef", pdk_root=empty)
    assert result.returncode == 1
    assert result.stderr == f"lef: error: no kit ihp-sg13g2 under {empty}\n"
    assert not (tmp_path / "lef").exists()


# CELL TABLE ERRORS

def test_lef_table_error_names_file_and_cell(tmp_path):
    table = tmp_path / "cells.toml"
    text = (REPO / "cells" / "cells.toml").read_text()
    text, count = re.subn(r'(\[isoand_x1\.pins\.A\]\ndirection = )"input"', r'\1"sideways"', text)
    assert count == 1
    table.write_text(text)
    with pytest.raises(lef.LefError) as failure:
        lef.write_lefs(["isoand_x1"], tmp_path, tmp_path / "lef", table)
    assert str(failure.value) == f"{table}: isoand_x1: pin A has direction 'sideways'"
    assert not (tmp_path / "lef").exists()


def test_table_missing_cell_names_file(tmp_path):
    table = tmp_path / "cells.toml"
    table.write_text(textwrap.dedent("""\
        [othercell]
        rows = 1
        """))
    with pytest.raises(lef.LefError) as failure:
        lef.write_lefs(["isoand_x1"], tmp_path, tmp_path / "lef", table)
    assert str(failure.value) == f"{table}: cell isoand_x1 is not in the table"


# CORNERS

def test_corner_list_matches_configuration():
    from iclevelshift import spice

    corners = spice.load_corners(REPO / "signoff" / "iclevelshiftcells.toml")
    assert make_list(REPO, "CORNERS") == [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners if corner["process"] == "tt"]
    assert make_list(REPO, "TYPICAL") == typical
