#!/usr/bin/env python3
# =============================================================================
# crossing.py  channel bench at a crossing of the corners
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from icepeak import bench, channel, spice  # noqa: E402

PASSIVES = {"typical": ("nom", "typical"), "low": ("low", "low"), "high": ("high", "high")}
CHAIN_DECK = ROOT / "benches" / "chain.sp"


def substitute(text, pattern, replacement, what):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count == 0:
        raise spice.SpiceError(f"the sign-off header has no {what}")
    return result


def crossing_header(text, vdd, temp, passives):
    """The sign-off header with its supply, temperature and passives replaced; the process stays."""
    parameters, rescap = PASSIVES[passives]
    text = substitute(text, r"parameters_res_\w+\.spice", f"parameters_res_{parameters}.spice", "resistor parameters")
    text = substitute(text, r"parameters_cap_\w+\.spice", f"parameters_cap_{parameters}.spice", "capacitor parameters")
    text = substitute(text, r"rescap/res_\w+?__cap_\w+?(__lin)?\.spice",
                      lambda match: f"rescap/res_{rescap}__cap_{rescap}{match.group(1) or ''}.spice",
                      "res and cap corner")
    text = substitute(text, r"^\.temp\s+\S+$", f".temp {temp}", "temperature")
    return substitute(text, r"^\.param\s+vdd\s*=\s*\S+$", f".param vdd={vdd}", "supply")


def script(name):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / name)], cwd=ROOT)
    if result.returncode != 0:
        raise spice.SpiceError(f"{name} failed")


def chain(folder):
    """The chain deck and its post script, with the deck's includes made absolute."""
    lines = CHAIN_DECK.read_text().splitlines()[1:]
    scale = os.environ.get(channel.STEP_SCALE)
    body = []
    for line in lines:
        if line.strip().lower() == ".end":
            continue
        match = re.match(r"^\.include\s+(\S+)$", line)
        if match:
            line = f".include {ROOT / match.group(1)}"
        if scale and re.match(r"^\.param\s+tscale\s*=", line):
            line = f".param tscale = {float(scale):g}"
        body.append(line)
    spice.run_deck("\n".join(body), folder, "chain")
    script("chain_post.py")


def main():
    name, process, vdd, temp, passives = sys.argv[1:6]
    if passives not in PASSIVES:
        raise spice.SpiceError(f"passives are typical, low or high, not {passives!r}")
    if os.environ.get("SIGNOFF_PROCESS") != process:
        raise spice.SpiceError(f"run at a {os.environ.get('SIGNOFF_PROCESS')} corner, not {process}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # header of the crossing
    header, _ = spice.sign_off_inputs()
    text = crossing_header(header.read_text(), vdd, temp, passives)
    text = re.sub(r"\A\*.*", f"* {process}, {vdd} V, {temp} C, {passives} passives", text)
    crossed = folder / "crossing_header.spice"
    crossed.write_text(text)
    os.environ.update(SIGNOFF_HEADER=str(crossed), SIGNOFF_VDD=vdd, SIGNOFF_TEMP=temp)

    if name == "peaking":
        script("peaking.py")
    elif name == "chain":
        chain(folder)
    else:
        raise spice.SpiceError(f"no crossing run for bench {name!r}")


if __name__ == "__main__":
    bench.run(main, "crossing")
