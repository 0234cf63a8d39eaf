"""Helpers for running the kit's models in plain ngspice outside signoff."""

import os
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CORNER_SECTIONS = {"cornerMOSlv.lib": "mos", "cornerMOShv.lib": "mos"}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def corner_lib(library, process):
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return f".lib {models / library} {CORNER_SECTIONS[library]}_{process}"


def write_spiceinit(folder):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
