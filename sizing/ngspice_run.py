"""Run a sizing sweep in ngspice at one corner of the locked limits."""

import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# process, supply, temperature and passives of the locked corners
CORNERS = {
    "typical": ("tt", 1.2, 27, "typ"),
    "slow_cold": ("ss", 1.08, 0, "wcs"),
    "fast_hot": ("ff", 1.32, 85, "bcs"),
}

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
osdi {OSDI}/mosvar.osdi
"""


def header(corner):
    process, vdd, temp, passive = CORNERS[corner]
    return "\n".join([
        f"* sizing run at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".param vdd={vdd}",
        f".temp {temp}",
        ".option method=gear reltol=1e-4",
    ])


def run(body, corner, outputs):
    """Simulate header + body; return {name: array} read from wrdata files.

    body must write each name in outputs with `wrdata NAME.txt ...`.
    """
    with tempfile.TemporaryDirectory(prefix="baira_sizing_") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(SPICEINIT)
        deck = work / "run.sp"
        deck.write_text(header(corner) + "\n" + body + "\n.end\n")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, env=env,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed at {corner}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
        data = {}
        for name in outputs:
            path = work / f"{name}.txt"
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no {name}.txt at {corner}:\n{result.stdout[-3000:]}")
            data[name] = np.loadtxt(path, ndmin=2)
        return data
