"""make layout: draw build/gds/{csa,disc,trimdac,afe}.gds from the committed parameters (never re-sizes).

A missing or garbled parameter file stops it with one line naming the file and field, exit status 2,
and no GDS is left behind: each file is written under a temporary name and renamed.
"""

import argparse
import os
import pathlib
import sys
import tempfile

import klayout.db as kdb

from whittle import params

from . import afe, csa, disc, trimdac
from . import primitives as prim


def build(params_path=csa.PARAMS, disc_params=disc.PARAMS, trimdac_params=trimdac.PARAMS):
    """The layout and {cell name: the cell, which holds what it instantiates}."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    csa_cell, csa_tracks = csa.draw(layout, params_path)
    disc_cell, disc_tracks, _ = disc.draw(layout, disc_params)
    trimdac_cell, _ = trimdac.draw(layout, trimdac_params)
    afe_cell = afe.draw(layout, csa_cell, csa_tracks, disc_cell, disc_tracks)
    for cell in (afe_cell, trimdac_cell):
        bad = prim.off_grid(cell)
        if bad:
            raise ValueError(f"shapes of {cell.name} off the 5 nm grid: {bad[:3]}")
    return layout, {"csa": csa_cell, "disc": disc_cell, "trimdac": trimdac_cell, "afe": afe_cell}


def write(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temp = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        layout.write(temp, options)
        os.replace(temp, path)
    finally:
        if os.path.exists(temp):
            os.remove(temp)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whittle.layout", description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--params", default=csa.PARAMS, help="the csa's parameter file")
    parser.add_argument("--disc-params", default=disc.PARAMS, help="the disc's parameter file")
    parser.add_argument("--trimdac-params", default=trimdac.PARAMS, help="the trim DAC's parameter file")
    args = parser.parse_args(argv)
    try:
        layout, cells = build(args.params, args.disc_params, args.trimdac_params)
    except (params.ParamError, ValueError) as error:
        print(f"make layout: {error}", file=sys.stderr)
        return 2
    out = pathlib.Path(args.out)
    for name, cell in cells.items():
        write(layout, cell, out / f"{name}.gds")
    print(f"make layout: {', '.join(f'{out}/{name}.gds' for name in cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
