"""Playback of the drive model on fresh chains (issue 4, step 4).

The chains below are never used in a fit: eight stages of the arc's cell, fan-outs 1 to 4
at chosen stages (the successor counts as one gate; the others are identical gates with
the same side inputs and unloaded outputs) and wire-like extra capacitors. Stage 1 is
driven by the ideal ramp, which the model (stages 2..5) does not describe, so stages 2..8
are predicted and compared with the transistor-level transient of the same chain.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..models.drive import FF, ArcModel

# Goal from the issue: worst |relative error| of a predicted stage delay.
PLAYBACK_WORST = 0.05


@dataclass(frozen=True)
class Playback:
    name: str
    fanouts: tuple[int, ...]        # identical gates on each stage's output, successor included
    extra: tuple[float, ...]        # F, extra capacitor on each stage's output


PLAYBACKS = (
    Playback("fanout", (1, 2, 3, 4, 1, 3, 2, 1), (0.0,) * 8),
    Playback("wire", (2, 1, 4, 1, 2, 1, 3, 1),
             tuple(c * FF for c in (0.5, 1.0, 0.25, 2.0, 0.5, 1.5, 0.25, 1.0))),
)
FIRST_PREDICTED = 2


@dataclass
class StageError:
    playback: str
    stage: int
    edge: str
    fanout: int
    extra: float
    simulated: float        # s
    predicted: float        # s
    prev_fanout: int        # what the stage's driver (stage k-1) carries: the model
    prev_extra: float       # assumes fan-out 1 and no extra C there

    @property
    def driver_as_fitted(self) -> bool:
        """The driving stage is loaded as in the fitting chain, so the input slew matches."""
        return self.prev_fanout == 1 and self.prev_extra == 0.0

    @property
    def rel(self) -> float:
        return (self.predicted - self.simulated) / self.simulated


def stage_errors(pb: Playback, simulated: dict[tuple[int, str], float],
                 models: dict[str, ArcModel]) -> list[StageError]:
    """Prediction vs simulation for stages 2..8 of one playback chain; `models` by output edge."""
    out = []
    for (k, edge), sim in sorted(simulated.items()):
        if k < FIRST_PREDICTED or k > len(pb.fanouts):
            continue
        pred = models[edge].predict(pb.fanouts[k - 1], pb.extra[k - 1])
        out.append(StageError(pb.name, k, edge, pb.fanouts[k - 1], pb.extra[k - 1], sim, pred,
                              pb.fanouts[k - 2], pb.extra[k - 2]))
    return out


def summary(errors: list[StageError]) -> tuple[float, float]:
    """Worst and median |relative error| (nan, nan for none)."""
    if not errors:
        return float("nan"), float("nan")
    a = np.abs([e.rel for e in errors])
    return float(np.max(a)), float(np.median(a))


def slew_stage_errors(pb: Playback, simulated: dict[tuple[int, str], float], models: dict,
                      inverting: bool) -> list[StageError]:
    """The slew-aware extension (models/drive_slew.py) on the same chain: each stage's input
    slew is carried down the chain from stage 1, as predicted, never as simulated."""
    from ..models.drive_slew import predict_chain
    out = []
    for first in ("rise", "fall"):
        for (k, edge), (pred, _, _) in predict_chain(models, pb.fanouts, pb.extra, first, inverting).items():
            if (k, edge) not in simulated:
                raise KeyError(f"playback chain {pb.name}: stage {k} {edge} was not simulated")
            out.append(StageError(pb.name, k, edge, pb.fanouts[k - 1], pb.extra[k - 1], simulated[(k, edge)],
                                  pred, pb.fanouts[k - 2], pb.extra[k - 2]))
    return sorted(out, key=lambda e: (e.stage, e.edge))
