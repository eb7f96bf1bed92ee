"""Corner table and model header for decks run outside signoff."""

import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "romux.limits.toml"

RESCAP_NAMES = {"nom": "typical", "high": "high", "low": "low"}


def locked_corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name):
    corners = locked_corners()
    if name not in corners:
        known = ", ".join(corners)
        raise SystemExit(f"unknown corner '{name}': the locked corners are {known}")
    return corners[name]


def conditions(name):
    """Supply and temperature of a corner: signoff's own settings inside its bench at that corner, which
    may be one of the project's own corners, else the locked table's."""
    if os.environ.get("SIGNOFF_CORNER") == name and "SIGNOFF_VDD" in os.environ and "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    spec = corner(name)
    return float(spec["vdd"]), float(spec["temp"])


def header(name):
    """SPICE lines that load the kit's models for one locked corner."""
    spec = corner(name)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    process = spec["process"]
    res = spec.get("res", "nom")
    cap = spec.get("cap", "nom")
    rescap = f"res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}"
    lines = [f"* {name}"]
    lines += [f".param {p}" for p in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                                       "process_mc_factor=1", "mismatch_factor=1")]
    for part in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {pdk}/continuous/{part}.spice")
    lines.append(f".include {pdk}/corners/{process}.spice")
    lines.append(f".include {pdk}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {pdk}/rescap/{rescap}.spice")
    lines.append(f".include {pdk}/rescap/{rescap}__lin.spice")
    lines.append(f".temp {spec['temp']}")
    lines.append(f".param vdd={spec['vdd']}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(sys.argv[1]))
