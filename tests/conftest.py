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
