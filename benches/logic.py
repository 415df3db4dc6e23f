import os
import re
import subprocess

from decks import run_bench

CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
# The kit's cells need its primitives beside them. Icarus prints a 'sorry' for
# each edge path with ifnone and compiles the cells without those paths.
SOURCES = ["rtl/offset_search.sv", "benches/logic_bench.sv",
           os.path.join(CELLS, "sg13g2_stdcell.v"), os.path.join(CELLS, "sg13g2_udp.v")]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    program = os.path.join(folder, "logic_bench.vvp")

    # COMPILE
    for source in SOURCES:
        if not os.path.isfile(source):
            raise OSError(f"missing source {source}")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", program, *SOURCES],
                            capture_output=True, text=True)
    with open(os.path.join(folder, "compile.log"), "w") as file:
        file.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog exited with {result.returncode}, see compile.log")

    # SIMULATE
    result = subprocess.run(["vvp", "-n", program], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "logic.log"), "w") as file:
        file.write(log)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}, see logic.log")
    # vvp exits 0 on some runtime errors, and the count comes only after the last search.
    if re.search(r"^(VVP error|error|internal error)", log, re.M | re.I):
        raise RuntimeError("vvp reported an error, see logic.log")
    if not re.search(r"^failures = \d+\s*$", log, re.M):
        raise ValueError("the bench printed no failure count, see logic.log")
    print(log.replace(f"{program}", "logic_bench.vvp"), end="")


if __name__ == "__main__":
    run_bench(main)
