"""The parameter reader that feeds both xschem and the layout: good file, and every way it must fail."""

import pytest

from whittle import params


def write(tmp_path, text):
    path = tmp_path / "csa.tcl"
    path.write_text(text)
    return path


def test_reads_the_committed_csa_sizes():
    values = params.read("xschem/csa.tcl", "csa")
    assert {"cf_w", "cf_l", "mn1_w", "mn1_l", "mn1_nf"} <= set(values)
    assert all(values[key] == int(values[key]) for key in values if key.endswith("_nf"))


def test_comments_and_layout_of_the_array(tmp_path):
    path = write(tmp_path, "# sizes\narray set csa {\n  a_w 1  a_l 0.15\n  # a comment line\n  b_w 2.5\n}\n")
    assert params.read(path, "csa") == {"a_w": 1.0, "a_l": 0.15, "b_w": 2.5}


@pytest.mark.parametrize("text, words", [
    ("array set csa { a_w 1 a_l }", "field a_l has no value"),
    ("array set csa { a_w one }", "field a_w = 'one' is not a number"),
    ("array set csa { a_w -1 }", "field a_w = -1 must be a positive number"),
    ("array set csa { a_w 0 }", "must be a positive number"),
    ("array set csa { a_w 1 a_w 2 }", "field a_w is given twice"),
    ("set x 1", "found 0"),
    ("array set csa { a_w 1 }\narray set csa { b_w 1 }", "found 2"),
    ("array set csa { a_w 1 }\nset extra 2", "unexpected text"),
    ("array set disc { a_w 1 }", "expected 'csa'"),
])
def test_garbled_file_fails_naming_file_and_field(tmp_path, text, words):
    path = write(tmp_path, text)
    with pytest.raises(params.ParamError) as error:
        params.read(path, "csa")
    assert str(path) in str(error.value) and words in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamError, match="cannot be read"):
        params.read(tmp_path / "none.tcl")


def test_missing_field_is_named(tmp_path):
    path = write(tmp_path, "array set csa { a_w 1 }")
    values = params.read(path)
    assert params.need(values, path, "a_w") == [1.0]
    with pytest.raises(params.ParamError, match="field a_l is missing"):
        params.need(values, path, "a_w", "a_l")
