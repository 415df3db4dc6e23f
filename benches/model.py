import math
import os
import re
import resource

import numpy as np

from decks import prepare, printed, run_bench, run_deck, run_text

from pam4.detector import degenerated_law, fit_degenerated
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

# The converter deck's steps from balance, its windows after a step and the
# step that runs on to show the creep.
CONVERTER_STEPS = (-0.08, -0.06, -0.04, -0.02, 0.02, 0.04, 0.06, 0.08)
CONVERTER_WINDOWS = ((0.4e-9, 0.75e-9), (2.65e-9, 3e-9))
CREEP_STEP = 0.02
ZT_FREQUENCY = 300e6     # Hz, where the TIA deck reads Z_T

# What is left of a shorter fast time constant 6 ns into the step lies within
# the simulator's tolerance of the settled reference. With C scaled at tt,
# 0.84 ns read 0.3% above (R || Rsw + R_loop) C and 0.50 ns did not settle
# on one exponential.
SHORTEST_FAST = 0.8e-9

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


def remaining(tau, window):
    """Mean of exp(-t / tau) over a window after a step whose edge is centred 10 ps in."""
    start, stop = (time - EDGE / 2 for time in window)
    return tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


def fit_creep(early, late, settled):
    """Share of the pair's gain that follows a step with one time constant, and that constant.

    From the step's mean output in the early and late windows and its DC value.
    """
    ratio = (settled - late) / (settled - early)
    if not 0 < ratio < 1:
        raise ValueError(f"the converter's step does not creep towards its DC value ({early:.6g}, {late:.6g}, "
                         f"{settled:.6g} V)")
    low, high = 1e-12, 1e-6
    for _ in range(100):
        middle = math.sqrt(low * high)
        if remaining(middle, CONVERTER_WINDOWS[1]) / remaining(middle, CONVERTER_WINDOWS[0]) < ratio:
            low = middle
        else:
            high = middle
    tau = math.sqrt(low * high)
    gained = settled / early
    share = (gained - 1) / (1 - gained * (1 - remaining(tau, CONVERTER_WINDOWS[0])))
    return share, tau


def fit_fast_curve(steps, outputs):
    """Scale, vsat and even term of scale (vsat tanh(v / vsat) + even v^2), fitted to steps of both signs."""
    given = dict(zip(np.round(steps, 6), outputs))
    inputs = np.array(sorted(step for step in given if step > 0))
    if len(inputs) < 2 or any(-step not in given for step in inputs):
        raise ValueError("the converter's steps must come in pairs of opposite sign")
    odd = np.array([(given[step] - given[-step]) / 2 for step in inputs])
    even = np.array([(given[step] + given[-step]) / 2 for step in inputs])

    def scale(vsat):
        shape = vsat * np.tanh(inputs / vsat)
        return float(np.sum(odd * shape) / np.sum(shape**2)), shape

    def misfit(vsat):
        factor, shape = scale(vsat)
        return float(np.sum((odd - factor * shape) ** 2))

    vsat = refine(misfit, 0.02, 100.0, logarithmic=True)
    factor, _ = scale(vsat)
    return factor, vsat, float(np.sum(even * inputs**2) / np.sum(inputs**4)) / factor


def converter_curve(folder, log, centre):
    """The pair's fast gain, compression, even term, slow share and its time constant."""
    found = re.findall(r"^converter_step (\S+) (\S+)\s*$", log, re.M)
    if len(found) != len(CONVERTER_STEPS):
        raise ValueError(f"the converter deck printed {len(found)} of {len(CONVERTER_STEPS)} steps")
    steps, outputs = np.array(found, dtype=float).T
    data = np.loadtxt(os.path.join(folder, "converter_dc.txt"))
    inputs = data[:, 0] - centre
    settled = np.interp(CREEP_STEP, inputs, data[:, 1]) - np.interp(0.0, inputs, data[:, 1])
    share, tau = fit_creep(printed(log, "converter_early_mv") * 1e-3, printed(log, "converter_late_mv") * 1e-3, settled)
    factor, vsat, even = fit_fast_curve(steps, outputs)
    gain = factor / (1 + share * (1 - remaining(tau, CONVERTER_WINDOWS[0])))
    return {"gain": gain, "vsat": vsat, "even": even, "share": share, "tslow": tau}


def fit_compression(path, top):
    """Slope at the operating point, and the extra current at which it would fall to zero, from the TIA's DC curve.

    The low-pass's capacitor draws no current at DC, so the slope is the
    transimpedance with no load.
    """
    data = np.loadtxt(path)
    extra, outputs = -data[:, 0], data[:, 1]
    chosen = extra <= top
    square, linear, _ = np.polyfit(extra[chosen], outputs[chosen], 2)
    return linear, -linear / (2 * square)


def loading(blocks, frequency):
    """What the low-pass between the TIA's output and its tap leaves of the output less the tap."""
    branch = blocks["r"] + 1 / (2j * math.pi * frequency * blocks["c"])
    return abs(branch / (branch + blocks["rloop"]))


def characterise(folder):
    tia = figures(run_deck(folder, "model_tia", "benches/model_tia.sp"),
                  ("ic0_ua", "collector_v", "tout_v", "tap_v", "tia_zt_ohm", "tia_pole_ghz", "tia_rout_ohm",
                   "tia_rtap_alone_ohm", "tia_rloop_ohm"))
    for name, value in tia.items():
        report(name, value)
    write_operating_point(folder, {"collector_v": tia["collector_v"], "tout_v": tia["tout_v"]})

    lowpass = figures(run_deck(folder, "model_lowpass", "benches/model_lowpass.sp"),
                      ("filter_r_kohm", "switch_r_ohm", "filter_c_pf", "filter_corner_mhz"))
    for name, value in lowpass.items():
        report(name, value)
    if lowpass["switch_r_ohm"] <= 0:
        raise ValueError(f"the low-pass passes no more current with acquire high "
                         f"(switch {lowpass['switch_r_ohm']:.6g} ohm)")

    detector = figures(run_deck(folder, "model_detector", "benches/model_detector.sp"),
                       ["ic0_ua"] + [f"{kind}_{index}_{unit}" for kind, unit in (("current", "ua"), ("amplitude", "mv"))
                                     for index in range(4)])
    ic0 = detector["ic0_ua"] * 1e-6
    amplitudes = np.array([detector[f"amplitude_{index}_mv"] for index in range(4)]) * 1e-3
    currents = np.array([detector[f"current_{index}_ua"] for index in range(4)]) * 1e-6
    eta, resistance = fit_degenerated(amplitudes, currents, ic0, temperature())
    report("detector_ic0_ua", ic0 * 1e6)
    for index in range(4):
        report(f"detector_amplitude_{index}_mv", amplitudes[index] * 1e3)
    fitted = degenerated_law(amplitudes, ic0, eta, resistance, temperature())
    for index in range(3):
        report(f"detector_step_{index}{index + 1}_ua", (currents[index + 1] - currents[index]) * 1e6)
        report(f"detector_fit_step_{index}{index + 1}_ua", (fitted[index + 1] - fitted[index]) * 1e6)
    report("detector_eta", eta)
    report("detector_r_ohm", resistance)
    zt_dc, icompress = fit_compression(os.path.join(folder, "tia_dc.txt"), currents[-1] - 2 * ic0)
    report("tia_zt_dc_ohm", zt_dc)
    report("tia_compression_ma", icompress * 1e3)

    log = run_deck(folder, "model_converter", "benches/model_converter.sp")
    converter = figures(log, ("converter_gain", "converter_pole_ghz", "converter_vcm_v", "dac_lsb_mv", "dac_zero_mv",
                              "dac_done_lsb"))
    for name, value in converter.items():
        report(name, value)
    curve = converter_curve(folder, log, tia["tout_v"])
    report("converter_fast_gain", curve["gain"])
    report("converter_vsat_mv", curve["vsat"] * 1e3)
    report("converter_even_per_v", curve["even"])
    report("converter_slow_share", curve["share"])
    report("converter_slow_ns", curve["tslow"] * 1e9)

    # The TIA deck reads the output less its tap at 300 MHz with the low-pass
    # between them, and the model loads its own unloaded figure through the
    # output's and the tap's resistances. Only that loop carries the
    # low-pass's current, so the tap's resistance is the loop's less the
    # output's. The DC curve gives the compression only, since its slope
    # lies about 0.5% below the unloaded figure at 300 MHz.
    blocks = {
        "r": lowpass["filter_r_kohm"] * 1e3, "c": lowpass["filter_c_pf"] * 1e-12, "rloop": tia["tia_rloop_ohm"],
        "rsw": lowpass["switch_r_ohm"],
    }
    zt = tia["tia_zt_ohm"] / loading(blocks, ZT_FREQUENCY)
    report("tia_zt_unloaded_ohm", zt)
    report("tia_rtap_ohm", tia["tia_rloop_ohm"] - tia["tia_rout_ohm"])

    blocks.update({
        "ic0": ic0, "eta": eta, "resistance": resistance,
        "zt": zt, "tia_pole": tia["tia_pole_ghz"] * 1e9, "icompress": icompress, "tout": tia["tout_v"],
        "tap": tia["tap_v"], "rout": tia["tia_rout_ohm"], "rtap": tia["tia_rloop_ohm"] - tia["tia_rout_ohm"],
        "corner": lowpass["filter_corner_mhz"] * 1e6,
        "gain": curve["gain"], "converter_pole": converter["converter_pole_ghz"] * 1e9,
        "vcm": converter["converter_vcm_v"], "vsat": curve["vsat"], "even": curve["even"], "share": curve["share"],
        "tslow": curve["tslow"],
        "lsb": converter["dac_lsb_mv"] * 1e-3, "zero": converter["dac_zero_mv"] * 1e-3,
    })
    return blocks


# MODEL RUNS

def rise(run, kind, unit, index):
    """A figure's rise from one level of the staircase to the next."""
    return run[f"{kind}_{index + 1}_{unit}"] - run[f"{kind}_{index}_{unit}"]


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
        *(f".param a{index}={value:.8g}" for index, value in enumerate(amplitudes)),
        f".model detector_model detector ic0={blocks['ic0']:.8g} eta={blocks['eta']:.8g} r={blocks['resistance']:.8g}",
        f".model tia_model tia zt={blocks['zt']:.8g} pole={blocks['tia_pole']:.8g} "
        f"idetector={2 * blocks['ic0']:.8g} vout={blocks['tout']:.8g} icompress={blocks['icompress']:.8g} "
        f"vtap={blocks['tap']:.8g} rout={blocks['rout']:.8g} rtap={blocks['rtap']:.8g}",
        f".model lowpass_model lowpass r={blocks['r']:.8g} c={filter_c or blocks['c']:.8g} rsw={blocks['rsw']:.8g} "
        f"vdd={vdd:g}",
        f".model converter_model converter gain={blocks['gain']:.8g} pole={blocks['converter_pole']:.8g} "
        f"vcm={blocks['vcm']:.8g} vsat={blocks['vsat']:.8g} even={blocks['even']:.8g} share={blocks['share']:.8g} "
        f"tslow={blocks['tslow']:.8g}",
        f".model trim_dac_model trim_dac lsb={blocks['lsb']:.8g} zero={blocks['zero']:.8g} vdd={vdd:g}",
    ]
    with open(os.path.join(place, "model_parameters.inc"), "w") as file:
        file.write("\n".join(lines) + "\n")


def run_model(place, name, source):
    with open(source) as file:
        return run_text(place, name, file.read().replace("$ROOT", os.getcwd()))


def tout_levels(blocks, amplitudes=LEVELS):
    """The TIA output at each level with no load, where the reference settles."""
    law = degenerated_law(amplitudes, blocks["ic0"], blocks["eta"], blocks["resistance"], temperature())
    extra = law - 2 * blocks["ic0"]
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
    wander = float(np.abs(reference - (levels[symbols].mean() - blocks["tap"])).max())
    # a step as the converter sees it, with the low-pass between output and tap
    return output, wander, float(np.mean(np.diff(levels))) * loading(blocks, ZT_FREQUENCY)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    # BLOCKS AT THIS CORNER
    blocks = characterise(folder)

    # TRANSISTOR STAIRCASE
    per_level = [f"{kind}_{index}_{unit}" for kind, unit in (("detector_current", "ua"), ("tia_difference", "mv"))
                 for index in range(4)]
    steps = [f"stair_step_{index}{index + 1}_mv" for index in range(3)]
    names = [f"base_level_{index}_mv" for index in range(4)] + per_level + steps + ["stair_step_min_mv"]
    transistors = figures(run_deck(folder, "transistors", "benches/model_transistors.sp"), names)
    for name, value in transistors.items():
        report(f"transistor_{name}", value)

    # MODEL STAIRCASE
    # The same levels at the bases as the transistor staircase measured.
    place = model_folder(folder)
    measured = np.array([transistors[f"base_level_{index}_mv"] for index in range(4)]) * 1e-3
    write_parameters(place, blocks, amplitudes=measured)
    log = run_model(place, "staircase", "benches/model_staircase.sp")
    model = figures(log, per_level + steps + ["stair_step_min_mv"])
    for name in per_level:
        report(f"model_{name}", model[name])
    for index in range(3):
        report(f"model_step_{index}{index + 1}_mv", model[f"stair_step_{index}{index + 1}_mv"])

    # BLOCK BY BLOCK
    # Each step's error splits into the detector's current step, the TIA's
    # output less tap over that current, and the step over the TIA's.
    for index in range(3):
        pair = f"{index}{index + 1}"
        shares = []
        for run in (model, transistors):
            current = rise(run, "detector_current", "ua", index)
            difference = rise(run, "tia_difference", "mv", index)
            shares.append((current, difference / current, run[f"stair_step_{pair}_mv"] / difference))
        for name, ours, theirs in zip(("detector", "tia", "converter"), *shares):
            report(f"{name}_error_{pair}_pct", 100 * (ours / theirs - 1))
    model_step = model["stair_step_min_mv"]
    transistor_step = transistors["stair_step_min_mv"]
    report("model_step_min_mv", model_step)
    report("step_error_pct", 100 * abs(model_step - transistor_step) / transistor_step)
    os.replace(os.path.join(place, "staircase_model.txt"), os.path.join(folder, "staircase_model.txt"))

    # FAST ACQUISITION
    # The model's counterpart of the acquire bench's fast time constant. The
    # run must go on to its other figures where the constant is too short to
    # measure, as with the planted low-pass fault.
    fast_rc = (1 / (1 / blocks["r"] + 1 / blocks["rsw"]) + blocks["rloop"]) * blocks["c"]
    report("model_fast_rc_ns", fast_rc * 1e9)
    if fast_rc < SHORTEST_FAST:
        print(f"model_fast_tau_ns not measured: (R || Rsw + R_loop) C is {fast_rc * 1e9:.3g} ns, "
              f"under the {SHORTEST_FAST * 1e9:.3g} ns that the settling 2 and 6 ns into the step resolves", flush=True)
    else:
        write_parameters(place, blocks)
        report("model_fast_tau_ns", printed(run_model(place, "fast", "benches/model_fast.sp"), "tau_fast_ns"))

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
