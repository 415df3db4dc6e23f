import os

from decks import prepare, printed, run_bench, run_deck

from pam4.eye import measure_file
from pam4.prbs import read_header

STIMULUS = "build/stimulus/function.inc"
WINDOW = 64  # decoded symbols at the end of the data
LEVELS_MV = (10.0, 24.5, 33.2, 40.0)  # carrier peak at each base


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    # SOURCE AMPLITUDES
    log = run_deck(folder, "gain", "benches/carrier_gain.sp")
    gain = printed(log, "balun_gain")
    with open(os.path.join(folder, "amplitudes.inc"), "w") as file:
        for index, level in enumerate(LEVELS_MV):
            file.write(f".param a{index}={level * 1e-3 / gain:.6g}\n")

    # POWER-UP, SEARCH AND DATA
    log = run_deck(folder, "function", "benches/function.sp")
    for name in ("search_done_us", "trim_code", "offset_after_search_mv", "power_mw", "preamble_acquire_ns"):
        print(f"{name} = {printed(log, name):.6g}")
    if not 0 < printed(log, "preamble_acquire_ns") <= 10:
        raise ValueError("acquire must fall within 10 ns of the carrier's start")

    # DECODED WINDOW
    # The data follows the preamble.
    stimulus = read_header(STIMULUS)
    path = os.path.join(folder, "data.txt")
    start = stimulus["start"] + stimulus["preamble"] * stimulus["period"]
    options = dict(order=stimulus["order"], skip=stimulus["symbols"] - WINDOW, start=start)
    eye = measure_file(path, stimulus["seed"], stimulus["symbols"], stimulus["period"], **options)

    # A slicer downstream sits at zero and at one mean step either side, so the
    # count also tests the trimmed offset.
    step = (eye.levels[-1] - eye.levels[0]) / 3
    sliced = measure_file(path, stimulus["seed"], stimulus["symbols"], stimulus["period"],
                          thresholds=[-step, 0.0, step], **options)
    print(f"symbol_errors = {sliced.symbol_errors_fixed}")
    print(f"symbol_errors_midpoint = {eye.symbol_errors}")
    print(f"step_min_mv = {eye.step_min * 1e3:.4g}")
    print(f"eye_min_mv = {eye.height_min * 1e3:.4g}")
    print(f"latency_ps = {eye.latency * 1e12:.4g}")


if __name__ == "__main__":
    run_bench(main)
