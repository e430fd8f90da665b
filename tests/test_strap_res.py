"""Known-answer tests of layout/strap_res.tcl, run as the layout script runs it (tclsh).

Kit figures used below (layout/strap_res.tcl cites them): Metal3 0.088, TopMetal1 0.018 and
TopMetal2 0.011 ohm/sq, TopVia2 1.1 ohm a cut, TC1 0.00353 /K about 27 C. So the factor at
125 C is 1 + 0.00353 * 98 = 1.34594 and at -40 C it is 1 - 0.00353 * 67 = 0.76349. Each
answer is checked to 1e-6 relative: a factor of 2, a lost third of a spread strap or a
coefficient with the wrong sign (0.65406 at 125 C) is far outside that.

Gate poly: GatPoly 7.0 ohm/sq and 15 ohm a Cont cut (the ITF), tc1 = 3100e-6 /K and
tc2 = 0.3e-6 /K^2 about 27 C (the kit's rsil): 1 + 98 * (0.0031 + 98 * 0.3e-6) = 1.3066812 at
125 C and 1 - 67 * (0.0031 - 67 * 0.3e-6) = 0.7936467 at -40 C. The metal's factor (1.34594), a
lost tc2 (1.3038) and a wrong sign (0.6933) are all outside 1e-6.
"""
import os
from pathlib import Path

import pytest

import tclrun

ROOT = Path(__file__).resolve().parent.parent
PROCS = ROOT / "layout" / "strap_res.tcl"


def tcl(body):
    """Source the procs, run body, return (exit code, stdout, stderr)."""
    code, out, err = tclrun.tcl(PROCS, body)
    return code, out.strip(), err.strip()


def value(expr):
    code, out, err = tcl("puts [%s]" % expr)
    assert code == 0, err
    return float(out)


def test_end_fed_strap_and_temperature():
    # Metal3, 100 um by 10 um, end to end: 0.088 * 100 / 10 = 0.88 ohm at 27 C.
    assert value("strap_res::strap m3 100 10 end") == pytest.approx(0.88, rel=1e-6)
    # At 125 C: 0.88 * 1.34594 = 1.1844272; at -40 C: 0.88 * 0.76349 = 0.6718712.
    assert value("strap_res::at_temp [strap_res::strap m3 100 10] 125") == \
        pytest.approx(1.1844272, rel=1e-6)
    assert value("strap_res::at_temp [strap_res::strap m3 100 10] -40") == \
        pytest.approx(0.6718712, rel=1e-6)


def test_small_network():
    # A 20 um by 2 um TopMetal1 strap taking its current evenly along its length and giving it
    # up at one end (0.018 * 20 / 2 / 3 = 0.06), 8 TopVia2 cuts (1.1 / 8 = 0.1375), and a
    # 40 um by 4 um TopMetal2 spine fed along its length with the port at its middle
    # (0.011 * 40 / 4 / 12 = 0.0091667): 0.2066667 ohm at 27 C, 0.2781609 ohm at 125 C.
    r = value("strap_res::at_temp [strap_res::series"
              " [strap_res::strap tm1 20 2 spread]"
              " [strap_res::vias topvia2 8]"
              " [strap_res::strap tm2 40 4 centre]] 125")
    assert r == pytest.approx(0.2066667 * 1.34594, rel=1e-6)
    assert r == pytest.approx(0.2781609, rel=1e-6)


def test_parallel():
    # Two equal straps in parallel: half of one; 1 and 3 ohm: 0.75 ohm.
    assert value("strap_res::parallel [strap_res::strap m3 100 10] "
                 "[strap_res::strap m3 100 10]") == pytest.approx(0.44, rel=1e-6)
    assert value("strap_res::parallel 1 3") == pytest.approx(0.75, rel=1e-6)


def test_gate_poly_and_temperature():
    # One finger's channel, 10 um by 0.45 um of GatPoly: 7 * 10 / 0.45 = 155.55556 ohm end to
    # end, fed at both ends with its current drawn evenly: / 12 = 12.962963 ohm.
    assert value("strap_res::poly 10 0.45") == pytest.approx(155.555556, rel=1e-6)
    assert value("strap_res::poly 10 0.45 centre") == pytest.approx(12.962963, rel=1e-6)
    # At 125 C on poly's own coefficients: 12.962963 * 1.3066812 = 16.938460 ohm; at -40 C:
    # 12.962963 * 0.7936467 = 10.288013 ohm.
    assert value("strap_res::at_temp [strap_res::poly 10 0.45 centre] 125 poly") == \
        pytest.approx(16.938460, rel=1e-6)
    assert value("strap_res::at_temp [strap_res::poly 10 0.45 centre] -40 poly") == \
        pytest.approx(10.288013, rel=1e-6)
    # The default material stays the metal's.
    assert value("strap_res::at_temp 1.0 125") == pytest.approx(1.34594, rel=1e-6)
    assert value("strap_res::at_temp 1.0 125 metal") == pytest.approx(1.34594, rel=1e-6)


def test_poly_contacts():
    # 1,200 Cont cuts on GatPoly: 15 / 1200 = 0.0125 ohm at 27 C, 0.016333515 ohm at 125 C.
    assert value("strap_res::conts 1200") == pytest.approx(0.0125, rel=1e-6)
    assert value("strap_res::at_temp [strap_res::conts 1200] 125 poly") == \
        pytest.approx(0.016333515, rel=1e-6)


def test_shared_branches():
    # Branches from one node, each feeding its fingers as like current sinks:
    # sum(n^2 R) / (sum n)^2. Equal branches: R / k, as in parallel.
    assert value("strap_res::shared 100 2.0 100 2.0") == pytest.approx(1.0, rel=1e-6)
    # 100 fingers on 1 ohm and 300 on 1 ohm: (1e4 + 9e4) / 1.6e5 = 0.625 (parallel: 0.5).
    assert value("strap_res::shared 100 1.0 300 1.0") == pytest.approx(0.625, rel=1e-6)
    # Resistance going as 1 / n: the same as parallel. 100 on 3 ohm, 300 on 1 ohm:
    # (3e4 + 9e4) / 1.6e5 = 0.75 = 1 / (1/3 + 1).
    assert value("strap_res::shared 100 3.0 300 1.0") == pytest.approx(0.75, rel=1e-6)


@pytest.mark.parametrize("layer, w, h, cuts", [
    # Via2 on a 0.2 um strip, 3.92 um long: one column, floor((3.92 - 0.01 + 0.22) / 0.41) = 10.
    ("via2", 0.2, 3.92, 10),
    # Via3 over 10 um by 10 um, a large array (0.29 um space): floor(10.28 / 0.48) = 21 a side.
    ("via3", 10, 10, 441),
    # TopVia2 over a 7.9 um by 71.54 um spine, 0.5 um border: 4 by floor(71.6 / 1.96) = 36.
    ("topvia2", 7.9, 71.54, 144),
])
def test_cut_counts(layer, w, h, cuts):
    assert value("strap_res::cuts %s %s %s" % (layer, w, h)) == cuts


@pytest.mark.parametrize("expr", [
    "strap_res::strap m3 100 -1",            # negative width
    "strap_res::strap m3 100 0",             # zero width
    "strap_res::strap m3 -5 1",              # negative length
    "strap_res::strap m9 100 10",            # unknown layer
    "strap_res::strap m3 100 10 half",       # unknown spreading mode
    "strap_res::strap m3 1O0 10",            # not a number
    "strap_res::vias via7 10",               # unknown via layer
    "strap_res::vias via2 0",                # no cuts
    "strap_res::cuts metal2 1 1",            # a metal where a via layer belongs
    "strap_res::at_temp -0.5 125",           # negative resistance
    "strap_res::parallel",                   # nothing in parallel
    "strap_res::poly 10 -0.45",              # negative poly width
    "strap_res::poly -1 0.45",               # negative poly length
    "strap_res::poly 10 0.45 ends",          # unknown spreading mode
    "strap_res::poly 1O 0.45",               # not a number
    "strap_res::conts 0",                    # no contacts
    "strap_res::conts x12",                  # not a number
    "strap_res::at_temp 1.0 125 copper",     # unknown material
    "strap_res::at_temp 1.0 hot poly",       # temperature not a number
    "strap_res::shared",                     # nothing shared
    "strap_res::shared 100 1.0 200",         # a finger count without its resistance
    "strap_res::shared 0 1.0 200 2.0",       # a branch with no fingers
    "strap_res::shared 100 -1.0",            # negative branch resistance
])
def test_garbled_input_fails(expr):
    code, out, err = tcl("puts [%s]" % expr)
    assert code != 0
    assert "strap_res:" in err
    assert out == ""


def test_hbm_decks_use_the_layout_figures():
    # spice/lois_clamp.spice puts the ESD path's strap resistance in series with the BigFET; its two
    # figures must be the ones that layout/lois_bigfet.tcl printed for the geometry it drew
    # (`make layout` keeps Magic's output in build/gds/lois_bigfet.log). No log: the test fails.
    import re
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "build", "gds", "lois_bigfet.log")) as f:
        log = f.read()
    m = re.search(r"ESD path metal resistance at 125 C: drain ([0-9.]+) ohm, source ([0-9.]+) ohm",
                  log)
    assert m, "no ESD path line in build/gds/lois_bigfet.log"
    with open(os.path.join(root, "spice", "lois_clamp.spice")) as f:
        spice = f.read()
    rd = re.search(r"^rstrap_d\s+\S+\s+\S+\s+([0-9.]+)\s*$", spice, re.M)
    rs = re.search(r"^rstrap_s\s+\S+\s+\S+\s+([0-9.]+)\s*$", spice, re.M)
    assert rd and rs, "no rstrap_d or rstrap_s line in spice/lois_clamp.spice"
    assert float(rd.group(1)) == float(m.group(1))
    assert float(rs.group(1)) == float(m.group(2))
    # the macro's benches put the same two at the pins
    for deck in ("hbm_top.sp", "hbm_top_est.sp"):
        with open(os.path.join(root, "benches", deck)) as f:
            text = f.read()
        rd = re.search(r"^rstrap_d\s+\S+\s+\S+\s+([0-9.]+)\s*$", text, re.M)
        rs = re.search(r"^rstrap_s\s+\S+\s+\S+\s+([0-9.]+)\s*$", text, re.M)
        assert rd and rs, f"no rstrap_d or rstrap_s line in benches/{deck}"
        assert float(rd.group(1)) == float(m.group(1))
        assert float(rs.group(1)) == float(m.group(2))


def layout_log(cell):
    """What `make layout` kept of Magic's run on layout/lois_<cell>.tcl; no log: the test fails."""
    return (Path(__file__).resolve().parent.parent / "build" / "gds" / f"lois_{cell}.log").read_text()


def test_hbm_decks_use_the_gate_figure():
    # spice/lois_clamp.spice puts g's route and the gate bus in series on g (rstrap_g); its value
    # must be the total that layout/lois_clamp.tcl printed for the route it drew and the BigFET's
    # gate bus, and that total the sum of the four printed parts. No log: the test fails.
    import re
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    log = layout_log("clamp")
    parts = re.search(r"lois_clamp: g route at 125 C: driver trunk ([0-9.]+), bridge ([0-9.]+), "
                      r"gate column fed at its top ([0-9.]+), rest of the gate bus ([0-9.]+) ohm", log)
    total = re.search(r"lois_clamp: g route and gate bus at 125 C: total ([0-9.]+) ohm", log)
    assert parts and total, "no g route line in build/gds/lois_clamp.log"
    assert float(total.group(1)) == pytest.approx(sum(float(x) for x in parts.groups()), abs=2e-4)
    with open(os.path.join(root, "spice", "lois_clamp.spice")) as f:
        spice = f.read()
    rg = re.search(r"^rstrap_g\s+\S+\s+\S+\s+([0-9.]+)\s*$", spice, re.M)
    assert rg, "no rstrap_g line in spice/lois_clamp.spice"
    assert float(rg.group(1)) == float(total.group(1))


def test_top_cell_route_known_answers():
    # The parts of g's route that layout/lois_clamp.tcl prints, from its geometry and the kit's
    # Metal2 (0.088 ohm/sq) at 125 C (x 1.34594):
    #   trunk, 9.9 um by 4 um end to end: 0.088 * 9.9 / 4 * 1.34594 = 0.29315;
    #   bridge, 72.6 - 71.11 = 1.49 um by 4 um: 0.088 * 1.49 / 4 * 1.34594 = 0.044120;
    #   the BigFET's gate column, 70.84 by 9.1 um, fed at one end ('spread', a third):
    #   0.088 * 70.84 / 9.1 / 3 * 1.34594 = 0.30735, against 0.076838 fed at its middle.
    # A factor of 2, a lost third or a column still fed at its middle are far outside 2e-4.
    import re
    log = layout_log("clamp")
    parts = re.search(r"driver trunk ([0-9.]+), bridge ([0-9.]+), gate column fed at its top "
                      r"([0-9.]+), rest of the gate bus ([0-9.]+) ohm", log)
    assert parts, "no g route line in build/gds/lois_clamp.log"
    trunk, bridge, column, rest = (float(x) for x in parts.groups())
    assert trunk == pytest.approx(0.29315, abs=2e-4)
    assert bridge == pytest.approx(0.044120, abs=2e-4)
    assert column == pytest.approx(0.30735, abs=2e-4)
    assert value("strap_res::at_temp [strap_res::strap m2 70.84 9.1 centre] 125") == \
        pytest.approx(0.076838, rel=1e-4)
    # the rest is the BigFET's printed gate bus less its column
    bf = layout_log("bigfet")
    bus = re.search(r"gate bus resistance at 125 C: ([0-9.]+) ohm \(Metal2 column ([0-9.]+),", bf)
    assert bus, "no gate bus line in build/gds/lois_bigfet.log"
    assert rest == pytest.approx(float(bus.group(1)) - float(bus.group(2)), abs=2e-4)


def test_top_cell_esd_path():
    # layout/lois_clamp.tcl prints the ESD path's metal: the top's straps (none in series: the
    # pins lie on the spines) and the BigFET's two figures, and their sum within 0.15 ohm.
    import re
    log = layout_log("clamp")
    m = re.search(r"top vdd strap ([0-9.]+) ohm, top vss strap ([0-9.]+) ohm .*drain ([0-9.]+) "
                  r"and source ([0-9.]+): total ([0-9.]+) ohm", log)
    assert m, "no ESD path line in build/gds/lois_clamp.log"
    td, ts, d, s, total = (float(x) for x in m.groups())
    assert total == pytest.approx(td + ts + d + s, abs=2e-4)
    assert total <= 0.15
