import math
import os
import re
from collections import defaultdict

from decks import node_voltages, prepare, printed, run_bench, run_deck

from pam4.eye import measure_file
from pam4.prbs import read_header

STIMULUS = "build/stimulus/eye.inc"
LEAD_IN = 8  # symbols before the judged window, while the eye transient settles


def read_noise(path):
    values = {}
    for line in open(path):
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "onoise_total" not in values:
        raise ValueError(f"{path}: no onoise_total")
    return values


# ngspice misreports the integrated noise of OSDI devices (the MOS and the
# poly resistors) one by one, though its total is right. We sum the native
# devices by block and give the OSDI devices together as the remainder.
def noise_split(values):
    total = values["onoise_total"] ** 2
    power = defaultdict(float)
    for name, value in values.items():
        if not name.startswith("onoise_total_") or name.startswith("onoise_total_n."):
            continue
        device = name[len("onoise_total_"):]
        if "_" in device.split(".")[-1]:
            continue
        parts = device.split(".")
        if "xdetector" in parts:
            power["detector"] += value**2
        elif "xtia" in parts or "xbaseband" in parts:
            power["other_native"] += value**2
        else:
            power["bench"] += value**2
    power["mos_and_poly_resistors"] = total - sum(power.values())
    return power


def settle_start(folder):
    """Run the staircase, write the eye's start and return its printed figures."""
    log = run_deck(folder, "levels", "benches/eye_levels.sp")
    names = ("balun_gain", "ic0_ua", "base_level_0_mv", "base_level_1_mv", "base_level_2_mv", "base_level_3_mv",
             "base_level_error_pct", "stair_step_min_mv", "ref_settled_v", "vbias_settled_v")
    settled = {name: printed(log, name) for name in names}
    nodes = node_voltages(os.path.join(folder, "nodes.txt"))
    nodes["xbaseband.ref"] = settled["ref_settled_v"]
    amplitudes = "".join(f".param a{index}={printed(log, f'amplitude_{index}'):.6g}\n" for index in range(4))
    with open(os.path.join(folder, "amplitudes.inc"), "w") as file:
        file.write(amplitudes)
    with open(os.path.join(folder, "eye_start.inc"), "w") as file:
        file.write(amplitudes)
        file.write(f".param ref_ic={settled['ref_settled_v']:.6g} vbias_ic={settled['vbias_settled_v']:.6g}\n")
        for node, voltage in sorted(nodes.items()):
            file.write(f".nodeset v({node})={voltage:.6g}\n")
    return settled


def run_eye(folder):
    run_deck(folder, "eye", "benches/eye.sp")
    stimulus = read_header(STIMULUS)
    return measure_file(os.path.join(folder, "eye.txt"), stimulus["seed"], stimulus["symbols"], stimulus["period"],
                        order=stimulus["order"], skip=LEAD_IN)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    # LEVELS AND SETTLED FILTERS
    for name, value in settle_start(folder).items():
        print(f"{name} = {value:.6g}")

    # EYE AND NOISE
    eye = run_eye(folder)
    for name, value in eye.figures().items():
        print(f"{name} = {value:.6g}")

    noise = read_noise(os.path.join(folder, "noise.txt"))
    total = noise["onoise_total"]
    print(f"noise_uv = {total * 1e6:.4g}")
    print(f"snr_db = {20 * math.log10(eye.step_min / total):.4g}")
    power = noise_split(noise)
    for block, value in sorted(power.items()):
        print(f"noise_share_{block}_pct = {100 * value / total**2:.3g}")


if __name__ == "__main__":
    run_bench(main)
