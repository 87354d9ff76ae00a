"""The templates that whittle's decks and parameter files come from: every value a caller gives is one
its template needs, leaving any out names it, and a missing or garbled template fails with one line."""

import json
import pathlib

import jinja2
import jinja2.meta
import pytest

from whittle import kit, pelgrom, table, template
from whittle.size import csa, disc, shared

ROOT = pathlib.Path(__file__).resolve().parent.parent


def given(monkeypatch, make):
    """(template name, values) that make() hands to template.render."""
    seen = []
    monkeypatch.setattr(template, "render", lambda name, **values: seen.append((name, values)) or "")
    make()
    monkeypatch.undo()
    assert len(seen) == 1
    return seen[0]


CORNER = kit.Corner("tt", "tt", 27)
CALLS = {
    "table": lambda: table.deck(kit.device("pfet_01v8"), CORNER, table.Grid(), models=["* models"]),
    "pelgrom": lambda: pelgrom.deck(kit.device("nfet_01v8"), CORNER, 10),
    "csa": lambda: shared.tcl({"mn1_w": 2.0, "mn1_l": 0.15, "mn1_nf": 2}, "specs/pixel_afe.toml", csa.GENERATOR, "csa",
                              ["mn1"]),
    "disc": lambda: disc.tcl({key: 1.0 for name in disc.ORDER for key in (f"{name}_w", f"{name}_l")},
                             "specs/pixel_afe.toml"),
}


@pytest.mark.parametrize("call", CALLS)
def test_each_value_given_is_one_the_template_needs(monkeypatch, call):
    name, values = given(monkeypatch, CALLS[call])
    source = (template.FOLDER / name).read_text()
    assert jinja2.meta.find_undeclared_variables(template._ENVIRONMENT.parse(source)) == set(values)
    assert template.render(name, **values)


@pytest.mark.parametrize("call", CALLS)
def test_a_value_left_out_is_named(monkeypatch, call):
    name, values = given(monkeypatch, CALLS[call])
    for missing in values:
        rest = {key: value for key, value in values.items() if key != missing}
        with pytest.raises(template.TemplateError, match=rf"{name}: '{missing}' is undefined$"):
            template.render(name, **rest)


def test_an_attribute_the_value_lacks_is_named():
    with pytest.raises(template.TemplateError, match="has no attribute 'model'"):
        template.render("pelgrom.sp.j2", device="nfet", corner=CORNER, pairs=1, seed=1, vds=0.9, step=0.01, sign=1,
                        models=[], instances=[])


def test_the_table_deck_reads_as_spice():
    text = table.deck(kit.device("pfet_01v8"), CORNER, table.Grid(), models=["* models"])
    lines = text.split("\n")
    assert lines[0] == "* whittle table: sky130_fd_pr__pfet_01v8 at tt (tt, 27 C), finger width 1 um"
    assert lines[1] == "* models" and text.endswith(".endc\n.end\n")
    assert "x9 d9 g 0 b sky130_fd_pr__pfet_01v8 l=4 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29" in lines
    assert "h0 o0 ref vs0 1" in lines and "h9 o9 o8 vs9 1" in lines
    assert lines.count("noise v(o9) vin lin 1 1 1 1") == 5 and "alter vb dc = 0.6" in lines
    assert "dc vg 0 -1.8 -0.025 vd 0 -1.8 -0.05" in lines and not any("{" in line for line in lines)


def test_the_parameter_file_matches_the_committed_one():
    cells = json.loads((ROOT / "design" / "afe.json").read_text())["cells"]
    assert csa.tcl(cells["csa"]["sizes"], "specs/pixel_afe.toml") == (ROOT / "xschem" / "csa.tcl").read_text()
    assert disc.tcl(cells["disc"]["sizes"], "specs/pixel_afe.toml") == (ROOT / "xschem" / "disc.tcl").read_text()


def test_a_missing_template_fails():
    with pytest.raises(template.TemplateError, match=r"none\.sp\.j2: no such template"):
        template.render("none.sp.j2")


def test_a_garbled_template_fails(monkeypatch, tmp_path):
    (tmp_path / "bad.sp.j2").write_text("* a deck\n{% for x in y %}\nr{{ x }} a 0 1k\n.end\n")
    monkeypatch.setattr(template._ENVIRONMENT, "loader", jinja2.FileSystemLoader(tmp_path))
    with pytest.raises(template.TemplateError, match=r"bad\.sp\.j2: line 3: Unexpected end of template") as error:
        template.render("bad.sp.j2", y=[1])
    assert "\n" not in str(error.value)
