# Ctrl-C in make and in the generators

import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from test_make import copy_checkout, outer_make_removed

ROOT = Path(__file__).resolve().parents[1]

# Run a script as __main__ and send it SIGINT as the named module is imported or the named function
# is called, as Ctrl-C would at that point.
INTERRUPTER = """
import importlib.abc, os, runpy, signal, sys
script, module, function = sys.argv[1:4]
sys.argv = [script, *sys.argv[4:]]

class Interrupt(importlib.abc.MetaPathFinder):
    def find_spec(self, name, path, target=None):
        if name == module:
            os.kill(os.getpid(), signal.SIGINT)
        return None

if function == "-":
    sys.meta_path.insert(0, Interrupt())
else:
    owner = __import__(module, fromlist=["x"])
    *path, name = function.split(".")
    for part in path:
        owner = getattr(owner, part)
    real = getattr(owner, name)
    def interrupted(*args, **kwargs):
        os.kill(os.getpid(), signal.SIGINT)
        return real(*args, **kwargs)
    setattr(owner, name, interrupted)
runpy.run_path(script, run_name="__main__")
"""


def as_in_a_terminal():
    """Give a child Ctrl-C's default action, which a test run in the background has ignored."""
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def interrupt(tmp_path, script, module, function, *arguments):
    run = subprocess.run([sys.executable, "-c", INTERRUPTER, script, module, function, *arguments], cwd=ROOT,
                         env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=120,
                         preexec_fn=as_in_a_terminal)
    print(f"{script} interrupted at {module}.{function}: status {run.returncode}")
    print(run.stdout + run.stderr, end="")
    return run


@pytest.mark.parametrize("script, name, module", [
    ("cells/sram8t/layout.py", "sram8t", "agotile.netlist"),
    ("cells/col_pre/layout.py", "col_pre", "periphery"),
    ("cells/rf8x8/layout.py", "rf8x8", "agotile.guard"),
    ("design/sizing.py", "sizing", "design.model_scan"),
    ("doc/read_plot.py", "read plot", "benches.curves"),
])
def test_an_interrupt_during_the_imports_gives_one_line(tmp_path, script, name, module):
    run = interrupt(tmp_path, script, module, "-")
    assert run.returncode == -signal.SIGINT
    assert run.stderr == f"{name}: interrupted\n" and "Traceback" not in run.stdout


def test_an_interrupt_while_writing_leaves_no_file(tmp_path):
    gds, spice = tmp_path / "sram8t.gds", tmp_path / "sram8t.spice"
    run = interrupt(tmp_path, "cells/sram8t/layout.py", "agotile.cell", "Cell.write_gds", "--gds", str(gds),
                    "--spice", str(spice))
    assert run.returncode == -signal.SIGINT
    assert run.stderr == "sram8t: interrupted\n"
    assert not gds.exists() and not spice.exists() and list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("ignored", [False, True])
def test_an_imported_generator_and_an_ignored_interrupt_keep_their_handler(ignored):
    run = subprocess.run([sys.executable, "-c", "import signal, importlib.util, sys; sys.argv = ['x'];"
                          "before = signal.getsignal(signal.SIGINT);"
                          "spec = importlib.util.spec_from_file_location('g', 'cells/sram8t/layout.py');"
                          "module = importlib.util.module_from_spec(spec); spec.loader.exec_module(module);"
                          "imported = signal.getsignal(signal.SIGINT) is before;"
                          "from agotile.command import quiet_interrupt; quiet_interrupt('__main__', 'x');"
                          "print(imported, signal.getsignal(signal.SIGINT) is before)"],
                         cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True,
                         preexec_fn=(lambda: signal.signal(signal.SIGINT, signal.SIG_IGN)) if ignored
                         else as_in_a_terminal)
    print(f"SIGINT ignored: {ignored}; handler kept by the import, by quiet_interrupt: {run.stdout.strip()}")
    assert run.stdout.split() == ["True", str(ignored)]


def test_an_interrupted_make_ends_with_one_line_from_each_program(tmp_path):
    copy = tmp_path / "checkout"
    copy.mkdir()
    print(f"copied {copy_checkout(copy)} files")

    # start make and interrupt it once col_pre has begun to draw
    environment = dict(outer_make_removed(os.environ), VIRTUAL_ENV=sys.prefix, PYTHONUNBUFFERED="1",
                       PATH=os.pathsep.join([str(Path(sys.prefix) / "bin"), os.environ.get("PATH", "")]))
    make = subprocess.Popen(["make", "build/gds/col_pre.gds"], cwd=copy, env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, start_new_session=True, preexec_fn=as_in_a_terminal)
    lines = []
    for line in make.stdout:
        lines.append(line.rstrip("\n"))
        if line.startswith("col_pre: reading the bitcell frame"):
            os.killpg(make.pid, signal.SIGINT)
            break
    lines += make.stdout.read().splitlines()
    make.wait(timeout=60)
    print("\n".join(lines))

    assert lines[-2] == "col_pre: interrupted"
    assert lines[-1].startswith("make: *** [") and lines[-1].endswith("build/gds/col_pre.gds] Interrupt")
    assert make.returncode != 0
    assert not any("Traceback" in line for line in lines)
    assert not (copy / "build" / "gds" / "col_pre.gds").exists()
