import os
import re
import subprocess
from pathlib import Path

from datafile import MeasureError


def write_run(folder, deck, netlist=None):
    """run.sp in folder: the deck with the sign-off header and netlist included after its title."""
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    title, rest = deck.split("\n", 1)
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {netlist}\n"
    (Path(folder) / "run.sp").write_text(f"{title}\n{header}{rest}")


def simulate(folder):
    """Runs run.sp in folder, keeps run.log and returns it; any ngspice error voids the run."""
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = sim.stdout + sim.stderr
    (Path(folder) / "run.log").write_text(log)
    if sim.returncode != 0 or re.search(r"^(Error|ERROR)", log, re.M):
        raise MeasureError(f"ngspice failed in {folder}, see its run.log")
    return sim.stdout
