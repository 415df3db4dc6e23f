import os
import re
import shutil
import subprocess
import sys

KIT_SPICEINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def prepare(folder):
    shutil.copy(KIT_SPICEINIT, os.path.join(folder, ".spiceinit"))


def resolve(text):
    """Substitute $ROOT, and inline the project's own includes so that they get it too."""
    lines = []
    for line in text.replace("$ROOT", os.getcwd()).split("\n"):
        match = re.match(r"\.include\s+(\S+)\s*$", line)
        path = match.group(1) if match else ""
        relative = os.path.relpath(path) if os.path.isabs(path) else ".."
        if not relative.startswith(("..", "build" + os.sep)):
            with open(path) as file:
                lines.append(f"* from {relative}")
                lines.append(resolve(file.read()))
        else:
            lines.append(line)
    return "\n".join(lines)


def run_deck(folder, name, source):
    """Run a bench deck with the corner's header and cells, as signoff gives them."""
    with open(source) as file:
        title, rest = file.read().split("\n", 1)
    text = "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        resolve(rest),
    ])
    return run_text(folder, name, text)


def run_text(folder, name, text):
    """Run a deck as written, in folder, and return its output."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    with open(os.path.join(folder, name + ".log"), "w") as file:
        file.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}")
    log = result.stdout + result.stderr
    if re.search(r"^(Error|doAnalyses:|Transient solution failed)", log, re.M | re.I):
        raise RuntimeError(f"{name}: ngspice reported an error, see {name}.log")
    # A model that fails to load leaves its instance silent, and ngspice runs on.
    if re.search(r"Cannot open shared library|failed to load|meas .* failed!", log, re.I):
        raise RuntimeError(f"{name}: a model did not load or a measurement failed, see {name}.log")
    return result.stdout


def printed(log, name):
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.M)
    if not match:
        raise ValueError(f"{name} was not printed")
    return float(match.group(1))


def node_voltages(path):
    """Node voltages of an operating point written with `print all > FILE`."""
    voltages = {}
    with open(path) as file:
        for line in file:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match and "#" not in match.group(1) and "[" not in match.group(1):
                voltages[match.group(1)] = float(match.group(2))
    if not voltages:
        raise ValueError(f"{path}: no node voltages")
    return voltages


def run_bench(main):
    """Run a bench command's main, and exit non-zero with the reason when it fails."""
    try:
        main()
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
