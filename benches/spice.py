"""ngspice runner"""

import atexit
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Same corners as the locked limits; used only when signoff has not set the environment
CORNERS = {
    "tt": dict(process="tt", vdd=2.5, temp=27, vddl=1.2, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=2.375, temp=125, vddl=1.14, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=2.625, temp=-40, vddl=1.26, res="bcs", cap="bcs", hbt="bcs"),
}

# Crossings run once outside sign-off (make crossings): each device group pushed against another
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=2.375, temp=-40, vddl=1.14, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot_low": dict(process="ff", vdd=2.375, temp=125, vddl=1.14, res="bcs", cap="bcs", hbt="bcs"),
    "ss_passives_bcs": dict(process="ss", vdd=2.375, temp=125, vddl=1.14, res="bcs", cap="bcs", hbt="wcs"),
    "ff_passives_wcs": dict(process="ff", vdd=2.625, temp=-40, vddl=1.26, res="wcs", cap="wcs", hbt="bcs"),
}


class SimulationError(RuntimeError):
    pass


_STARTED = time.time()


def _time_report():
    """Wall and CPU time of the bench and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    print(f"bench time: {time.time() - _STARTED:.0f} s wall, {cpu:.0f} s CPU", file=sys.stderr, flush=True)


# log each sign-off bench's time for the README's table
if "SIGNOFF_DIR" in os.environ:
    atexit.register(_time_report)


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner():
    """Process, supplies and temperature of the corner being run."""
    name = corner_name()
    if "SIGNOFF_VDD" in os.environ:
        return dict(
            name=name,
            process=os.environ["SIGNOFF_PROCESS"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vddl=float(os.environ["SIGNOFF_VDDL"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
        )
    known = {**CORNERS, **CROSSINGS}
    if name not in known:
        raise SimulationError(f"unknown corner {name}")
    return dict(name=name, **known[name])


def header():
    """Model and corner lines: signoff's own where it runs, else built the same way."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path:
        return pathlib.Path(path).read_text()
    c = {**CORNERS, **CROSSINGS}[corner_name()]
    mos = c["process"]
    lines = [
        f"* {corner_name()}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{mos}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param vddl={c['vddl']}",
    ]
    return "\n".join(lines) + "\n"


def cells(names):
    """Subcircuits of the named leaf blocks, from signoff's netlist or from build/netlist."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        text = pathlib.Path(path).read_text()
        missing = [n for n in names if not re.search(rf"^\.subckt\s+{n}\s", text, re.M | re.I)]
        if missing:
            raise SimulationError(f"signoff netlist lacks {', '.join(missing)}")
        return text
    parts = []
    for name in names:
        netlist = ROOT / "build/netlist" / f"{name}.spice"
        if not netlist.exists():
            raise SimulationError(f"{netlist} is missing; run make netlists")
        text = uncomment_top(netlist.read_text())
        text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
        parts.append(text)
    return "\n".join(parts)


def uncomment_top(text):
    """xschem comments out the top cell's .subckt, its continuation lines and .ends."""
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        if line.startswith("**.subckt"):
            lines[index] = line[2:]
            inside = True
        elif inside and line.startswith("*+"):
            lines[index] = line[1:]
        else:
            inside = False
            if line.startswith("**.ends"):
                lines[index] = line[2:]
    return "\n".join(lines) + "\n"


def include_spice(*names):
    """Hand-written levels above the leaves, from spice/."""
    return "\n".join(f".include {ROOT / 'spice' / name}" for name in names) + "\n"


def spiceinit():
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        f"osdi {OSDI}/psp103.osdi",
        f"osdi {OSDI}/psp103_nqs.osdi",
        f"osdi {OSDI}/r3_cmc.osdi",
        f"osdi {OSDI}/mosvar.osdi",
        "",
    ])


def workdir(name):
    """One run folder a bench: signoff's where it runs, else build/run/NAME/CORNER."""
    base = os.environ.get("SIGNOFF_DIR")
    path = pathlib.Path(base) / name if base else ROOT / "build/run" / name / corner_name()
    path.mkdir(parents=True, exist_ok=True)
    return path


# Warnings met while stepping to an operating point that then converges are
# not failures; an analysis that gives up prints one of these.
ERRORS = re.compile(r"^(error|.*\berror:|.*fatal|.*timestep too small|.*could not find|.*simulation\(s\) aborted|.*iteration limit reached)", re.I | re.M)


def run(deck, folder, name="deck", timeout=None):
    """Run one deck in batch mode; any ngspice error fails the run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.spice"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice passed its time limit") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}, see {log}")
    match = ERRORS.search(text)
    if match:
        raise SimulationError(f"{name}: {match.group(0).strip()} (see {log})")
    return text


def read_wrdata(path):
    """Columns of an ngspice wrdata file as lists: time, then each vector."""
    import numpy as np

    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimulationError(f"{path}: no data")
    return data


class Background:
    """One deck run in batch mode in the background, its printout readable while it runs.

    ngspice's output is line-buffered through stdbuf, so that lines echoed
    by the deck's control section reach the log as soon as they are printed.
    """

    def __init__(self, deck, folder, name="deck"):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        (self.folder / f"{name}.spice").write_text(deck)
        self.name = name
        self.log = self.folder / f"{name}.log"
        self.output = open(self.log, "w")
        command = ["ngspice", "-b", f"{name}.spice"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", "-eL"] + command
        self.proc = subprocess.Popen(command, cwd=self.folder, stdout=self.output, stderr=subprocess.STDOUT,
                                     stdin=subprocess.DEVNULL)

    def text(self):
        return self.log.read_text()

    def wait_for(self, marker, poll=2.0):
        """Printout so far once a line holds marker; fails if the run ends or errs first."""
        while True:
            text = self.text()
            if marker in text:
                return text
            match = ERRORS.search(text)
            if match:
                self.stop()
                raise SimulationError(f"{self.name}: {match.group(0).strip()} (see {self.log})")
            if self.proc.poll() is not None:
                self.output.close()
                raise SimulationError(f"{self.name}: ngspice ended before printing {marker!r}, see {self.log}")
            time.sleep(poll)

    def finish(self, timeout=None):
        """The whole printout; any ngspice error fails the run."""
        try:
            code = self.proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            self.stop()
            raise SimulationError(f"{self.name}: ngspice passed its time limit") from exc
        self.output.close()
        text = self.text()
        if code != 0:
            raise SimulationError(f"{self.name}: ngspice exited {code}, see {self.log}")
        match = ERRORS.search(text)
        if match:
            raise SimulationError(f"{self.name}: {match.group(0).strip()} (see {self.log})")
        return text

    def stop(self):
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()
        if not self.output.closed:
            self.output.close()


def behind_loop():
    """Under sign-off, lower this bench's priority, so that the loop bench, which sets the run's length, keeps its cores."""
    if "SIGNOFF_DIR" not in os.environ:
        return
    try:
        os.nice(10)
    except OSError as error:
        print(f"could not lower the bench's priority: {error}", flush=True)
