"""Corner table, model header and cell netlists for decks run outside signoff."""

import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "romux.limits.toml"
CONFIG = ROOT / "signoff" / "romux.toml"
EXTRACTED = ROOT / "build" / "layout"

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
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


def signoff_serves(name):
    """True inside a signoff bench run at this corner, whose header and settings then serve it."""
    return os.environ.get("SIGNOFF_CORNER") == name and bool(os.environ.get("SIGNOFF_HEADER"))


def conditions(name):
    """Supply and temperature of a corner: signoff's own settings inside its bench at that corner, which
    may be one of the project's own corners, else the locked table's."""
    if signoff_serves(name) and "SIGNOFF_VDD" in os.environ and "SIGNOFF_TEMP" in os.environ:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    spec = corner(name)
    return float(spec["vdd"]), float(spec["temp"])


def model_lines(name):
    """Model lines of a deck at a corner: signoff's header at its own corner, else the locked table's."""
    if signoff_serves(name):
        return f".include {os.environ['SIGNOFF_HEADER']}\n"
    return header(name)


def cell_lines(own_cells=True):
    """Cell netlists (signoff's, else build/xschem with each drawn cell extracted) and the kit's standard cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    lines = []
    if own_cells:
        drawn = drawn_cells()
        netlists = sorted((ROOT / "build" / "xschem").glob("*.spice"))
        if not netlists:
            raise FileNotFoundError("no cell netlists in build/xschem: run make netlist first")
        lines = [f".include {path}" for path in netlists if path.stem not in drawn]
        lines += [extracted_subckt(name, *paths) for name, paths in drawn.items()]
    lines.append(f".include {KIT_CELLS}")
    return "\n".join(lines) + "\n"


def drawn_cells():
    """{cell: (schematic, extracted netlist of make layout)} for every cell that signoff simulates drawn."""
    with open(CONFIG, "rb") as handle:
        table = tomllib.load(handle)
    pattern = table.get("library", {}).get("schematic", "build/xschem/{cell}.spice")
    return {cell["name"]: (ROOT / (cell.get("schematic") or pattern.format(cell=cell["name"])),
                           EXTRACTED / f"{cell['name']}.spice")
            for cell in table.get("cell", []) if cell.get("layout")}


def subckt_ports(text, name):
    """Ports of `.subckt name`, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if not match:
        raise FileNotFoundError(f"no .subckt {name}")
    return match.group(1).replace("\n+", " ").split(), match


def extracted_subckt(name, schematic, extracted):
    """The extracted netlist of a drawn cell with its ports in the schematic's order, as deck text."""
    for path in (schematic, extracted):
        if not path.is_file():
            raise FileNotFoundError(f"no {path}: run make netlist layout first")
    wanted, _ = subckt_ports(schematic.read_text(), name)
    text = extracted.read_text()
    ports, match = subckt_ports(text, name)
    if sorted(ports) != sorted(wanted):
        raise FileNotFoundError(f"{extracted}: ports {' '.join(ports)} differ from the schematic's "
                                f"{' '.join(wanted)}")
    return f"* {name}, extracted from {extracted}\n" + text[:match.start()] + \
        f".subckt {name} {' '.join(wanted)}" + text[match.end():]


def netlist_sources(cells):
    """What each cell is simulated from: (cell, 'schematic' or 'extracted', file)."""
    signoff = os.environ.get("SIGNOFF_NETLIST")
    if signoff:
        text = Path(signoff).read_text(errors="replace")
        extracted = set(re.findall(r"^\* (\S+), extracted by", text, re.M))
        return [(cell, "extracted" if cell in extracted else "schematic", signoff) for cell in cells]
    drawn = drawn_cells()
    return [(cell, "extracted", str(drawn[cell][1])) if cell in drawn
            else (cell, "schematic", str(schematic_file(cell))) for cell in cells]


def schematic_file(cell):
    level = ROOT / "spice" / f"{cell}.spice"
    return level if level.is_file() else ROOT / "build" / "xschem" / f"{cell}.spice"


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
