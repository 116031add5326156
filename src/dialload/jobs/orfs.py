"""OpenROAD-flow-scripts on one design with one Liberty (`dial-load signoff`, step 1).

The flow is copied from $FLOW_HOME into a folder of the run's own (the kit is never
written); a design config written there (decks/orfs_config.mk) reads the design's own
config, then offers the flow only our library: LIB_FILES is one merged Liberty, every
cell may be used (the platform's DONT_USE list bars *xp* cells, i.e. most of ours), the
buffer the flow inserts is BUFx4f (MIN_BUF_CELL_AND_PORTS, HOLD_BUF_CELL, ABC_DRIVER_CELL,
CTS_BUF_LIST), and $fa maps onto FAx1 alone (ADDER_MAP_FILE without HAxp5). YOSYS_EXE,
OPENROAD_EXE and OPENSTA_EXE come from PATH. One make call per stage, one progress line
each; a stage that fails is one error naming the stage and its log. The final netlist,
SDC and OpenRCX SPEF are copied out with the tool versions that made them."""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..decks import render
from ..errors import DialLoadError
from ..kit import paths

# (stage, make targets, log prefix); the final stage names its files, as `finish` would also
# stream a GDS out through KLayout, which timing does not need.
STAGES = (("synth", ["synth"], "1_"), ("floorplan", ["floorplan"], "2_"), ("place", ["place"], "3_"),
          ("cts", ["cts"], "4_"), ("route", ["route"], "5_"),
          ("final", ["{results}/6_final.sdc", "{logs}/6_report.log"], "6_"))
FLOW_CORNER = {"TT": "TC", "FF": "BC", "SS": "WC"}      # the platform config's corner names
TOOLS = {"YOSYS_EXE": "yosys", "OPENROAD_EXE": "openroad", "OPENSTA_EXE": "sta"}
VERSION_ARGS = {"yosys": ["-V"], "openroad": ["-version"], "sta": ["-version"]}
BUFFER = "BUFx4f"
ADDER = "FAx1"
DEFAULT_DESIGN = "designs/asap7/gcd/config.mk"


class FlowError(DialLoadError):
    """A flow stage failed; the message names the stage and its log."""


@dataclass
class FlowRun:
    design: str
    flavour: str
    corner: str
    library: str
    flow: str                                   # the copy the flow ran in
    config: str
    command: str
    versions: dict[str, str]
    seconds: dict[str, float] = field(default_factory=dict)
    files: dict[str, str] = field(default_factory=dict)     # netlist, sdc, spef (collected copies)

    def save(self, path: Path) -> Path:
        from ..writers import write_atomic
        return write_atomic(path, json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path: Path) -> "FlowRun":
        try:
            return cls(**json.loads(Path(path).read_text()))
        except (OSError, ValueError, TypeError) as exc:
            raise DialLoadError(f"cannot read flow record {path}: {exc}") from None


def tool_env() -> dict[str, str]:
    env = {}
    for var, tool in TOOLS.items():
        exe = shutil.which(tool)
        if not exe:
            raise DialLoadError(f"{tool} is not on PATH (the flow's {var})")
        env[var] = exe
    return env


def tool_versions(env: dict[str, str]) -> dict[str, str]:
    out = {}
    for var, tool in TOOLS.items():
        proc = subprocess.run([env[var], *VERSION_ARGS[tool]], capture_output=True, text=True)
        text = (proc.stdout + proc.stderr).strip().splitlines()
        out[tool] = text[0].strip() if text else "unknown"
    return out


def copy_flow(dest: Path) -> Path:
    """$FLOW_HOME copied whole into dest/flow (platforms included, ~0.6 GB, about a second):
    the flow writes its results, logs and objects beside its Makefile."""
    home = Path(paths.flow_platform()).parents[1].resolve()
    dest = Path(dest).resolve()
    if dest == home or home in dest.parents:
        raise DialLoadError(f"the flow's work folder {dest} is inside $FLOW_HOME, which is never written")
    if not (home / "Makefile").is_file():
        raise DialLoadError(f"missing kit file: ORFS Makefile {home / 'Makefile'}")
    copy = dest / "flow"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(home, copy, symlinks=True)
    return copy


def design_config(flow: Path, given: str | None) -> Path:
    """The design config inside the copy: a path relative to $FLOW_HOME (or inside it)
    is taken from the copy; any other existing file as it is."""
    home = Path(paths.flow_platform()).parents[1].resolve()
    rel = Path(given or DEFAULT_DESIGN)
    if rel.is_absolute():
        try:
            rel = rel.resolve().relative_to(home)
        except ValueError:
            if not rel.is_file():
                raise DialLoadError(f"no such design config: {rel}") from None
            return rel
    found = flow / rel
    if not found.is_file():
        raise DialLoadError(f"no such design config: {rel} (in $FLOW_HOME)")
    return found


def write_config(flow: Path, design: Path, lib: Path, flavour: str, corner: str) -> Path:
    tag = flavour
    buf, fa = paths.cell_name(BUFFER, tag), paths.cell_name(ADDER, tag)
    adders = flow / "dialload" / f"adders_{tag}.v"
    adders.parent.mkdir(parents=True, exist_ok=True)
    adders.write_text(render("orfs_adders.v", FA=fa))
    config = flow / "dialload" / "config.mk"
    config.write_text(render("orfs_config.mk", DESIGN_CONFIG=design.resolve(), VT=paths.FLAVOURS[flavour],
                             FLOW_CORNER=FLOW_CORNER[corner], LIB=Path(lib).resolve(), BUF=buf,
                             ADDER_MAP=adders.resolve()))
    return config


def _make(flow: Path, config: Path, env: dict, cores: int, targets: list[str], log: Path) -> int:
    cmd = ["make", "-C", str(flow), f"DESIGN_CONFIG={config}", f"NUM_CORES={cores}", *targets]
    with open(log, "w") as handle:
        return subprocess.run(cmd, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode


def _print_var(flow: Path, config: Path, env: dict, name: str) -> str:
    proc = subprocess.run(["make", "-s", "-C", str(flow), f"DESIGN_CONFIG={config}", f"print-{name}"],
                          env=env, capture_output=True, text=True)
    for line in proc.stdout.splitlines():
        if line.startswith(f"{name}: "):           # scripts/variables.mk: print-%: $(info $*: $($*))
            return line.split(": ", 1)[1].strip()
    tail = (proc.stdout + proc.stderr).strip().splitlines()[-1:] or ["no output"]
    raise FlowError(f"the flow cannot read its config {config}: {tail[0]}")


def _stage_log(logs: Path, prefix: str, make_log: Path) -> Path:
    """The newest log of the stage (the tool's own), else make's."""
    found = sorted(logs.glob(f"{prefix}*.log"), key=lambda p: p.stat().st_mtime) if logs.is_dir() else []
    return found[-1] if found else make_log


def run_flow(lib: Path, flavour: str, corner: str, work: Path, out: Path, given_design: str | None = None,
             cores: int = 2, quiet: bool = False) -> FlowRun:
    """Run every stage; copy 6_final.{v,sdc,spef} to OUT; return the record (also OUT/flow_run.json)."""
    paths.check_flavour(flavour)
    paths.check_corner(corner)
    lib = Path(lib).resolve()
    if not lib.is_file():
        raise DialLoadError(f"no such library: {lib}")
    env_tools = tool_env()
    work, out = Path(work).resolve(), Path(out).resolve()
    flow = copy_flow(work)
    design = design_config(flow, given_design)
    config = write_config(flow, design, lib, flavour, corner)
    import os
    env = dict(os.environ, **env_tools)
    env.pop("MAKEFLAGS", None)
    env["FLOW_HOME"] = str(flow)          # else the Makefile takes scripts, designs, platforms from the kit
    env["TMPDIR"] = env.get("TMPDIR", "/tmp")
    results_var, logs_var = (_print_var(flow, config, env, v) for v in ("RESULTS_DIR", "LOG_DIR"))
    results, logs = (Path(p) if Path(p).is_absolute() else flow / p for p in (results_var, logs_var))
    name = _print_var(flow, config, env, "DESIGN_NAME")
    record = FlowRun(name, flavour, corner, str(lib), str(flow), str(config),
                     f"make -C {flow} DESIGN_CONFIG={config} NUM_CORES={cores} <stage>",
                     tool_versions(env_tools))
    start = time.time()
    for k, (stage, targets, prefix) in enumerate(STAGES, 1):
        t0 = time.time()
        make_log = work / f"make_{k}_{stage}.log"
        targets = [t.format(results=results_var, logs=logs_var) for t in targets]     # as make spells them
        code = _make(flow, config, env, cores, targets, make_log)
        record.seconds[stage] = round(time.time() - t0, 1)
        if code != 0:
            raise FlowError(f"ORFS flow on {name} failed at stage {stage} (make exit {code}); "
                            f"log: {_stage_log(logs, prefix, make_log)}")
        if not quiet:
            print(f"[flow {k}/{len(STAGES)}] {stage:<9} {record.seconds[stage]:6.1f} s "
                  f"(elapsed {time.time() - start:6.1f} s)", file=sys.stderr, flush=True)
    out.mkdir(parents=True, exist_ok=True)
    for kind, src in (("netlist", "6_final.v"), ("sdc", "6_final.sdc"), ("spef", "6_final.spef")):
        f = results / src
        if not f.is_file():
            raise FlowError(f"ORFS flow on {name} finished without {src}; log: {_stage_log(logs, '6_', work)}")
        dest = out / f"{name}_{src.split('.', 1)[0]}.{src.split('.', 1)[1]}"
        shutil.copyfile(f, dest)
        record.files[kind] = str(dest)
    record.save(out / "flow_run.json")
    return record
