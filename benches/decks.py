"""Decks that a command bench writes into its run folder and runs through ngspice."""
import os
import re
import subprocess

from common import ROOT
from stepped import drive_pwl, level_ends

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def inline(path):
    """The deck's text with $ROOT filled in and the project's own includes written out."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith(str(ROOT)):
            lines.append(inline(type(path)(match.group(1))))
        else:
            lines.append(line)
    return "\n".join(lines)


def prepare(folder):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    (folder / ".spiceinit").write_text("".join(f"osdi {osdi}/{name}\n" for name in OSDI))


def head(title):
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            ".options method=gear reltol=1e-4\n")


def split(path):
    """Title line and body of a project deck, includes written out."""
    title, body = inline(path).split("\n", 1)
    return title, body


def start(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(name, process, folder):
    code = process.wait()
    if code != 0:
        raise SystemExit(f"ngspice failed on {folder / name}.sp (exit {code}), see {name}.log")


def simulate(name, text, folder):
    finish(name, start(name, text, folder), folder)


class Session:
    """ngspice held open on a pipe, so that a transient can be stopped, altered and resumed."""

    MARKER = "@@ready@@"

    def __init__(self, name, text, folder):
        self.name = folder / name
        (folder / f"{name}.sp").write_text(text)
        self.log = open(folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.running = False
        self.command("set num_threads=1", "set wr_singlescale", "set wr_vecnames")

    def command(self, *lines):
        """Send lines and return what ngspice printed until it is ready again."""
        self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {self.MARKER}\n")
        self.process.stdin.flush()
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SystemExit(f"ngspice stopped on {self.name}.sp (exit {self.process.wait()}), see {self.name}.log")
            self.log.write(line)
            if line.strip() == self.MARKER:
                return "".join(printed)
            printed.append(line)

    def run_to(self, stop, final):
        """Run the transient on to `stop`; the first call starts it, to end at `final` at the latest."""
        self.command("delete all", f"stop when time > {stop:.9g}")
        if self.running:
            self.command("resume")
        else:
            self.command(f"tran 6.4p {final * 1e9:.6g}n 0 6.4p")
            self.running = True

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise SystemExit(f"ngspice failed on {self.name}.sp (exit {code}), see {self.name}.log")


def stepped_search(span, levels_dbm, cycles, f0):
    """The stepped-drive deck of one range, cut to a shorter drive of `levels_dbm` held for their `cycles`."""
    title, body = split(ROOT / "benches" / f"p1db_{span}.sp")
    # one more cycle, so that the last window ends inside the waveform
    stop = (level_ends(len(levels_dbm), cycles)[-1] + 1) / f0
    search = re.sub(r"^vamp .*\n(\+.*\n)*", f"vamp amp 0 {drive_pwl(levels_dbm, cycles)}\n", body, flags=re.MULTILINE)
    search = re.sub(r"^tran 6.4p \S+ 0 6.4p$", f"tran 6.4p {stop * 1e9:.6g}n 0 6.4p", search, flags=re.MULTILINE)
    if search.count("pwl(") != 1 or f"{stop * 1e9:.6g}n" not in search:
        raise SystemExit("the search deck could not be made from the stepped-drive deck")
    return title, body, search


class SimulationError(Exception):
    pass


def icarus(name, top, sources, folder, end, plusargs=()):
    """Compile and run one testbench; its output up to the end marker, which must be there."""
    log = folder / f"{name}.log"
    program = folder / f"{name}.vvp"
    with open(log, "w") as handle:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", top, *map(str, sources)],
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {name} (exit {result.returncode}), see {log}")

    result = subprocess.run(["vvp", "-n", str(program), *plusargs], cwd=folder, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(result.stdout + result.stderr)
    lines = result.stdout.splitlines()
    if result.returncode != 0 or end not in lines:
        raise SimulationError(f"{name} stopped before its end marker (exit {result.returncode}), see {log}")
    return lines[:lines.index(end)]


def read_count(lines, name):
    values = [line for line in lines if re.match(rf"{name}\s*=", line)]
    if len(values) != 1:
        raise SimulationError(f"expected one {name} line, found {len(values)}")
    match = re.fullmatch(rf"{name}\s*=\s*(\d+)", values[0].strip())
    if not match:
        raise SimulationError(f"cannot read {values[0]!r}")
    return int(match.group(1))
