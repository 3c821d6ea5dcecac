# ============================================================================
# conftest.py   shared fixtures of the unit tests
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from clinch import kit, spice

CASES = Path(__file__).parent / "cases"


def case_generator(name):
    """A generator script of tests/cases, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

OP_DECK = """* one device at a fixed bias
{models}
.temp {temp}
vg g 0 {vgs}
vd d 0 {vds}
vb b 0 {vb}
xm1 d g 0 b {model} w={w}u l={l}u ng={ng}
.control
op
let id_a = abs(@n.xm1.n{model}[ids])
let gm_s = abs(@n.xm1.n{model}[gm])
print id_a gm_s
.endc
.end
"""


@pytest.fixture
def small_lut():
    return CASES / "lut_small"


def operating_point(folder, kind, vgs, vds, vsb, l_um, w_um, ng, process="tt", temp=27):
    """Drain current in A and gm in S of one device, from a direct ngspice .op."""
    device = kit.mos(kind)
    sign = device.polarity
    deck = OP_DECK.format(models="\n".join(kit.model_lines(process)), temp=temp, vgs=sign * vgs,
                          vds=sign * abs(vds), vb=-sign * vsb, model=device.model,
                          w=f"{w_um:g}", l=f"{l_um:g}", ng=ng)
    figures = spice.run(deck, folder).figures(["id_a", "gm_s"])
    return figures["id_a"], figures["gm_s"]
