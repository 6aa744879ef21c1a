"""ngspice runs at the specification's corners, for the sizing tables."""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "magrest.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corners():
    """The corners of the locked limits, by name."""
    with LIMITS.open("rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def header(corner):
    models = KIT / "models"
    sections = {
        "MOSlv": f"mos_{corner['process']}",
        "RES": f"res_{corner.get('res', 'typ')}",
        "CAP": f"cap_{corner.get('cap', 'typ')}",
    }
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, timeout=600):
    """Run one deck in folder with the kit's start-up file and return the log; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent.parent.parent))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "Error" in log or "Timestep too small" in log:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return log
