import os
import re

from decks import printed, prepare, run_bench, run_deck

ASSEMBLY = "spice/vilrect.spice"
FIGURES = ("converter_gain", "ref_tolerance_mv", "offset_before_mv", "ref_before_v", "ic0_before_ua",
           "current_total_ma", "current_detector_ma", "current_tia_ma", "standby_ua", "standby_tia_ua",
           "outp_down_v", "outn_down_v", "decision_down_v", "ref_down_v", "vbias_down_v",
           "ic0_wake_ns", "ref_wake_ns", "offset_wake_ns", "wake_ns", "ic0_end_ua", "offset_end_mv")


def baseband_supplies():
    """The assembly's baseband with each block's vdd on a port of its own.

    Derived from the one assembly at run time, so that no second copy of it
    can drift. Returns the subcircuit, its instance and branches, and the blocks.
    """
    with open(ASSEMBLY) as file:
        text = file.read()
    match = re.search(r"^\.subckt baseband (.*?)\n(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError(f"{ASSEMBLY}: no baseband subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    blocks = []
    lines = []
    for line in body.split("\n"):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "vdd" in fields[1:-1]:
            block = fields[0][1:]
            blocks.append(block)
            fields = [fields[0]] + [f"vdd_{block}" if node == "vdd" else node for node in fields[1:-1]] + [fields[-1]]
            line = " ".join(fields)
        lines.append(line)
    if not blocks:
        raise ValueError(f"{ASSEMBLY}: no block of the baseband takes vdd")
    supplies = [f"vdd_{block}" for block in blocks]
    nodes = " ".join(ports)
    out = [f".subckt baseband_supplies {' '.join(supplies)} {nodes}"] + lines + [".ends"]
    # The deck's nodes take the names of the ports, vss being ground.
    deck_nodes = " ".join("0" if port == "vss" else port for port in ports)
    out.append(f"xbaseband {' '.join(supplies)} {deck_nodes} baseband_supplies")
    out += [f"vsupply_{block} vdd vdd_{block} dc 0" for block in blocks]
    branches = " ".join(f"i(vsupply_{block})" for block in blocks)
    out += [".control", f"set block_branches = ( {branches} )", ".endc"]
    return "\n".join(out) + "\n", blocks


def block_currents(blocks):
    """Control lines that print each block's current before and in power-down."""
    lines = [".control"]
    for block in blocks:
        for name, window, scale, unit in (("current", "before", 1e3, "ma"), ("standby", "standby", 1e6, "ua")):
            figure = f"{name}_{block}"
            lines += [f"let {figure} = -1k",
                      f"meas tran {figure} avg i(vsupply_{block}) from=${window}_from to=${window}_to",
                      f"if {figure} eq -1k",
                      f'  echo "error: {figure} did not measure"',
                      "  quit 1",
                      "end",
                      f"let {figure}_{unit} = {figure}*{scale:g}",
                      f'echo "{figure}_{unit} = $&{figure}_{unit}"']
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)
    subcircuit, blocks = baseband_supplies()
    with open(os.path.join(folder, "baseband_supplies.inc"), "w") as file:
        file.write(subcircuit)
    with open(os.path.join(folder, "block_currents.inc"), "w") as file:
        file.write(block_currents(blocks))

    log = run_deck(folder, "powerdown", "benches/powerdown.sp")
    errors = re.findall(r"^error: .*$", log, re.M)
    if errors:
        raise RuntimeError("; ".join(errors))
    per_block = [f"current_{block}_ma" for block in blocks] + [f"standby_{block}_ua" for block in blocks]
    for name in FIGURES + tuple(per_block):
        print(f"{name} = {printed(log, name):.6g}")


if __name__ == "__main__":
    run_bench(main)
