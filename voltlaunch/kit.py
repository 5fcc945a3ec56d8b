"""Corner model headers of the kit, as the sign-off command writes them."""

import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    fet: str
    res: str
    cap: str
    rescap: str
    temp: float
    vdd: float


CORNERS = {
    "tt": Corner("tt", "tt", "nom", "nom", "res_typical__cap_typical", 25, 1.80),
    "ss": Corner("ss", "ss", "high", "high", "res_high__cap_high", 105, 1.71),
    "ff": Corner("ff", "ff", "low", "low", "res_low__cap_low", -40, 1.89),
}

# crossings of the ranges, run once outside CI
CROSSINGS = {
    "ss_cold": Corner("ss_cold", "ss", "high", "high", "res_high__cap_high", -40, 1.71),
    "ff_hot_low": Corner("ff_hot_low", "ff", "low", "low", "res_low__cap_low", 105, 1.71),
    "ss_rc_low": Corner("ss_rc_low", "ss", "low", "low", "res_low__cap_low", 105, 1.71),
    "ff_rc_high": Corner("ff_rc_high", "ff", "high", "high", "res_high__cap_high", -40, 1.89),
}


def pdk_root(value=None):
    root = value or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is unset")
    return Path(root)


def standard_cells(root=None):
    path = pdk_root(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise KitError(f"kit standard cells missing at {path}")
    return path


def corner_header(corner, root=None):
    if isinstance(corner, str):
        known = {**CORNERS, **CROSSINGS}
        if corner not in known:
            raise KitError(f"unknown corner {corner}")
        corner = known[corner]
    combined = pdk_root(root) / "sky130A" / "libs.tech" / "combined"
    files = [
        f"continuous/parameters_fet_{corner.fet}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner.fet}.spice",
        f"corners/{corner.fet}/specialized_cells.spice",
        f"rescap/{corner.rescap}.spice",
        f"rescap/{corner.rescap}__lin.spice",
    ]
    lines = [f"* {corner.name}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    for name in files:
        path = combined / name
        if not path.is_file():
            raise KitError(f"corner {corner.name}: model file {path} is missing")
        lines.append(f".include {path}")
    lines.append(".option seed=1")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"
