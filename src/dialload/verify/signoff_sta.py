"""OpenSTA on a routed design (dial-load signoff, step 2): the flow's final netlist, SDC
and SPEF with one set of libraries and one delay calculator (decks/signoff_sta.tcl).

`find_paths` reports the worst setup (max) and hold (min) paths, one per endpoint, with the
clock tree expanded, and the design's connectivity; `retime` times those same paths again
(pinned pin by pin and edge by edge) with another library or calculator. Each path becomes
a models.path.StaPath: stage 0 is the launching flop's clock-to-output arc (start pin = its
clock pin, with the arrival and slew the clock tree gives it), or the path starts at an
input port; the end pin is the capturing flop's data pin or an output port. Times in SI.
Any Warning or Error from OpenSTA (but the message ids the caller names, e.g. 1212 for the
shipped FAx1/HAxp5) fails the run, and so does a driver the SPEF leaves unannotated."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..decks import deck_path, render
from ..errors import DialLoadError
from ..models.path import Design, Stage, StaPath
from ..models.tables import read_liberty
from .opensta import StaRun, run_sta
from .paths import _ROW, _choose_states, parse_design

CALCULATORS = ("prima", "dmp_ceff_elmore")
KINDS = {"max": "setup", "min": "hold"}


class SignoffStaError(DialLoadError):
    """OpenSTA warned, failed, or did not report a path of the routed design."""


@dataclass
class StaSetup:
    libs: list[Path]
    netlist: Path
    sdc: Path
    spef: Path
    top: str
    calc: str = "prima"
    suppress: tuple[int, ...] = ()       # OpenSTA message ids not counted as problems

    @property
    def label(self) -> str:
        return f"{'+'.join(Path(p).name for p in self.libs)} {self.calc}"


def _tcl_word(text: str) -> str:
    return "{" + str(text) + "}"


def _run(setup: StaSetup, workdir: Path, npaths: int, retime: list[tuple], tag: str) -> StaRun:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    items = []
    for kind, fe, start, through, te, end in retime:
        thr = " ".join(f"{e} {_tcl_word(p)}" for e, p in through)
        items.append(f"{{{kind} {fe} {_tcl_word(start)} {{{thr}}} {te} {_tcl_word(end)}}}")
    vars_tcl = workdir / f"sta_{tag}_vars.tcl"
    vars_tcl.write_text("\n".join([
        "set libs {" + " ".join(_tcl_word(Path(p).resolve()) for p in setup.libs) + "}",
        f"set verilog {_tcl_word(Path(setup.netlist).resolve())}", f"set top {setup.top}",
        f"set sdc {_tcl_word(Path(setup.sdc).resolve())}", f"set spef {_tcl_word(Path(setup.spef).resolve())}",
        f"set calc {setup.calc}", f"set npaths {npaths}",
        "set suppress {" + " ".join(str(i) for i in setup.suppress) + "}",
        "set retime {" + " ".join(items) + "}", ""]))
    run = run_sta(render("signoff_sta.tcl", VARS=str(vars_tcl.resolve()),
                                DESIGN_DUMP=deck_path("design_dump.tcl")))
    (workdir / f"sta_{tag}.log").write_text(run.stdout)
    design = parse_design(run.stdout)

    def loaded(pin: str) -> bool:
        inst, _, name = pin.rpartition("/")
        net = design.pins.get(inst, {}).get(name, ("", "-"))[1]
        return bool(design.loads(net)) or bool(design.port_on(net, "output"))

    # A driver whose net has no load (a full adder's unused output, CTS's dummy loads) has no
    # D_NET; any other driver left bare would be timed as a bare pin.
    bare = sorted(p for p in run.unannotated() if loaded(p))
    if bare:
        raise SignoffStaError(f"OpenSTA ({setup.label}): {len(bare)} loaded drivers not annotated from "
                              f"{Path(setup.spef).name}, e.g. {bare[0]}")
    if not run.clean:
        raise SignoffStaError(f"OpenSTA ({setup.label}): {run.problems[0]}"
                              + (f" (+{len(run.problems) - 1} more)" if len(run.problems) > 1 else ""))
    if "dialload: done" not in run.stdout:
        raise SignoffStaError(f"OpenSTA ({setup.label}) stopped early; log {workdir / f'sta_{tag}.log'}")
    return run


def _blocks(text: str) -> list[tuple[str, str]]:
    """(kind, report text) of each dialload_paths_begin ... end section."""
    return re.findall(r"dialload_paths_begin (max|min)[^\n]*\n(.*?)dialload_paths_end", text, flags=re.S)


def parse_paths(report: str, kind: str, design: Design, time_scale: float, cap_scale: float) -> list[StaPath]:
    """Every path of one report_checks -format full_clock_expanded text."""
    found = []
    for block in report.split("Startpoint:")[1:]:
        head, _, _ = block.partition("Path Type:")
        start_name = head.split()[0]
        flop = "flip-flop" in head.split("Endpoint:")[0]
        rows, arrival, slack = [], None, None
        for line in block.splitlines():
            m = _ROW.match(line)
            if arrival is None and m:
                nums = [float(x) for x in m.group("nums").split()]
                rows.append(dict(pin=m.group("pin"), what=m.group("what"), rise=m.group("edge") == "^",
                                 time=nums[-1] * time_scale, delay=nums[-2] * time_scale,
                                 slew=nums[-3] * time_scale, cap=nums[-4] * cap_scale if len(nums) == 4 else None))
            if arrival is None and "data arrival time" in line:
                arrival = float(line.split()[0]) * time_scale
            if "slack (" in line:
                slack = float(line.split()[0]) * time_scale
        if arrival is None or slack is None:
            raise SignoffStaError(f"path from {start_name}: no data arrival time or slack in the report")
        found.append(_path(rows, design, kind, start_name, flop, arrival, slack, len(found)))
    return found


def _path(rows: list[dict], design: Design, kind: str, start_name: str, flop: bool, arrival: float,
          slack: float, index: int) -> StaPath:
    where = f"{KINDS[kind]} path {index} from {start_name}"
    if flop:
        k0 = next((k for k, r in enumerate(rows) if r["pin"].startswith(start_name + "/")), None)
    else:
        k0 = next((k for k, r in enumerate(rows) if r["pin"] == start_name and r["what"] == "in"), None)
    if k0 is None:
        raise SignoffStaError(f"{where}: start pin not found in the report")
    start, data = rows[k0], rows[k0 + 1:]
    pairs = [start] + data[:-1] if flop else data[:-1]
    if len(pairs) % 2:
        raise SignoffStaError(f"{where}: pins do not pair into cells")
    stages = []
    for a, b in zip(pairs[0::2], pairs[1::2]):
        inst, in_pin = a["pin"].rsplit("/", 1)
        inst_b, out_pin = b["pin"].rsplit("/", 1)
        if inst != inst_b or inst not in design.refs:
            raise SignoffStaError(f"{where}: {a['pin']} and {b['pin']} are not one cell's pins")
        stages.append(Stage(inst, design.refs[inst], in_pin, out_pin, a["rise"], b["rise"],
                            design.pins[inst][in_pin][1], design.pins[inst][out_pin][1],
                            b["delay"], a["slew"], b["slew"], b["cap"] or 0.0,
                            in_time=a["time"], out_time=b["time"]))
    end = data[-1]
    return StaPath(index, start["pin"], end["pin"], start["rise"], end["rise"], arrival, stages, kind=kind,
                   start_time=start["time"], start_slew=start["slew"], launch=start_name if flop else None,
                   slack=slack, label=f"{KINDS[kind]}{index + 1:02d}")


def find_paths(setup: StaSetup, workdir: Path, npaths: int = 20) -> tuple[list[StaPath], Design]:
    """The `npaths` worst setup and hold paths (one per endpoint), side states chosen from
    the first library's when-arcs (the arc whose table delay is nearest OpenSTA's)."""
    run = _run(setup, workdir, npaths, [], f"find_{setup.calc}")
    design = parse_design(run.stdout)
    lut = read_liberty(setup.libs[0], strict=False)
    paths = []
    for kind, text in _blocks(run.stdout):
        got = parse_paths(text, kind, design, lut.time_scale, lut.cap_scale)
        if not got:
            raise SignoffStaError(f"OpenSTA ({setup.label}) reported no {KINDS[kind]} path")
        paths += got
    _choose_states(paths, lut)
    return paths, design


def pinned(path: StaPath) -> tuple:
    """The path as decks/signoff_sta.tcl pins it: kind, start edge and pin, every pin between
    with its edge, end edge and pin."""
    e = lambda r: "rise" if r else "fall"
    through = []
    for k, s in enumerate(path.stages):
        if k or path.launch is None:
            through.append((e(s.in_rise), f"{s.inst}/{s.in_pin}"))
        through.append((e(s.out_rise), f"{s.inst}/{s.out_pin}"))
    return (path.kind, e(path.start_rise), path.start, through, e(path.end_rise), path.end)


def retime(setup: StaSetup, paths: list[StaPath], design: Design, workdir: Path, tag: str) -> list[StaPath]:
    """The same paths timed again with `setup` (another library or calculator), in order."""
    run = _run(setup, workdir, 1, [pinned(p) for p in paths], tag)
    lut = read_liberty(setup.libs[0], strict=False)
    blocks = _blocks(run.stdout)
    if len(blocks) != len(paths):
        raise SignoffStaError(f"OpenSTA ({setup.label}) timed {len(blocks)} of {len(paths)} paths")
    out = []
    for p, (kind, text) in zip(paths, blocks):
        got = parse_paths(text, kind, design, lut.time_scale, lut.cap_scale)
        if len(got) != 1:
            raise SignoffStaError(f"OpenSTA ({setup.label}) found no path {p.name}")
        q = got[0]
        if [(s.inst, s.out_rise) for s in q.stages] != [(s.inst, s.out_rise) for s in p.stages]:
            raise SignoffStaError(f"OpenSTA ({setup.label}) timed another path than {p.name}")
        q.index, q.label = p.index, p.label
        for s, t in zip(q.stages, p.stages):
            s.when, s.side = t.when, t.side
        out.append(q)
    return out
