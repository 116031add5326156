"""Find a cell's logic by simulating its truth table in one ngspice session."""
from __future__ import annotations

import itertools
from pathlib import Path

from ..decks import render
from ..errors import SimulationError
from ..kit.netlist import Subckt
from ..models.logic import TruthTable
from .bench import Stimulus, circuit
from .context import STALL_OPTIONS, budget
from .ngspice import run_deck, vector

TSTOP = 400e-12        # s each combination is held for
TMAX = 2e-12           # s, its max step


def truth_table(sub: Subckt, model_file: str, vdd: float, temp: float, stim: Stimulus,
                workdir: Path) -> TruthTable:
    combos = list(itertools.product((0, 1), repeat=len(sub.inputs)))
    vectors = [vector("combo", range(len(combos)))]
    alter = []
    for j, pin in enumerate(sub.inputs):
        vectors.append(vector(f"{pin}_v", [c[j] * vdd for c in combos]))
        alter += [f"  let x = {pin}_v[i]", f"  alterparam {pin}_lo = $&x", f"  alterparam {pin}_hi = $&x"]
    out_file = "truth.txt"
    prints = []
    for o in sub.outputs:
        prints += [f"  let y = v({o.lower()})[length(v({o.lower()}))-1]",
                   f"  echo \"{o} $&i $&y $&te $&np\" >> {out_file}"]
    nb = budget(TSTOP, TMAX)

    def deck(options: str) -> str:
        return render("truth_table.sp", CELL=sub.name, CIRCUIT=circuit(sub, model_file, vdd, temp, stim),
                      VECTORS="\n".join(vectors), ALTER="\n".join(alter), PRINT="\n".join(prints),
                      NCOMBO=len(combos), OPTIONS=options, TSTOP=f"{TSTOP:.6g}", TMAX=f"{TMAX:.6g}",
                      BUDGET=nb)
    (workdir / out_file).unlink(missing_ok=True)
    # Logic levels need no finer current than the stall rule's (sim/context.py), and with the
    # default one ngspice's step collapses on some settled cells (AND3x4 R: no combination in
    # 120 s; 4 s with it), so the truth table always runs with it.
    run_deck(deck(STALL_OPTIONS), workdir, f"{sub.name} truth table")
    values: dict[tuple[str, int], float] = {}
    ends: dict[int, tuple[float, int]] = {}     # combination -> (end of its transient, time points)
    path = workdir / out_file
    if path.exists():
        for line in path.read_text().splitlines():
            parts = line.split()
            if len(parts) == 5:
                values[(parts[0], int(float(parts[1])))] = float(parts[2])
                ends[int(float(parts[1]))] = (float(parts[3]), int(float(parts[4])))
    table: TruthTable = {}
    for n, combo in enumerate(combos):
        row = {}
        for o in sub.outputs:
            if (o, n) not in values:
                raise SimulationError(f"{sub.name}: truth table point {dict(zip(sub.inputs, combo))} "
                                      f"gave no value on {o}")
            t_end, count = ends[n]
            if t_end < 0.999 * TSTOP:
                why = f"hit its time-point budget ({nb} time points)" if count >= nb else "stopped"
                raise SimulationError(f"{sub.name}: truth table point {dict(zip(sub.inputs, combo))}: transient "
                                      f"{why} at {t_end * 1e12:.1f} ps of {TSTOP * 1e12:.0f} ps")
            v = values[(o, n)]
            if 0.1 * vdd < v < 0.9 * vdd:
                raise SimulationError(f"{sub.name}: output {o} settles at {v:.3f} V (not a logic level) "
                                      f"for inputs {dict(zip(sub.inputs, combo))}")
            row[o] = int(v > 0.5 * vdd)
        table[combo] = row
    return table
