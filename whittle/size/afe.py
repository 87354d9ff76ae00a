"""whittle size afe: the channel's csa and disc sized together, and design/afe.json with its report."""

from __future__ import annotations

import dataclasses
import math

from whittle.size import csa, disc
from whittle.size.shared import Share, figures, line


GENERATOR = "whittle size afe (whittle/size/afe.py)"


def channel(spec, folder):
    """(spec, (csa Candidate, predictions, shares), (disc Candidate, predictions, shares)). When the disc
    loads the CSA with more than the spec's disc input, the CSA is sized again for the disc's capacitance,
    and the disc behind it; the spec returned carries the load that both were sized with."""
    amplifier = csa.size(spec, folder)
    discriminator = disc.size(spec, folder, amplifier[1])
    load = max(found["disc_input_ff"] for found in discriminator[1].values()) * 1e-15
    if load > spec.disc_input:
        spec = dataclasses.replace(spec, disc_input=math.ceil(load * 1e16) / 1e16)
        amplifier = csa.size(spec, folder)
        discriminator = disc.size(spec, folder, amplifier[1])
    return spec, amplifier, discriminator


def design(spec, candidate, predictions, held, values, discriminator):
    """design/afe.json's content; discriminator is the disc's (sizes, currents, predictions, shares)."""
    disc_values, disc_flow, disc_predictions, disc_held = discriminator
    typical = "tt" if "tt" in predictions else next(iter(predictions))
    flow = csa.currents(spec, candidate, predictions[typical]["core_copy"])
    both = combined(predictions, disc_predictions)
    return {
        "generator": GENERATOR,
        "spec": spec.path,
        "block": "afe",
        "disc_input_ff": figures(spec.disc_input * 1e15),
        "cells": {"csa": {"sizes": values, "reference_loop_gain": figures(flow["loop"]),
                          "currents_ua": {name: figures(value * 1e6) for name, value in flow.items() if name != "loop"}},
                  "disc": {"sizes": disc_values,
                           "currents_ua": {name: figures(value * 1e6) for name, value in disc_flow.items()}}},
        "operating_points": _points(predictions),
        "disc_operating_points": _points(disc_predictions),
        "predictions": {corner: {name: figures(value) for name, value in found.items() if name != "points"}
                        for corner, found in both.items()},
        "shares": {share.name: {"figure": share.figure, share.sense: figures(share.bound), "unit": share.unit,
                                "corners": list(share.corners) or list(predictions), "out_of_reach": share.reach}
                   for share in held + disc_held},
    }


def combined(predictions, disc_predictions):
    """{corner: figures} of csa and disc together, with the channel's power and jitter."""
    found = {}
    for corner, amplifier in predictions.items():
        discriminator = disc_predictions[corner]
        found[corner] = {**amplifier, **discriminator,
                         "power_uw": amplifier["csa_power_uw"] + discriminator["disc_power_uw"],
                         "jitter_ps": discriminator["channel_jitter_ps"]}
        found[corner].pop("points")
    return found


def _points(predictions):
    points = {}
    for corner, found in predictions.items():
        points[corner] = {}
        for device, (point, fingers) in found["points"].items():
            points[corner][device] = {"fingers": fingers, "id_ua": figures(point["ID"] * fingers * 1e6),
                                      "gm_us": figures(point["GM"] * fingers * 1e6),
                                      "gm_id": figures(point["GM"] / point["ID"]),
                                      "vgs_v": figures(point["VGS"]), "cgg_ff": figures(point["CGG"] * fingers * 1e15)}
    return points


# rows of the specification that csa and disc cannot show yet
WAITING = {
    "threshold_dispersion": "needs the trim bench; the shares are baseline, disc_offset and threshold_sigma",
    "dac_dnl": "sized by whittle size trimdac",
    "dac_monotonic": "sized by whittle size trimdac",
}
ROW_FIGURES = {"sensitivity": ("sensitivity_mv_fc", "mV/fC"), "enc": ("enc_e", "e-"),
               "tot_10fc": ("tot_10fc_ns", "ns"), "power": ("power_uw", "uW"), "jitter": ("jitter_ps", "ps")}


def report(spec, predictions, held, rows):
    """One line per specification row and per share: limit, the prediction at each corner, the margin."""
    names = list(predictions)
    lines = [f"{'':28}{'limit':>12}  " + "".join(f"{name:>9}" for name in names) + "   margin"]
    for name, (bound, sense) in rows.items():
        if name in ROW_FIGURES:
            figure, unit = ROW_FIGURES[name]
            share = Share(name, figure, bound, sense, unit)
            lines.append(line(f"row {name}", share, predictions))
        else:
            lines.append(f"{'row ' + name:28}{('>= ' if sense == 'min' else '<= ') + f'{bound:g}':>12}  "
                         f"{WAITING.get(name, 'not predicted by the sizing')}")
    for share in held:
        text = line(f"share {share.name}", share, predictions)
        lines.append(text + ("   out of reach (spec), the nearest size" if share.reach else ""))
    return lines
