import os

from decks import prepare, printed, run_bench, run_deck
from model import write_operating_point


def main():
    folder = os.environ["SIGNOFF_DIR"]
    prepare(folder)

    # TOP LEVEL COLLECTOR CURRENT
    # The detector deck of the model bench loads the collector with the TIA,
    # as in the whole circuit, and gives the mean current at each carrier level.
    log = run_deck(folder, "model_tia", "benches/model_tia.sp")
    write_operating_point(folder, {"collector_v": printed(log, "collector_v"), "tout_v": printed(log, "tout_v")})
    log = run_deck(folder, "model_detector", "benches/model_detector.sp")
    extra = (printed(log, "current_3_ua") - 2 * printed(log, "ic0_ua")) * 1e-6
    if extra <= 0:
        raise ValueError(f"the top level adds {extra * 1e6:.4g} uA to the collector current")
    with open(os.path.join(folder, "psrr_top_level.inc"), "w") as file:
        file.write(f".param top_extra={extra:.6g}\n")
    print(f"top_level_extra_ua = {extra * 1e6:.6g}")

    # SUPPLY RIPPLE
    log = run_deck(folder, "psrr", "benches/psrr.sp")
    for name in ("detector_ma", "worst_no_carrier_db", "worst_no_carrier_mhz", "tia_share_no_carrier",
                 "worst_top_level_db", "worst_top_level_mhz", "tia_share_top_level", "psrr_db", "worst_mhz"):
        print(f"{name} = {printed(log, name):.6g}")


if __name__ == "__main__":
    run_bench(main)
