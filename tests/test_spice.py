"""The runner's raw reader on files that ngspice writes here: a divider's plots against their hand values,
and every way a file can be cut short or garbled, each of which fails with one line naming the file."""

import numpy as np
import pytest

from whittle import spice

DECK = """* a divider: v(b) is two thirds of v(a), and 3 kOhm draws from v1
v1 a 0 dc 1 ac 1
r1 a b 1k
r2 b 0 2k
.control
dc v1 0 1 0.5
write two.raw
set appendwrite
op
write two.raw
unset appendwrite
ac dec 1 1k 100k
write ac.raw
set filetype=ascii
op
write ascii.raw
.endc
.end
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    spice.run(folder, DECK)
    return folder


def fails(path, pattern):
    with pytest.raises(spice.SpiceError, match=pattern) as error:
        spice.read_raw(path)
    assert "\n" not in str(error.value) and str(error.value).startswith(str(path))


def test_two_plots_of_one_file_hold_the_hand_values(written):
    sweep, point = spice.read_raw(written / "two.raw")
    assert np.allclose(sweep["v(a)"], [0, 0.5, 1], rtol=0, atol=1e-12)
    assert np.allclose(sweep["v(b)"], sweep["v(a)"] * 2 / 3, rtol=1e-9, atol=0)
    assert np.allclose(sweep["i(v1)"], -sweep["v(a)"] / 3e3, rtol=1e-9, atol=1e-18)
    assert set(point) == {"v(a)", "v(b)", "i(v1)"} and point["v(b)"] == pytest.approx([2 / 3], rel=1e-9)


def test_an_ac_plot_is_complex(written):
    (plot,) = spice.read_raw(written / "ac.raw")
    assert plot["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    assert plot["v(b)"] == pytest.approx([2 / 3 + 0j] * 3, rel=1e-9)


@pytest.mark.parametrize("cut", [1, 20])
def test_a_file_cut_in_its_last_data_fails(written, tmp_path, cut):
    (tmp_path / "cut.raw").write_bytes((written / "two.raw").read_bytes()[:-cut])
    fails(tmp_path / "cut.raw", "the file is cut off")


def test_a_file_cut_in_its_second_header_fails(written, tmp_path):
    """RawRead passes over the cut plot without a word; the bytes of the first do not fill the file."""
    data = (written / "two.raw").read_bytes()
    second = data.index(b"Title:", 1)
    (tmp_path / "cut.raw").write_bytes(data[:second + 60])
    fails(tmp_path / "cut.raw", "the file is cut off or garbled")


def test_a_file_cut_in_its_first_header_fails(written, tmp_path):
    (tmp_path / "cut.raw").write_bytes((written / "two.raw").read_bytes()[:100])
    fails(tmp_path / "cut.raw", "header cut off")


def test_a_byte_past_the_last_plot_fails(written, tmp_path):
    data = (written / "two.raw").read_bytes()
    (tmp_path / "long.raw").write_bytes(data + b"\0")
    fails(tmp_path / "long.raw", f"take {len(data)} of {len(data) + 1} bytes")


def test_one_point_fewer_than_written_fails(written, tmp_path):
    data = (written / "ac.raw").read_bytes()
    assert b"No. Points: 3\n" in data
    (tmp_path / "short.raw").write_bytes(data.replace(b"No. Points: 3", b"No. Points: 2", 1))
    fails(tmp_path / "short.raw", "the file is cut off or garbled")


@pytest.mark.parametrize("old, new, pattern", [
    (b"No. Points: 3", b"No. Points: x", "garbled"),
    (b"No. Variables: 4", b"No. Vars: 4", "lacks 'No. Variables'"),
    (b"\t3\ti(v1)\tcurrent\n", b"\t3\ti(v1)\n", "garbled"),
    (b"Title:", b"Tidal:", "garbled"),
])
def test_a_garbled_header_fails(written, tmp_path, old, new, pattern):
    data = (written / "two.raw").read_bytes()
    assert old in data
    (tmp_path / "bad.raw").write_bytes(data.replace(old, new, 1))
    fails(tmp_path / "bad.raw", pattern)


def test_an_ascii_file_fails(written):
    fails(written / "ascii.raw", "an ascii raw file")


def test_a_missing_or_empty_file_fails(tmp_path):
    fails(tmp_path / "none.raw", "cannot be read")
    (tmp_path / "empty.raw").write_bytes(b"")
    fails(tmp_path / "empty.raw", "empty")
