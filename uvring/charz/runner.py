# ----------------------------------------------------------------------------------------
# runner.py  Batch ngspice runs with the kit's models
# ----------------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import kit

LIMITS    = Path(__file__).resolve().parents[2] / "signoff" / "uvring.limits.toml"
MODELS    = "cornerMOSlv.lib"
OSDI      = ("psp103.osdi", "psp103_nqs.osdi")

# A run's length is bounded by count (its stop time over TMAX, ngspice's iteration limits);
# the time-out only stops a hung process.
TIMEOUT_S = 900

# Any of these in ngspice's output fails the run, whatever its exit code.
FAILURES = [re.compile(p, re.IGNORECASE) for p in (
    r"\berror\b",
    r"\bwarning\b",
    r"\bignored\b",
    r"non-existent",
    r"could not find a valid modelname",
    r"unknown model type",
    r"couldn't be loaded",
    r"can't find",
    r"not found",
    r"timestep too small",
    r"singular matrix",
    r"no convergence",
    r"simulation interrupted",
)]


class RunFailed(RuntimeError):
    """An ngspice run that did not end with all its output."""


# ----------------------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float                # V
    temp: float               # C

    @property
    def section(self) -> str:
        return f"mos_{self.process}"


def corners(limits: Path = LIMITS) -> dict[str, Corner]:
    """The specification's corners, from the locked limits file."""
    with open(limits, "rb") as handle:
        spec = tomllib.load(handle)
    return {c["name"]: Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
            for c in spec["corner"]}


# ----------------------------------------------------------------------------------------
# The kit's ngspice files
# ----------------------------------------------------------------------------------------
@dataclass(frozen=True)
class KitFiles:
    models: Path              # libs.tech/ngspice/models
    osdi: tuple[Path, ...]

    def check_section(self, section: str):
        text = (self.models / MODELS).read_text(errors="replace")
        if not re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$", text, re.IGNORECASE | re.MULTILINE):
            raise kit.KitMissing(f"{self.models / MODELS} has no section {section}")


def kit_files() -> KitFiles:
    root = kit.pdk_root() / "libs.tech" / "ngspice"
    files = KitFiles(root / "models", tuple(root / "osdi" / name for name in OSDI))
    for path in (files.models / MODELS, *files.osdi):
        if not path.is_file():
            raise kit.KitMissing(f"{path} not found in the {kit.KIT} kit")
    return files


def spiceinit(files: KitFiles) -> str:
    lines = [
        "* .spiceinit written by uvring.charz: the ihp-sg13g2 paths named in full,",
        "* because the kit's own .spiceinit reads $PDK, which may name another kit.",
        "set num_threads=1",
        f"setcs sourcepath = ( $sourcepath {files.models} )",
    ]
    lines += [f"osdi '{path}'" for path in files.osdi]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------
def prepare(folder: Path, files: KitFiles) -> Path:
    """An empty run folder holding only its .spiceinit."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit(files))
    return folder


def environment(folder: Path) -> dict[str, str]:
    # HOME is the run folder so that no user's .spiceinit is read.
    env = dict(os.environ)
    env.update(HOME=str(folder.resolve()), OMP_NUM_THREADS="1")
    return env


def run(folder: Path, name: str, deck: str, outputs: list[str],
        timeout_s: float = TIMEOUT_S) -> str:
    """Run deck as folder/name.cir in batch mode; ngspice's log, or RunFailed."""
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment(folder),
                              capture_output=True, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise RunFailed("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise RunFailed(f"{deck_path}: ngspice timed out after {timeout_s:g} s") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = [line.strip() for line in log.splitlines() if any(p.search(line) for p in FAILURES)]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise RunFailed(f"{deck_path}: ngspice failed: {reason[:160]} (log {log_path})")
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise RunFailed(f"{deck_path}: ngspice wrote no {output} (log {log_path})")
    return log
