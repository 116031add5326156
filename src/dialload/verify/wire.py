"""The wire check: OpenSTA's path delays with our SPEF (or SDF) against ngspice on the full
ladder (driver, wire and receivers at transistor level), path by path. The job that builds
the nets, plays them back and runs OpenSTA is jobs/wire.py; bounds are in tolerances.py."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DialLoadError
from ..models.wirenet import WireConfig, WireNet
from ..sim.wire import NetPlayback
from .tolerances import WIRE_PATH_BOUND, within
from .wire_sta import WirePathTiming

TRUSTED = "prima"             # the calculator reports/wire_TT.md recommends; the CLI's exit status
# prima needs CCS tables; on a library without them (--lib, --no-ccs) it falls back to
# dmp_ceff_elmore, so that one is judged instead (and misses the near taps, reports/wire_TT.md).
NLDM_TRUSTED = "dmp_ceff_elmore"
# The one SDF `dial-load wire` writes (<design>.sdf): OpenSTA's write_sdf after timing with the
# calculator judged (prima on CCS tables; dmp_ceff_elmore without), timed back alone and held to
# the same bound. Rows and files share the key. Ours from Ceff + NLDM with Elmore or D2M wires are
# no longer written (issue 46: 8 and 9 of the CI sample's 24 nets over 10 %; README).
SDF = "sdf"


def sdf_label(result: "WireResult") -> str:
    return f"SDF (OpenSTA write_sdf under {result.trusted})"


def timing_label(result: "WireResult", kind: str) -> str:
    """How a timing kind is named in reports: the SDF, or the calculator timing our SPEF."""
    return sdf_label(result) if kind == SDF else f"SPEF, {kind}"


@dataclass
class PathRow:
    net: str
    receiver: int                    # 0-based
    edge: str                        # input edge: rise / fall
    spice: float                     # s, ngspice full ladder
    sta: float                       # s

    @property
    def rel(self) -> float:
        return (self.sta - self.spice) / self.spice


@dataclass
class WireResult:
    config: WireConfig
    nets: list[WireNet]
    playbacks: dict[str, NetPlayback]
    files: dict[str, Path]
    sta: dict[str, dict[tuple[str, int, str], WirePathTiming]] = field(default_factory=dict)  # calc or 'sdf'
    rows: dict[str, list[PathRow]] = field(default_factory=dict)
    seconds: dict[str, float] = field(default_factory=dict)
    sta_reductions: dict[str, dict] = field(default_factory=dict)   # calc -> {(net, k, edge): StaReduction}
    trusted: str = TRUSTED           # the calculator the bound is judged with (NLDM_TRUSTED without CCS)


def compare(nets: list[WireNet], playbacks: dict[str, NetPlayback],
            sta: dict[tuple[str, int, str], WirePathTiming]) -> list[PathRow]:
    rows = []
    for w in nets:
        pb = playbacks[w.name]
        for in_rising, edge in ((True, "rise"), (False, "fall")):
            for k in range(len(w.receivers)):
                key = (w.name, k, edge)
                if key not in sta:
                    raise DialLoadError(f"OpenSTA gave no path for net {w.name} receiver {k + 1} ({edge} input)")
                rows.append(PathRow(w.name, k, edge, pb.edges[in_rising].path[k], sta[key].total))
    return rows


def failures(rows: list[PathRow], bound: float = WIRE_PATH_BOUND) -> list[str]:
    """One line per net whose worst path error is over the bound, naming net, receiver and edge."""
    worst: dict[str, PathRow] = {}
    for r in rows:
        if not within(r.rel, bound) and (r.net not in worst or abs(r.rel) > abs(worst[r.net].rel)):
            worst[r.net] = r
    return [f"net {n}: receiver {r.receiver + 1}, {r.edge} input: OpenSTA {r.sta * 1e12:.1f} ps vs ngspice "
            f"{r.spice * 1e12:.1f} ps ({r.rel:+.1%}, bound {bound:.0%})" for n, r in worst.items()]


def verdict(result: "WireResult", bound: float = WIRE_PATH_BOUND) -> list[str]:
    """The check's verdict, one line per net over the bound: with the calculator judged on our
    SPEF, and with every SDF written, each timed back alone. An SDF written but not timed back
    is an error, so no SDF leaves the check unjudged."""
    lines = [f"{result.trusted}: {line}" for line in failures(result.rows[result.trusted], bound)]
    for key, path in result.files.items():
        if Path(path).suffix != ".sdf":
            continue
        if key not in result.rows:
            raise DialLoadError(f"{Path(path).name} was written but not timed back, so it is not judged")
        lines += [f"{Path(path).name}: {line}" for line in failures(result.rows[key], bound)]
    return lines


def has_ccs(lib: Path) -> bool:
    """Whether a Liberty file carries CCS driver waveforms (output_current_rise/fall)."""
    with open(lib) as handle:
        return any("output_current_rise" in line for line in handle)


def ccs_fallbacks(result: WireResult, calc: str = TRUSTED) -> list[str]:
    """Nets whose driver pin `calc` timed exactly as dmp_ceff_elmore did, on some path: the
    sign that it fell back to NLDM there (no CCS for that arc, slew or load outside the CCS
    axes: OpenSTA does not extrapolate waveforms)."""
    for needed in (calc, NLDM_TRUSTED):
        if needed not in result.sta:
            raise DialLoadError(f"{needed} was not timed, so prima's NLDM fallbacks cannot be told")
    ref = result.sta[NLDM_TRUSTED]
    return sorted({key[0] for key, p in result.sta[calc].items()
                   if abs(p.drv_arrival - ref[key].drv_arrival) <= 1e-18})


def reduction_agreement(result: WireResult, calc: str = NLDM_TRUSTED) -> tuple[float, float, int]:
    """How far OpenSTA's reduction of our SPEF (its pi at the driver and its Elmore to each
    receiver pin) is from ours on the same nets: worst |relative difference| of the pi
    (largest over c_near, r, c_far) and of the Elmore delays, and the number of paths compared."""
    worst_pi = worst_el = 0.0
    found = result.sta_reductions.get(calc, {})
    for (net, k, edge), sta in found.items():
        ours = result.playbacks[net].reductions[edge == "rise"]
        for a, b in ((sta.c_near, ours.pi.c_near), (sta.r, ours.pi.r), (sta.c_far, ours.pi.c_far)):
            worst_pi = max(worst_pi, abs(a - b) / max(abs(b), 1e-30))
        worst_el = max(worst_el, abs(sta.elmore / ours.elmore[k] - 1))
    return worst_pi, worst_el, len(found)


def in_table_range(result: WireResult, row: PathRow) -> bool:
    """Whether a path stays inside the library's characterised grid: the receiver-pin slew
    (ngspice, ladder) within the receiver table's last input slew, and the driver's total
    load (wire + receiver pins) within its table's last load. Outside, OpenSTA extrapolates."""
    w = next(x for x in result.nets if x.name == row.net)
    edge = result.playbacks[row.net].edges[row.edge == "rise"]
    slew_max = w.receivers[row.receiver].arc().tables["cell_rise"].index_1[-1]
    load_max = w.driver.arc().tables["cell_rise"].index_2[-1]
    return edge.rcv_slew[row.receiver] <= slew_max and w.loaded().total_cap <= load_max


@dataclass
class ConvergencePoint:
    segments: int                    # pi sections per wire
    nodes: int
    path: dict[str, float]           # input edge -> ngspice path delay to the last receiver, s
    elmore: float                    # s, to the last receiver
    pi_r: float                      # ohm, of the pi model (moments y2, y3 change with N)
