"""Launched levels, de-emphasis and pre-shoot of the stored presets."""

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from voltlaunch import model

ROOT = Path(__file__).resolve().parent.parent
PRESETS_SVH = ROOT / "rtl" / "tx_presets.svh"
PRESET_LINE = re.compile(r"localparam\s+logic\s*\[4:0\]\s+(SHORT|LONG)_(PRE|MAIN|POST|CANCEL)\s*=\s*5'd(\d+)\s*;")
FIELDS = ("PRE", "MAIN", "POST", "CANCEL")
COMMAND = "python3 -m voltlaunch.emphasis"


class Emphasis(NamedTuple):
    transition_vppd: float
    steady_vppd: float
    preshoot_vppd: float
    deemphasis_db: float
    preshoot_db: float


def emphasis(preset, vdd=model.NOMINAL[0], rout=model.NOMINAL[1]):
    """Differential levels into 100 ohm and their ratios in dB, peak-to-peak.

    The transition bit is the first bit after a change that the next bit repeats, the pre-shoot
    bit the last bit of a run before a change, and the steady bit one inside a long run. Main
    follows the bit, and post and pre follow the bits before and after with the minus sign, so
    they pull the leg main + post - pre, main + pre - post and main - pre - post segments one way.
    Pre-shoot is None for a preset with no pre segment."""
    preset = model.as_preset(preset)
    segments = (preset.main + preset.post - preset.pre, preset.net(), preset.main + preset.pre - preset.post)
    if min(segments) <= 0:
        raise ValueError(f"preset {tuple(preset)} pulls {segments} segments one way at the transition, "
                         "steady and pre-shoot bits, so a level changes sign")
    transition, steady, ahead = (model.launched_swing(count, vdd, rout) for count in segments)
    preshoot_db = 20 * math.log10(ahead / steady) if preset.pre else None
    return Emphasis(transition, steady, ahead, 20 * math.log10(steady / transition), preshoot_db)


def stored_presets(path=PRESETS_SVH):
    """The stored short and long presets of rtl/tx_presets.svh."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"stored presets not found: {path}")
    found = {}
    for which, field, value in PRESET_LINE.findall(path.read_text()):
        if (which, field) in found:
            raise ValueError(f"{path}: {which}_{field} given twice")
        found[(which, field)] = int(value)
    stored = {}
    for which in ("SHORT", "LONG"):
        missing = [field for field in FIELDS if (which, field) not in found]
        if missing:
            raise ValueError(f"{path}: no {', '.join(f'{which}_{field}' for field in missing)}")
        stored[which.lower()] = model.Preset(*(found[(which, field)] for field in FIELDS))
    return stored


def table_text(presets, vdd=model.NOMINAL[0], rout=model.NOMINAL[1]):
    lines = [
        "| Preset | Pre / main / post / cancel | Transition bit | Steady bit | De-emphasis | Pre-shoot |",
        "|---|---|---|---|---|---|",
    ]
    for name, preset in presets.items():
        found = emphasis(preset, vdd, rout)
        preshoot = "no pre tap" if found.preshoot_db is None else f"{found.preshoot_db:.2f} dB"
        lines.append(f"| {name} | {preset.pre} / {preset.main} / {preset.post} / {preset.cancel} | "
                     f"{found.transition_vppd * 1e3:.0f} mVppd | {found.steady_vppd * 1e3:.0f} mVppd | "
                     f"{found.deemphasis_db:.2f} dB | {preshoot} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--svh", type=Path, default=PRESETS_SVH)
    args = parser.parse_args(argv)
    try:
        stored = stored_presets(args.svh)
    except (OSError, ValueError) as error:
        print(f"emphasis: {error}", file=sys.stderr)
        return 1
    print(table_text({**stored, "FFE off": model.FFE_OFF}), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
