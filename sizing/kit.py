"""SKY130 model headers and ngspice runs for the sizing scripts."""
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tcam16x8.limits.toml"
BUILD = ROOT / "build"

SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        raise RuntimeError(f"no sky130A combined models under PDK_ROOT ({kit})")
    return kit


def corners():
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise KeyError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def header(name):
    """Model includes, temperature and supply of one corner, as signoff writes them."""
    c = corner(name)
    kit = pdk_root()
    process = c["process"]
    res = c.get("res", "typical")
    cap = c.get("cap", "typical")
    rescap = f"res_{res}__cap_{cap}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
    ]
    for part in ["parameters_fet_" + process, "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"]:
        lines.append(f".include {kit}/continuous/{part}.spice")
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {kit}/rescap/{rescap}.spice")
    lines.append(f".include {kit}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {c['temp']}")
    lines.append(f".param vdd={c['vdd']}")
    for key, value in c.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def run(deck, folder):
    """Run one deck in batch mode in its own folder; return the log text."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=1800)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^Error:|[Ss]imulation interrupted", log, re.M):
        raise RuntimeError(f"ngspice failed in {folder}; see run.log")
    return log
