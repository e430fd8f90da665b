"""The xschem symbol of the whole clamp (xschem/lois_clamp.sym) as a user places it.

tests/cases/lois_clamp_user.sch draws the hbm bench's network (benches/hbm.sp: 100 pF charged to
2 kV, 1.5 kOhm, a 10 ns edge, 2 nH and 0.1 ohm into 100 pF of core load) with xschem's stock
devices, the symbol between the rail and ground, en_n tied low through 10 kOhm, and a code block
with the kit's models at tt, the extracted leaves (build/merged/, `make extracted`) and one .tran.
xschem netlists it in batch as scripts/netlist.tcl runs it (the kit's xschemrc, HOME/.xschem made
first), with the project's xschem/ on XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc appends
to its library path. The symbol's spice_sym_def puts `.include spice/lois_clamp.spice` in place of
a .subckt of its own, so the instance must read `x1 vdd GND en_n lois_clamp`. Then ngspice runs
the zap, and the peak rail must stay under 3.3 V and within 5 % of the hbm bench's tt figure
(the figure below): the same netlist with the clamp held off (en_n driven to 1.2 V) peaked at
14.3 V, and without the clamp at 1000 V.
A missing xschem, ngspice, kit, leaf netlist or figure fails; nothing here skips.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCH = ROOT / "tests" / "cases" / "lois_clamp_user.sch"
SYM = ROOT / "xschem" / "lois_clamp.sym"
LEAVES = [ROOT / "build" / "merged" / ("lois_%s.spice" % c)
          for c in ("rc", "fci", "drv", "keep", "bigfet")]

# `signoff sim signoff/lois.toml hbm --corner tt --samples 0` with the wire loads and g's route of
# the drawn top cell in spice/lois_clamp.spice (the leaves extracted): "hbm tt: peak_v=2.0508, ...".
HBM_TT_PEAK_V = 2.0508
TOLERANCE = 0.05
LIMIT_V = 3.3


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail("%s is not on PATH" % tool)
    return path


def rcfile():
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    rc = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    if not rc.is_file():
        pytest.fail("the kit's xschemrc is missing: %s" % rc)
    return rc


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The user's schematic netlisted by xschem: the netlist's text."""
    xschem = need("xschem")
    rc = rcfile()
    out = tmp_path_factory.mktemp("sym")
    # xschem may exit 1 without a netlist when its user dir is missing (CI has an empty HOME)
    Path(os.path.expanduser("~"), ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=str(ROOT / "xschem"))
    cmd = [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set undo_type memory",
           "-o", str(out), "-N", "user.spice", str(SCH)]
    p = subprocess.run(cmd, cwd=out, env=env, capture_output=True, text=True, timeout=120)
    spice = out / "user.spice"
    assert p.returncode == 0, "xschem failed:\n" + p.stdout + p.stderr
    assert spice.is_file(), "xschem wrote no netlist:\n" + p.stdout + p.stderr
    return spice.read_text()


def test_symbol_pins_follow_the_subcircuit():
    pins = re.findall(r"^B 5 .*\{name=(\S+)\s", SYM.read_text(), re.M)
    m = re.search(r"^\.subckt\s+lois_clamp\s+(.*)$", (ROOT / "spice" / "lois_clamp.spice").read_text(),
                  re.M)
    assert m, "spice/lois_clamp.spice has no .subckt lois_clamp line"
    assert pins == m.group(1).split() == ["vdd", "vss", "en_n"]


def test_netlist_has_the_instance_in_port_order(netlist):
    lines = [l for l in netlist.splitlines() if re.match(r"^x\S*\s.*\slois_clamp\s*$", l, re.I)]
    assert len(lines) == 1, "want one lois_clamp instance, got %r" % lines
    # the rail, ground and en_n nets of the schematic, in the order vdd vss en_n
    assert lines[0].split()[1:] == ["vdd", "GND", "en_n", "lois_clamp"]
    # the hand-written subcircuit comes in through the symbol, never a .subckt xschem writes
    assert not re.search(r"^\.subckt\s+lois_clamp\b", netlist, re.M | re.I)
    inc = re.findall(r"^\.include\s+(\S+lois_clamp\.spice)\s*$", netlist, re.M)
    assert inc == [str(ROOT / "spice" / "lois_clamp.spice")]


def test_one_2kv_zap_at_tt(netlist, tmp_path):
    ngspice = need("ngspice")
    rcfile()
    for leaf in LEAVES:
        if not leaf.is_file():
            pytest.fail("%s is missing (make extracted)" % leaf)
    deck = tmp_path / "user.spice"
    deck.write_text(netlist)
    # no .spiceinit of the user's: the deck loads the kit's OSDI models itself
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    p = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=120)
    log = p.stdout + p.stderr
    assert p.returncode == 0, log
    assert not re.search(r"^\s*(Error|error:)|Timestep too small|unrecognized parameter",
                         log, re.M), log
    m = re.search(r"^peak_v = (\S+)$", p.stdout, re.M)
    assert m, "no peak_v in the output:\n" + log
    peak = float(m.group(1))
    assert peak < LIMIT_V
    assert abs(peak - HBM_TT_PEAK_V) <= TOLERANCE * HBM_TT_PEAK_V, \
        "peak %.4f V, the hbm bench's %.3f V" % (peak, HBM_TT_PEAK_V)
