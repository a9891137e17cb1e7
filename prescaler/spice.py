"""Running ngspice decks of the command benches inside signoff's run folder."""

import glob
import math
import os
import subprocess

from prescaler.measure import MeasureError

# A request edge starts this long after its round time, and a run stops at an odd multiple
# of 10 ps, off trap's 20 ps step lattice (bench/harness.spice).
LATTICE_OFFSET = 10e-12


def off_lattice(seconds):
    """The first odd multiple of 10 ps at or after seconds."""
    tens = math.ceil(round(seconds / LATTICE_OFFSET, 6))
    return (tens if tens % 2 else tens + 1) * LATTICE_OFFSET


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set: run this through signoff") from None


def write_spiceinit(folder):
    """signoff's .spiceinit is not in a command bench's folder, so we write our own."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                          "ngspice", "osdi")
    osdi = sorted(glob.glob(os.path.join(models, "*.osdi")))
    if not osdi:
        raise MeasureError(f"no OSDI models in {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{os.getcwd()}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, text, minutes=20):
    """Run one deck in folder; raise if ngspice fails or reports an error."""
    path = os.path.join(folder, name + ".spice")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran out of time") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log or "error:" in log:
        raise MeasureError(f"{name}: ngspice failed, see {name}.log")
    return log
