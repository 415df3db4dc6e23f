import math
import os
import resource

import numpy as np

from decks import prepare, printed, run_bench, run_deck, run_text

from pam4.detector import fit_eta, square_law
from pam4.eye import measure_eye, read_waveform
from pam4.prbs import prbs_symbols, pwl_points
from pam4.requirement import balance

MODELS = ("detector", "tia", "lowpass", "converter", "trim_dac")
LEVELS = np.array([0.010, 0.0245, 0.0332, 0.040])   # V, carrier amplitude at each base
PERIOD = 200e-12
EDGE = 20e-12
SYMBOLS = 4016     # 4,007 decoded after the lead-in
SKIP = 8            # symbols while the poles settle from the first symbol's point
SEED = 1

# The fastest low-pass corner, 16.24 MHz, is the one that this bench measured
# at ff_hot on the extracted core (12.76 MHz at ff_cold), since rhigh falls
# with temperature as well as with process.
FASTEST_CORNER = 16.24e6


def temperature():
    return float(os.environ["SIGNOFF_TEMP"])


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def figures(log, names):
    return {name: printed(log, name) for name in names}


# BLOCKS

def write_operating_point(folder, values):
    with open(os.path.join(folder, "model_operating_point.inc"), "w") as file:
        for name, value in values.items():
            file.write(f".param {name}={value:.8g}\n")


def refine(misfit, low, high, points=101, rounds=4, logarithmic=False):
    """The argument of the least misfit, by successively finer grids."""
    for _ in range(rounds):
        grid = np.geomspace(low, high, points) if logarithmic else np.linspace(low, high, points)
        index = int(np.argmin([misfit(value) for value in grid]))
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, points - 1)]
    return float(grid[index])


def fit_saturation(path, centre, span=0.05):
    """Input scale of vsat tanh(v / vsat) that best fits the pair's DC curve within span of balance."""
    data = np.loadtxt(path)
    inputs, outputs = data[:, 0] - centre, data[:, 1]
    outputs = outputs - np.interp(0.0, inputs, outputs)
    chosen = np.abs(inputs) <= span
    inputs, outputs = inputs[chosen], outputs[chosen]
    near = np.abs(inputs) <= 0.0025
    slope = np.polyfit(inputs[near], outputs[near], 1)[0]

    def misfit(vsat):
        return float(np.sum((outputs - slope * vsat * np.tanh(inputs / vsat)) ** 2))

    return refine(misfit, 0.02, 100.0, logarithmic=True)


def fit_compression(path, top):
    """Extra current at which the TIA's slope would fall to zero, from its DC curve up to the top level."""
    data = np.loadtxt(path)
    extra, outputs = -data[:, 0], data[:, 1]
    chosen = extra <= top
    square, linear, _ = np.polyfit(extra[chosen], outputs[chosen], 2)
    return -linear / (2 * square)


def characterise(folder):
    tia = figures(run_deck(folder, "model_tia", "benches/model_tia.sp"),
                  ("ic0_ua", "collector_v", "tout_v", "tia_zt_ohm", "tia_pole_ghz"))
    for name, value in tia.items():
        report(name, value)
    write_operating_point(folder, {"collector_v": tia["collector_v"], "tout_v": tia["tout_v"]})

    lowpass = figures(run_deck(folder, "model_lowpass", "benches/model_lowpass.sp"),
                      ("filter_r_kohm", "filter_c_pf", "filter_corner_mhz"))
    for name, value in lowpass.items():
        report(name, value)

    detector = figures(run_deck(folder, "model_detector", "benches/model_detector.sp"),
                       ["ic0_ua"] + [f"{kind}_{index}_{unit}" for kind, unit in (("current", "ua"), ("amplitude", "mv"))
                                     for index in range(4)])
    ic0 = detector["ic0_ua"] * 1e-6
    amplitudes = np.array([detector[f"amplitude_{index}_mv"] for index in range(4)]) * 1e-3
    currents = np.array([detector[f"current_{index}_ua"] for index in range(4)]) * 1e-6
    eta = fit_eta(amplitudes, currents, ic0, temperature())
    report("detector_ic0_ua", ic0 * 1e6)
    for index in range(4):
        report(f"detector_amplitude_{index}_mv", amplitudes[index] * 1e3)
    for index, (measured, fitted) in enumerate(zip(np.diff(currents), np.diff(square_law(amplitudes, ic0, eta, temperature())))):
        report(f"detector_step_{index}{index + 1}_ua", measured * 1e6)
        report(f"detector_fit_step_{index}{index + 1}_ua", fitted * 1e6)
    report("detector_eta", eta)
    icompress = fit_compression(os.path.join(folder, "tia_dc.txt"), currents[-1] - 2 * ic0)
    report("tia_compression_ma", icompress * 1e3)

    converter = figures(run_deck(folder, "model_converter", "benches/model_converter.sp"),
                        ("converter_gain", "converter_pole_ghz", "converter_vcm_v", "dac_lsb_mv", "dac_zero_mv",
                         "dac_done_lsb"))
    for name, value in converter.items():
        report(name, value)
    vsat = fit_saturation(os.path.join(folder, "converter_dc.txt"), tia["tout_v"])
    report("converter_vsat_mv", vsat * 1e3)

    return {
        "ic0": ic0, "eta": eta,
        "zt": tia["tia_zt_ohm"], "tia_pole": tia["tia_pole_ghz"] * 1e9, "icompress": icompress, "tout": tia["tout_v"],
        "r": lowpass["filter_r_kohm"] * 1e3, "c": lowpass["filter_c_pf"] * 1e-12,
        "corner": lowpass["filter_corner_mhz"] * 1e6,
        "gain": converter["converter_gain"], "converter_pole": converter["converter_pole_ghz"] * 1e9,
        "vcm": converter["converter_vcm_v"], "vsat": vsat,
        "lsb": converter["dac_lsb_mv"] * 1e-3, "zero": converter["dac_zero_mv"] * 1e-3,
    }


# MODEL RUNS

def model_folder(folder):
    place = os.path.join(folder, "model")
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, ".spiceinit"), "w") as file:
        for name in MODELS:
            file.write(f"osdi {os.path.abspath(f'build/model/{name}.osdi')}\n")
    return place


def write_parameters(place, blocks, filter_c=None, amplitudes=LEVELS):
    vdd = float(os.environ["SIGNOFF_VDD"])
    lines = [
        f".temp {float(os.environ['SIGNOFF_TEMP']):g}",
        f".param vdd={vdd:g}",
        "".join(f".param a{index}={value:.8g} " for index, value in enumerate(amplitudes)),
        f".model detector_model detector ic0={blocks['ic0']:.8g} eta={blocks['eta']:.8g}",
        f".model tia_model tia zt={blocks['zt']:.8g} pole={blocks['tia_pole']:.8g} "
        f"idetector={2 * blocks['ic0']:.8g} vout={blocks['tout']:.8g} icompress={blocks['icompress']:.8g}",
        f".model lowpass_model lowpass r={blocks['r']:.8g} c={filter_c or blocks['c']:.8g}",
        f".model converter_model converter gain={blocks['gain']:.8g} pole={blocks['converter_pole']:.8g} "
        f"vcm={blocks['vcm']:.8g} vsat={blocks['vsat']:.8g}",
        f".model trim_dac_model trim_dac lsb={blocks['lsb']:.8g} zero={blocks['zero']:.8g} vdd={vdd:g}",
    ]
    with open(os.path.join(place, "model_parameters.inc"), "w") as file:
        file.write("\n".join(lines) + "\n")


def run_model(place, name, source):
    with open(source) as file:
        return run_text(place, name, file.read().replace("$ROOT", os.getcwd()))


def tout_levels(blocks, amplitudes=LEVELS):
    extra = square_law(amplitudes, blocks["ic0"], blocks["eta"], temperature()) - 2 * blocks["ic0"]
    return blocks["tout"] + blocks["zt"] * (extra - extra**2 / (2 * blocks["icompress"]))


def run_pattern(place, blocks, name, symbols, corner=None):
    """The model on a pattern from the settled reference: output and reference waveforms."""
    filter_c = 1 / (2 * math.pi * corner * blocks["r"]) if corner else None
    write_parameters(place, blocks, filter_c=filter_c)
    levels = tout_levels(blocks)
    points = pwl_points(symbols, PERIOD, EDGE)
    with open(os.path.join(place, "model_pattern.inc"), "w") as file:
        file.write(f".param tstop={len(symbols) * PERIOD:.8g} ref_settled={levels[symbols].mean():.8g}\n")
        file.write("vamplitude amplitude 0 pwl(\n")
        file.writelines(f"+ {time:.12g} {LEVELS[level]:.6g}\n" for time, level in points)
        file.write("+ )\n")
    run_model(place, name, "benches/model_prbs.sp")
    output = read_waveform(os.path.join(place, "prbs_output.txt"))
    _, reference = read_waveform(os.path.join(place, "prbs_reference.txt"))
    wander = float(np.abs(reference - levels[symbols].mean()).max())
    return output, wander, float(np.mean(np.diff(levels)))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    # BLOCKS AT THIS CORNER
    blocks = characterise(folder)

    # TRANSISTOR STAIRCASE
    names = [f"base_level_{index}_mv" for index in range(4)] + ["stair_step_min_mv"]
    transistors = figures(run_deck(folder, "transistors", "benches/model_transistors.sp"), names)
    for name, value in transistors.items():
        report(f"transistor_{name}", value)

    # MODEL STAIRCASE
    # The same levels at the bases as the transistor staircase measured.
    place = model_folder(folder)
    measured = np.array([transistors[f"base_level_{index}_mv"] for index in range(4)]) * 1e-3
    write_parameters(place, blocks, amplitudes=measured)
    log = run_model(place, "staircase", "benches/model_staircase.sp")
    for index in range(3):
        report(f"model_step_{index}{index + 1}_mv", printed(log, f"stair_step_{index}{index + 1}_mv"))
    model_step = printed(log, "stair_step_min_mv")
    transistor_step = transistors["stair_step_min_mv"]
    report("model_step_min_mv", model_step)
    report("step_error_pct", 100 * abs(model_step - transistor_step) / transistor_step)
    os.replace(os.path.join(place, "staircase_model.txt"), os.path.join(folder, "staircase_model.txt"))

    # LONG PATTERN
    # PRBS7 meets the data requirement. Thresholds are the midpoints of its
    # settled levels, set once, and serve both patterns.
    symbols = prbs_symbols(SYMBOLS, SEED, 7)
    pattern = balance(symbols, PERIOD, FASTEST_CORNER)
    if not pattern.meets:
        raise ValueError("the long pattern does not meet the data requirement")
    (time, output), wander, tout_step = run_pattern(place, blocks, "prbs7", symbols)
    eye = measure_eye(time, output, symbols, PERIOD, skip=SKIP)
    thresholds = (eye.levels[:-1] + eye.levels[1:]) / 2
    errors = measure_eye(time, output, symbols, PERIOD, skip=SKIP, thresholds=thresholds).symbol_errors_fixed
    report("long_prbs_symbols", eye.symbols_used)
    report("long_prbs_errors", errors)
    report("long_prbs_eye_min_mv", eye.height_min * 1e3)
    report("long_prbs_step_min_mv", eye.step_min * 1e3)
    for index, value in enumerate(thresholds):
        report(f"threshold_{index}_mv", value * 1e3)
    report("pattern_mean_steps", pattern.mean_steps)
    report("pattern_longest_run", pattern.longest_run)
    report("reference_wander_mv", wander * 1e3)
    report("reference_wander_steps", wander / tout_step)

    # The IP decodes without error only data that meets its requirement at
    # its own filter corner. A filter faster than any corner measured here
    # can break that for PRBS7, and its errors are then printed only.
    requirement_here = balance(symbols, PERIOD, blocks["corner"])
    report("long_prbs_meets_requirement", int(requirement_here.meets))

    # PLAIN PRBS15 AT THE FASTEST CORNER
    # It breaks the data requirement, so its errors are printed and gate nothing.
    # The low-pass keeps this corner's R and takes the C of the fastest corner.
    symbols = prbs_symbols(SYMBOLS, SEED, 15)
    pattern = balance(symbols, PERIOD, FASTEST_CORNER)
    (time, output), wander, tout_step = run_pattern(place, blocks, "prbs15", symbols, corner=FASTEST_CORNER)
    fast = measure_eye(time, output, symbols, PERIOD, skip=SKIP, thresholds=thresholds)
    report("prbs15_filter_corner_mhz", FASTEST_CORNER / 1e6)
    report("prbs15_errors", fast.symbol_errors_fixed)
    report("prbs15_pattern_mean_steps", pattern.mean_steps)
    report("prbs15_reference_wander_steps", wander / tout_step)

    seconds = sum(usage.ru_utime + usage.ru_stime for usage in
                  (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    report("cpu_minutes", seconds / 60)

    if errors and requirement_here.meets:
        raise ValueError(f"{errors} symbol errors in the long pattern")


if __name__ == "__main__":
    run_bench(main)
