"""A small table set, built once a session through the command itself, for the table and Pelgrom tests."""

import pathlib

import pytest

from whittle import cli

ROOT = pathlib.Path(__file__).resolve().parent.parent
GRID = ["--lengths", "0.18,0.5,1", "--vsb", "0,0.3"]


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    status = cli.main(["table", "--devices", "nfet_01v8,pfet_01v8", "--corners", "tt,ss", *GRID, "--pairs", "100",
                       "--out", str(out)])
    assert status == 0, "whittle table failed on the test grid"
    return out


@pytest.fixture(scope="session")
def sizing_tables(tmp_path_factory):
    """The four devices at tt on the lengths and source biases that the sizers draw from, for `whittle size`."""
    out = tmp_path_factory.mktemp("sizing_tables")
    status = cli.main(["table", "--corners", "tt", "--lengths", "0.15,0.18,0.35,0.5,0.7,1,2,4", "--vsb", "0,0.2,0.6",
                       "--pairs", "100", "--out", str(out)])
    assert status == 0, "whittle table failed on the sizing grid"
    return out
