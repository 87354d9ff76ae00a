"""Speed of `whittle table` against one `.lib` ngspice start per length and VSB, on the same grid, in one run.

Both sides build nfet_01v8 at tt with the default grid, one run at a time on one thread: whittle's way is
its one deck (the kit's files included one by one, every length an instance, the sweeps nested), the other
is the same deck cut to one length and one VSB and loading the kit through its `.lib` card, once for each
pair. The tables must come out equal where current flows; the script prints both times and their ratio.

    python3 benchmarks/table_speed.py [--out DIR]
"""

import argparse
import pathlib
import sys
import time

import numpy as np
import pandas as pd

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from whittle import kit, table  # noqa: E402


def main():
    arguments = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    arguments.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/benchmarks/table_speed"))
    out = arguments.parse_args().out
    device, corner, grid = kit.device("nfet_01v8"), kit.corners()["tt"], table.Grid()

    start = time.monotonic()
    whole = table.build(device, corner, grid, out / "whittle")
    ours = time.monotonic() - start

    library = [f'.lib "{kit.library()}" {corner.process}']
    parts = []
    start = time.monotonic()
    for length in grid.lengths_for(device):
        for vsb in grid.vsb:
            single = table.Grid((length,), grid.vgs_step, grid.vds_step, (vsb,), grid.wf)
            parts.append(table.build(device, corner, single, out / f"lib-{length:g}-{vsb:g}", models=library))
    theirs = time.monotonic() - start

    starts = len(parts)
    other = pd.concat(parts, ignore_index=True).sort_values(list(table.AXES), ignore_index=True)
    mine = whole.sort_values(list(table.AXES), ignore_index=True)
    # at VDS = 0 the drain current is numerical residue (1e-30 A) that differs from circuit to circuit
    conducting = mine["VDS"].to_numpy() > 0
    for name in table.BASE:
        if not np.allclose(mine[name][conducting], other[name][conducting], rtol=1e-5, atol=0):
            sys.exit(f"table_speed: column {name} differs between the two ways; the comparison is void")
    print(f"whittle table, one deck: {ours:.1f} s")
    print(f".lib, one start per length and VSB ({starts} starts): {theirs:.1f} s")
    print(f"ratio: {theirs / ours:.1f}")


if __name__ == "__main__":
    main()
