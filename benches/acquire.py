import math
import os

from decks import prepare, printed, run_bench, run_deck

LEVELS_MV = (24.5, 33.2)  # carrier peak at the bases, inner levels 1 and 2
PHASES_PS = (0, 100, 200)  # release instants, a quarter of the preamble's period apart


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    # SOURCE AMPLITUDES
    log = run_deck(folder, "gain", "benches/carrier_gain.sp")
    gain = printed(log, "balun_gain")
    with open(os.path.join(folder, "amplitudes.inc"), "w") as file:
        for index, level in zip((1, 2), LEVELS_MV):
            file.write(f".param a{index}={level * 1e-3 / gain:.6g}\n")

    # SWITCH WITH NO CARRIER
    log = run_deck(folder, "switch", "benches/acquire_switch.sp")
    step = printed(log, "step_mv")
    print(f"tau_fast_ns = {printed(log, 'tau_fast_ns'):.4g}")
    print(f"converter_gain = {printed(log, 'converter_gain'):.4g}")
    print(f"step_mv = {step:.4g}")
    leakage = printed(log, "leakage_mv") / step
    injection = printed(log, "injection_mv") / step
    print(f"leakage_steps = {leakage:.3g}")
    print(f"injection_steps = {injection:.3g}")
    print(f"switch_steps = {abs(leakage) + abs(injection):.3g}")

    # BURST AT THREE RELEASE PHASES
    errors = []
    for phase in PHASES_PS:
        with open(os.path.join(folder, "phase.inc"), "w") as file:
            file.write(f".param phase={phase}p\n")
        log = run_deck(folder, f"burst_{phase}ps", "benches/acquire_burst.sp")
        os.replace(os.path.join(folder, "burst.txt"), os.path.join(folder, f"burst_{phase}ps.txt"))
        if round(printed(log, "phase_ps")) != phase:
            raise ValueError(f"burst_{phase}ps ran at phase {printed(log, 'phase_ps')} ps")
        if printed(log, "preamble_ns") > 10:
            raise ValueError(f"burst_{phase}ps: acquire high for {printed(log, 'preamble_ns')} ns of preamble")
        errors.append(printed(log, "held_mv") / step)
        print(f"error_{phase}ps_steps = {errors[-1]:.3g}")
        print(f"before_release_{phase}ps_steps = {printed(log, 'before_release_mv') / step:.3g}")
        print(f"preamble_{phase}ps_ns = {printed(log, 'preamble_ns'):.4g}")
        print(f"vbias_shift_{phase}ps_uv = {printed(log, 'vbias_shift_uv'):.4g}")

    # WORST PHASE
    # The held ripple of a preamble that alternates two levels changes sign
    # over half its period, so releases 200 ps apart give the part common to
    # every phase as their mean, and with the one between them the ripple's
    # amplitude. The worst release adds the two.
    common = (errors[0] + errors[2]) / 2
    ripple = math.hypot((errors[0] - errors[2]) / 2, errors[1] - common)
    print(f"error_common_steps = {common:.3g}")
    print(f"error_ripple_steps = {ripple:.3g}")
    print(f"error_steps = {abs(common) + ripple:.3g}")


if __name__ == "__main__":
    run_bench(main)
