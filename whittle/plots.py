"""PNG plots of a device table and of the Pelgrom fit (matplotlib, no display)."""

import os
import pathlib
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def table(frame, path, title, vds=0.9):
    """gm/ID against ID/W for each L; gm/Cgg and gm/gds against gm/ID past its peak; at the VDS nearest vds
    and the lowest VSB."""
    drain = frame["VDS"].unique()[np.argmin(np.abs(frame["VDS"].unique() - vds))]
    rows = frame[(frame["VDS"] == drain) & (frame["VSB"] == frame["VSB"].min())]
    figure, panels = plt.subplots(1, 3, figsize=(15, 4.6))
    for length, curve in rows.groupby("L"):
        curve = curve[(curve["ID"] > 0) & np.isfinite(curve["GM_ID"])]
        label = f"L {length:g} um"
        panels[0].semilogx(curve["ID_W"], curve["GM_ID"], label=label)
        strong = curve[curve["VGS"] >= curve["VGS"].iloc[int(np.argmax(curve["GM_ID"].to_numpy()))]]
        panels[1].semilogy(strong["GM_ID"], strong["GM_CGG"] / (2 * np.pi), label=label)
        panels[2].semilogy(strong["GM_ID"], strong["GM_GDS"], label=label)
    labels = (("ID/W (A/um)", "gm/ID (1/V)"), ("gm/ID (1/V)", "gm/(2 pi Cgg) (Hz)"), ("gm/ID (1/V)", "gm/gds"))
    for panel, (x, y) in zip(panels, labels):
        panel.set_xlabel(x)
        panel.set_ylabel(y)
        panel.grid(True, which="both", alpha=0.3)
    panels[0].legend(fontsize=7)
    figure.suptitle(f"{title}, VDS {drain:g} V, VSB {rows['VSB'].min():g} V")
    figure.tight_layout()
    _save(figure, path)


def pelgrom(geometry_rows, summary, path):
    """sigma(dVT) and sigma(dbeta/beta) against 1/sqrt(WL), with each device's fit."""
    figure, panels = plt.subplots(1, 2, figsize=(11, 4.6))
    for (name, group), colour in zip(geometry_rows.groupby("device", sort=False), plt.rcParams["axes.prop_cycle"]):
        x = 1 / np.sqrt(group["w_um"] * group["l_um"])
        fit = summary.set_index("device").loc[name]
        line = np.linspace(0, x.max() * 1.05, 50)
        for panel, column, slope, unit in ((panels[0], "sigma_dvt_mv", fit["avt_mv_um"], "mV um"),
                                           (panels[1], "sigma_dbeta_pct", fit["abeta_pct_um"], "% um")):
            panel.plot(x, group[column], "o", color=colour["color"])
            panel.plot(line, slope * line, "-", color=colour["color"], label=f"{name}: {slope:.3g} {unit}")
    panels[0].set_ylabel("sigma(dVT) of a pair (mV)")
    panels[1].set_ylabel("sigma(dbeta/beta) of a pair (%)")
    for panel in panels:
        panel.set_xlabel("1/sqrt(W L) (1/um)")
        panel.grid(True, alpha=0.3)
        panel.legend(fontsize=8)
    figure.tight_layout()
    _save(figure, path)


def _save(figure, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temp = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=".png", dir=path.parent)
    os.close(handle)
    try:
        figure.savefig(temp, dpi=90)
        os.chmod(temp, 0o644)
        os.replace(temp, path)
    finally:
        plt.close(figure)
        if os.path.exists(temp):
            os.unlink(temp)
