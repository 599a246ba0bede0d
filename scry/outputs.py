"""Where a sizing is written"""

import json
import os
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import block
from . import flow as flowlib
from .check import BAND_NAMES

# names of the files in the staging and refused folders
SIZES = "sizes.toml"
FACTS = "facts.json"
REPORT = "report.md"


class OutputsError(Exception):
    pass


class Refused(Exception):
    """A check refused the sizes, which were kept aside; the message names the check and every path."""


@dataclass(frozen=True)
class Files:
    sizes: Path
    facts: Path
    report: Path

    @property
    def all(self):
        return (self.sizes, self.facts, self.report)


def plot_of(report, block_name):
    """The S11 plot that the report writer puts beside a report."""
    return Path(report).parent / f"{block_name}_s11.png"


def in_folder(folder):
    folder = Path(folder)
    return Files(folder / SIZES, folder / FACTS, folder / REPORT)


def stage(targets, folder):
    """An empty staging folder, with a copy of the facts cache that the sizing reads and adds to."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    staged = in_folder(folder)
    if Path(targets.facts).exists():
        shutil.copyfile(targets.facts, staged.facts)
    return staged


def _replace(source, target):
    # copy beside the target and rename, so that a target is never left half written
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    temporary = target.with_name(target.name + ".new")
    shutil.copyfile(source, temporary)
    os.replace(temporary, target)


def install(staged, targets, block_name):
    """Put every staged file in its place; a staged file that is missing raises before anything is written."""
    missing = [str(path) for path in staged.all if not Path(path).is_file()]
    if missing:
        raise OutputsError(f"the sizing wrote no {', '.join(missing)}, so nothing was put in place")
    for source, target in zip(staged.all, targets.all):
        _replace(source, target)
    plot = plot_of(staged.report, block_name)
    if plot.is_file():
        _replace(plot, plot_of(targets.report, block_name))
    return targets


def refuse(staged, folder, block_name):
    """Move the staged files into the refused folder, in place of what an earlier refusal left there."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kept = in_folder(folder)
    for source, target in zip(staged.all, kept.all):
        if Path(source).is_file():
            shutil.move(source, target)
    plot = plot_of(staged.report, block_name)
    if plot.is_file():
        shutil.move(plot, plot_of(kept.report, block_name))
    return kept


def _names(paths):
    paths = [str(path) for path in paths]
    return paths[0] if len(paths) == 1 else ", ".join(paths[:-1]) + " and " + paths[-1]


def refusal_message(reason, targets, kept):
    """What a refusal says: the check's reason, the files left alone and where the refused ones are."""
    written = [path for path in kept.all if Path(path).is_file()]
    return (f"{reason.rstrip('.')}. The sizes are refused, so {_names(targets.all)} are left as they were; "
            f"the refused ones are {_names(written) if written else 'nowhere, because the sizing wrote none'}")


def predictions(outcome):
    """The block model of the schematic (no layout net capacitances) at every corner: worst S11 with exact
    part values, least gain and worst NF over the points of each band, as the testbenches take them."""
    model = flowlib.schematic_model(outcome)
    board, bands = outcome.step2.chosen.board, outcome.bands
    found = {}
    for corner in outcome.spec.corners:
        values = flowlib.block_values(outcome.design, outcome.sizes, outcome.facts[corner.name], outcome.step1.cex_side,
                                      outcome.spec.param("cload"), parasitics=False)
        gains, noises = [], []
        for band, centre in enumerate(bands.centres):
            figures = block.band_figures(values, board, bands.freqs(band), centre, bands.q, bands.rs, corner.temp + 273.15)
            gains.append(float(np.min(figures["gain_db"])))
            noises.append(float(np.max(figures["nf_db"])))
        found[corner.name] = {"s11_db": [float(value) for value in model[corner.name]["s11_db"]], "gain_db": gains,
                              "nf_db": noises}
    return found


def summary(outcome, points, balances, verdict, files):
    """The sizing's result as plain values, for studies that size many specifications."""
    board = outcome.step2.chosen.board
    return {
        "generator": "scry size",
        "spec": str(outcome.spec.path),
        "corners": [corner.name for corner in outcome.spec.corners],
        "bands": list(BAND_NAMES),
        "boards": {"holding": outcome.step2.holding, "tried": outcome.step2.tried},
        "board": {"l1": board.l1, "c1": board.c1, "l2": board.l2, "ls": board.ls},
        "worst_s11_with_tolerances_db": [float(value) for value in outcome.step2.chosen.worst_s11_db],
        "network": {"holds": all(point.holds for point in points)},
        "balance": None if balances is None else {
            "holds": all(item.holds for item in balances),
            "points": [{"point": item.point, "band": item.band, "p": item.p, "predicted_f": item.predicted,
                        "simulated_f": item.simulated, "error": item.error, "holds": item.holds} for item in balances]},
        "predicted": predictions(outcome),
        "verdict": verdict,
        "files": {"sizes": str(files.sizes), "facts": str(files.facts), "report": str(files.report)},
    }


def write_summary(path, table):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path
