"""Schematics are drawn as circuits: their wires give the committed netlists, and only ports and the long
bias nets are joined by name (issue 8). The drawing reader is held against xschem's own netlister, and the
pictures in doc/ must parse as XML."""

import os
import pathlib
import re
import subprocess
import xml.dom.minidom
from xml.parsers.expat import ExpatError

import pytest

from whittle import schematic

BIAS_NETS = {"csa": {"vcn", "vcp", "vgr", "kx"}, "disc": set(), "trimdac": set(), "afe": set()}


def joined_by_name(drawing, bias):
    """Nets whose device pins lie on more than one drawn piece, leaving out ports and bias."""
    _, pieces = schematic.nets(drawing)
    return sorted(name for name, count in pieces.items() if count > 1 and name not in drawing.ports | bias)


def netlist_nodes(text):
    """{instance: [nodes]} of a SPICE netlist's X cards, continuation lines joined."""
    cards = re.findall(r"(?m)^[Xx]\S* .*", text.replace("\n+", " "))
    return {card.split()[0]: card.split()[1:] for card in cards}


def xschem_netlist(path, folder):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "-o", str(folder),
                    "-N", "case.spice", str(path)], env={**os.environ, "HOME": str(home)},
                   capture_output=True, check=True)
    return (folder / "case.spice").read_text()


def same_nets(drawing, text):
    nets, _ = schematic.nets(drawing)
    nodes = netlist_nodes(text)
    spice = {name: nodes.get(f"X{name}", nodes.get(name)) for name in nets}
    assert all(spice.values()), f"instances missing from the netlist: {[k for k, v in spice.items() if not v]}"
    # an unnamed drawn net takes xschem's automatic name, one for one
    given = {}
    for name, pins in nets.items():
        for drawn, node in zip(pins, spice[name]):
            if drawn.startswith("unnamed net") and given.setdefault(drawn, node) != node:
                return False
    if len(set(given.values())) != len(given):
        return False
    renamed = {name: [given.get(net, net) for net in pins] for name, pins in nets.items()}
    return {name: spice[name][:len(pins)] for name, pins in nets.items()} == renamed


@pytest.mark.parametrize("cell", BIAS_NETS)
def test_schematic_is_drawn_with_wires(cell):
    drawing = schematic.read(f"xschem/{cell}.sch")
    assert len(drawing.wires) >= len(drawing.devices)
    assert joined_by_name(drawing, BIAS_NETS[cell]) == []


@pytest.mark.parametrize("cell", BIAS_NETS)
def test_drawn_nets_are_the_committed_netlist(cell):
    assert same_nets(schematic.read(f"xschem/{cell}.sch"), pathlib.Path(f"cells/{cell}.spice").read_text())


def test_grid_of_labels_is_caught():
    """The csa as first committed: every pin on a label and no wire."""
    drawing = schematic.read("tests/cases/csa_grid.sch")
    assert drawing.wires == []
    assert joined_by_name(drawing, BIAS_NETS["csa"]) == ["inp", "km", "kt", "n1", "p1"]


def test_one_net_joined_by_name():
    drawing = schematic.read("tests/cases/split_net.sch")
    assert joined_by_name(drawing, set()) == ["mid"]
    assert joined_by_name(drawing, {"mid"}) == []


def test_the_same_net_drawn_with_its_wire(tmp_path):
    case = pathlib.Path("tests/cases/split_net.sch").read_text()
    case = case.replace("C {devices/lab_pin.sym} 20 -130 3 0 {name=l2 lab=mid}\n", "") + "N 20 -130 20 -60 {}\n"
    (tmp_path / "joined.sch").write_text(case)
    assert joined_by_name(schematic.read(tmp_path / "joined.sch"), set()) == []


@pytest.mark.parametrize("case", ["turns.sch", "split_net.sch"])
def test_reader_agrees_with_xschem(case, tmp_path):
    """Every turn and mirror, a body pin on a drain-to-source wire, crossing wires and a T joint."""
    path = pathlib.Path("tests/cases") / case
    assert same_nets(schematic.read(path), xschem_netlist(path, tmp_path))


def test_a_swapped_pin_is_seen(tmp_path):
    case = pathlib.Path("tests/cases/turns.sch").read_text().replace("lab=m1_d}", "lab=m1_x}")
    (tmp_path / "turns.sch").write_text(case)
    assert not same_nets(schematic.read(tmp_path / "turns.sch"), xschem_netlist("tests/cases/turns.sch", tmp_path))


@pytest.mark.parametrize("text, words", [
    ("C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 {name=M1}\n", "needs 5 fields"),
    ("Q 1 2 3\n", "unknown record 'Q'"),
    ("P 4 x 0 0 {}\n", "polygon without a point count"),
    ("C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1\n", "unclosed brace"),
    ("C {devices/none.sym} 0 0 0 0 {name=M1}\n", "symbol devices/none.sym is in none of"),
    ("C {sky130_fd_pr/nfet_01v8.sym} 0 zero 0 0 {name=M1}\n", "'zero' is not a coordinate"),
    ("C {sky130_fd_pr/nfet_01v8.sym} 0 0 4 0 {name=M1}\n", "rotation 4.0"),
    ("C {devices/lab_pin.sym} 0 0 0 0 {name=l1}\n", "label l1 has no lab"),
    ("C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1}\n", "pin D of M1 at (20.0, -30.0) touches no wire"),
    ("C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1}\nN 20 -30 20 30 {}\nN -20 0 -60 0 {}\n"
     "C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=a}\nC {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=b}\n"
     "C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=c}\n", "carries the names b, c"),
])
def test_garbled_schematic_fails(tmp_path, text, words):
    path = tmp_path / "case.sch"
    path.write_text("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n" + text)
    with pytest.raises(schematic.SchematicError, match=re.escape(words)):
        schematic.nets(schematic.read(path))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(schematic.SchematicError, match="cannot be read"):
        schematic.read(tmp_path / "none.sch")


def test_without_the_kit_the_symbols_are_not_found(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(schematic.SchematicError, match="PDK_ROOT is not set"):
        schematic.read("xschem/csa.sch")


def unreadable(pictures):
    """The pictures that are not well-formed XML, each with the parser's reason."""
    failed = []
    for path in pictures:
        try:
            xml.dom.minidom.parse(str(path))
        except (ExpatError, OSError) as error:
            failed.append(f"{path}: {error}")
    return failed


def test_committed_pictures_are_well_formed_xml():
    pictures = sorted(pathlib.Path("doc").glob("*.svg"))
    assert {f"doc/{cell}_schematic.svg" for cell in BIAS_NETS} <= {path.as_posix() for path in pictures}
    assert unreadable(pictures) == []


def test_a_double_hyphen_in_the_header_is_caught(tmp_path):
    """The pictures as first committed: an XML comment must not hold "--"."""
    pictures = [pathlib.Path("doc/disc_schematic.svg"), pathlib.Path("tests/cases/double_hyphen.svg"),
                tmp_path / "none.svg"]
    assert [line.split(": ")[0] for line in unreadable(pictures)] == [str(path) for path in pictures[1:]]
    assert unreadable(pictures[1:2]) == [
        "tests/cases/double_hyphen.svg: not well-formed (invalid token): line 1, column 44"]
