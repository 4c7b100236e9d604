import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from easel.tech import DBU, LAYERS


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


@pytest.fixture
def layout():
    made = db.Layout()
    made.dbu = DBU
    return made


ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.M)

# A stand-in's VOUT edge is close to a step, and a settle deck interpolates between time points up to 50 ps
# apart. The band crossing can then read up to a tenth of a step early or nine tenths late.
EARLY_NS = 0.005
LATE_NS = 0.045


def reads(settle, delay):
    """A settle time that a stand-in with this delay gives."""
    return delay - EARLY_NS <= settle <= delay + LATE_NS


def with_params(bench, **values):
    """The deck with parameters set after its own lines, as signoff sets a row's parameters."""
    lines = "".join(f"\n.param {name}={value}" for name, value in values.items())
    return bench.replace("\n.end\n", f"{lines}\n.end\n")


def built_bench(deck):
    subprocess.run(["make", "-s", deck], cwd=ROOT, check=True)
    return (ROOT / deck).read_text()


def simulate(bench, stand_ins, folder):
    """Run a bench deck with stand-in cells from tests/cases placed after its title line."""
    status, figures, _ = simulate_logged(bench, stand_ins, folder)
    return status, figures


def simulate_logged(bench, stand_ins, folder):
    """As simulate, with ngspice's standard output as well."""
    title, rest = bench.split("\n", 1)
    deck = folder / "bench.sp"
    deck.write_text("\n".join([title, *[(CASES / name).read_text() for name in stand_ins], rest]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    return done.returncode, figures_in(done.stdout), done.stdout


def figures_in(text):
    """Every 'name = number' line of a run's output."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures


def statements(netlist):
    """Lines of a SPICE netlist with continuation lines joined."""
    joined = []
    for line in netlist.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined
