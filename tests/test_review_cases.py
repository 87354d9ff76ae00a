"""Review cases of doc/design_review.rst that a short ngspice run shows, through the project's runner."""

import json
import re

import pytest

from whittle import kit, spice
from conftest import ROOT

UNIT = {"nA": 1e-9, "uA": 1e-6}


def documented_case_one():
    """{offset of network A in mV: (output V, MN1 current A)} from case 1's table in the review document."""
    text = (ROOT / "doc/design_review.rst").read_text()
    rows = re.findall(r"(?m)^([+-]?\d) mV, [+-]?\d mV\s+(\d\.\d+)\s+(\d+(?:\.\d+)?) (nA|uA)", text)
    return {int(offset): (float(out), float(current) * UNIT[unit]) for offset, out, current, unit in rows}


def operating_points(log):
    """[(offset V, output V, MN1 current A)] in the order the deck printed them."""
    found = re.findall(r"(?m)^offset = (\S+)\s*\nout_v = (\S+)\s*\nmn1_id = (\S+)", log)
    scale = {"m": 1e-3, "": 1.0}
    points = []
    for offset, out, current in found:
        number, suffix = re.fullmatch(r"(-?[\d.]+)(m?)", offset).groups()
        points.append((float(number) * scale[suffix], float(out), float(current)))
    return points


@pytest.fixture(scope="module")
def two_networks(tmp_path_factory):
    deck = (ROOT / "tests/cases/two_networks.sp").read_text().replace("{lib}", str(kit.library()))
    log = spice.run(tmp_path_factory.mktemp("two_networks"), deck)
    points = operating_points(log)
    assert [offset for offset, _, _ in points] == [0, 0.003, -0.003], log[-1500:]
    return {round(offset * 1e3): (out, current) for offset, out, current in points}


def test_the_documented_table_has_three_rows():
    assert sorted(documented_case_one()) == [-3, 0, 3]


def test_two_networks_hold_the_output_but_not_the_current(two_networks):
    """Case 1 at tt: 3 mV between the references starves the core one way and floods it the other."""
    documented = documented_case_one()
    for offset, (out, current) in two_networks.items():
        assert out == pytest.approx(documented[offset][0], abs=0.005)
        assert documented[offset][1] / 10 < current < documented[offset][1] * 10
    starved, balanced, flooded = (two_networks[offset][1] for offset in (3, 0, -3))
    assert starved < balanced / 100 and flooded > balanced * 10


def test_a_garbled_log_gives_no_operating_points():
    assert operating_points("offset = 0\nout_v = 0.55\n") == []
    assert operating_points("Error on line 3\n") == []


def test_csa_operating_point_at_ss_through_the_projects_runner(tmp_path):
    """DR-17: the kit's ss models stop on a BSIM4 check (Pclm < 0, MND at L = 20 um) without the runner's
    .spiceinit lines; the csa's .op at ss must run and leave the core conducting."""
    slow = kit.corners()["ss"]
    deck = "\n".join([
        "* csa operating point at ss",
        *kit.model_lines(slow),
        f".temp {slow.temp:g}",
        (ROOT / "cells/csa.spice").read_text(),
        "Vdd vdd 0 1.8", "Iref iref 0 2u", "Vbl vbl 0 0.6", "Cdet in 0 100f",
        "X1 vdd 0 in out iref vbl csa",
        ".control", "op", "let core_id = @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id]", "print core_id v(out)",
        ".endc", ".end", ""])
    log = spice.run(tmp_path, deck)
    current = float(re.search(r"(?m)^core_id = (\S+)", log)[1])
    # design/afe.json predicts 11.5 uA at iref 2 uA; the mirror sets it, so ss stays within a factor of 2
    core = json.loads((ROOT / "design/afe.json").read_text())["cells"]["csa"]["currents_ua"]["core"] * 1e-6
    assert core / 2 < current < core * 2
