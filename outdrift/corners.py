"""Corner table, read from the locked limits file."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "outdriftslice.limits.toml"

RESCAP = {
    ("typical", "typical"): "res_typical__cap_typical",
    ("high", "high"): "res_high__cap_high",
    ("low", "low"): "res_low__cap_low",
}


def load():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for entry in table["corner"]:
        corners[entry["name"]] = {
            "process": entry["process"],
            "vdd": float(entry["vdd"]),
            "vddq": float(entry["params"]["vddq"]),
            "temp": float(entry["temp"]),
            "res": entry.get("res", "typical"),
            "cap": entry.get("cap", "typical"),
        }
    return corners


def header(name):
    """SPICE header for a plain ngspice run at one corner, outside signoff."""
    corner = load()[name]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = kit / "libs.tech" / "combined"
    rescap = RESCAP[(corner["res"], corner["cap"])]
    process = corner["process"]
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{'nom' if corner['res'] == 'typical' else corner['res']}.spice",
        f".include {combined}/continuous/parameters_cap_{'nom' if corner['cap'] == 'typical' else corner['cap']}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f".param vddq={corner['vddq']:g}",
        ".option klu",
    ]
    return "\n".join(lines) + "\n"
