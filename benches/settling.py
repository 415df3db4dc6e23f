import os

from decks import prepare, run_bench, run_deck
from eye import run_eye, settle_start

from pam4.eye import measure_file
from pam4.prbs import read_header

STIMULUS = "build/stimulus/settling.inc"
WINDOW = 64  # symbols compared at the end of the long run


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    # EYE FROM THE SETTLED START
    settle_start(folder)
    eye = run_eye(folder)

    # LONG RUN FROM THE NO-CARRIER POINT
    run_deck(folder, "settling", "benches/settling.sp")
    stimulus = read_header(STIMULUS)
    long = measure_file(os.path.join(folder, "settling.txt"), stimulus["seed"], stimulus["symbols"],
                        stimulus["period"], order=stimulus["order"], skip=stimulus["symbols"] - WINDOW)

    for index, (short_step, long_step) in enumerate(zip(eye.steps, long.steps)):
        print(f"eye_step_{index}{index + 1}_mv = {short_step * 1e3:.5g}")
        print(f"long_step_{index}{index + 1}_mv = {long_step * 1e3:.5g}")
    error = max(abs(long.steps / eye.steps - 1)) * 100
    print(f"long_symbol_errors = {long.symbol_errors}")
    print(f"settling_step_error_pct = {error:.3g}")


if __name__ == "__main__":
    run_bench(main)
