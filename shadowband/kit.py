"""Paths and corner headers of the SKY130 kit, for decks run outside signoff."""

import os
from pathlib import Path

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, rescap="typical"),
    "ss_cold": dict(process="ss", vdd=1.62, temp=-40, rescap="high"),
    "ss_hot": dict(process="ss", vdd=1.62, temp=85, rescap="high"),
    "ff_hot": dict(process="ff", vdd=1.98, temp=85, rescap="low"),
    "ff_cold": dict(process="ff", vdd=1.98, temp=-40, rescap="low"),
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no SKY130 combined models under {path}")
    return path


def header(corner):
    """Model lines for one named corner (res and cap follow the process)."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner}")
    spec = CORNERS[corner]
    base = pdk_root()
    process, rescap = spec["process"], spec["rescap"]
    level = {"typical": "nom"}.get(rescap, rescap)
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{level}.spice",
        f"continuous/parameters_cap_{level}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {base / name}" for name in files]
    lines += [f".temp {spec['temp']}", f".param vdd={spec['vdd']}"]
    return "\n".join(lines) + "\n"
