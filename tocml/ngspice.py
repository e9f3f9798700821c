"""ngspice runs: one thread, one run folder, the kit's models."""

import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

RES_CORNER = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs"}
CAP_CORNER = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}


class SimulationError(RuntimeError):
    pass


def header(process, res=None):
    res = res or RES_CORNER[process]
    return "\n".join(
        [
            f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib {res}",
        ]
    )


def run(deck, folder, timeout=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not SPICEINIT.exists():
        raise SimulationError(f"the kit's .spiceinit is missing: {SPICEINIT}; PDK_ROOT must name the folder of the kits")
    # one thread a run, so that parallel workers do not share cores
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice timed out in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed in {folder} (exit {result.returncode}):\n{log[-2000:]}")
    for pattern in (r"^Error", r"error:", r"could not find a valid modelname", r"singular matrix", r"timestep too small"):
        match = re.search(pattern, log, re.MULTILINE | re.IGNORECASE)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1 : log.find("\n", match.end())]
            raise SimulationError(f"ngspice reported an error in {folder}: {line.strip()}")
    return log


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(log, names):
    """Return name = number lines from a log; a missing or failed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})(?=\s|$)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"the simulator printed no value for {name}")
        found[name] = float(match.group(1))
    return found
