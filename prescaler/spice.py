"""Running ngspice decks of the command benches inside signoff's run folder."""

import argparse
import glob
import math
import os
import subprocess
import sys
import threading

from prescaler.measure import MeasureError

# A request edge starts this long after its round time, and a run stops at an odd multiple
# of 10 ps, off trap's 20 ps step lattice (bench/harness.spice).
LATTICE_OFFSET = 10e-12
NS = 1e-9

STIMULUS = """.include {header}
.include {netlist}
.param fin={fin} amp={amp}
.include bench/harness.spice

Vsrc emf 0 sin(0 {{source_gain * amp}} {{fin}} 0)
Ven en_req 0 pwl(0 0 {enable:g}n 0 {enable_end:g}n {{vdd}})
Vmc mc_req 0 {mc}"""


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


def stimulus(header, netlist, fin, amp, ratio, enable):
    """Opening lines of a trial deck on the harness: the design, the source at fin and amp
    (written as given), the enable request at enable seconds and the modulus for ratio."""
    return STIMULUS.format(header=header, netlist=netlist, fin=fin, amp=amp,
                           enable=(enable + LATTICE_OFFSET) / NS, enable_end=enable / NS + 0.05,
                           mc="{vdd}" if ratio == 5 else "0")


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


def ratio_option(name, argv):
    """The --ratio of a bench that runs one modulus."""
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("--ratio", type=int, choices=(4, 5), required=True)
    return parser.parse_args(argv).ratio


def command_bench(name, body):
    """Exit status of body(header, netlist, folder, vdd) run in signoff's folder. A
    MeasureError is printed under the bench's name and gives 1."""
    try:
        header, netlist, folder, vdd = environment()
        write_spiceinit(folder)
        return body(header, netlist, folder, vdd)
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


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


class Session:
    """One ngspice process in pipe mode, fed command by command, for trials that stop early.

    Use it as a context manager. Every command's output goes to NAME.log in folder.
    """

    MARK = "@@ready"

    def __init__(self, folder, name, text, minutes=20):
        self.folder = folder
        self.name = name
        self.transcript = []
        self.marks = 0
        path = os.path.join(folder, name + ".spice")
        with open(path, "w") as handle:
            handle.write(text)
        self.process = subprocess.Popen(
            ["ngspice", "-p", path], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        # a hung ngspice is killed, so that the blocked read below returns
        self.expired = False
        self.watchdog = threading.Timer(60 * minutes, self.expire)
        self.watchdog.daemon = True
        self.watchdog.start()

    def expire(self):
        self.expired = True
        self.process.kill()

    def do(self, *commands):
        """Send commands and wait until ngspice has done them; return what it printed."""
        self.marks += 1
        mark = f"{self.MARK}{self.marks}"
        try:
            for command in commands + (f"echo {mark}",):
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except OSError:
            raise self.failure("ngspice quit") from None

        # ngspice echoes each command after its prompt, so the mark alone on a line is the answer
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise self.failure("ngspice ran out of time" if self.expired else "ngspice quit")
            line = line.rstrip("\n")
            self.transcript.append(line)
            if line.strip() == mark:
                break
            lines.append(line)
        text = "\n".join(lines)
        if "Error" in text or "error:" in text or "aborted" in text:
            raise self.failure("ngspice failed")
        return text

    def failure(self, what):
        self.save()
        return MeasureError(f"{self.name}: {what}, see {self.name}.log")

    def save(self):
        with open(os.path.join(self.folder, self.name + ".log"), "w") as handle:
            handle.write("\n".join(self.transcript) + "\n")

    def close(self):
        self.watchdog.cancel()
        if self.process.poll() is None:
            try:
                # a paused run would make quit ask for confirmation
                self.process.stdin.write("set noaskquit\nquit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.transcript += self.process.stdout.read().splitlines()
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.process.stdout.close()
        self.save()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
