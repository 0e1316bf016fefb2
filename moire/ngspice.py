"""One ngspice session through the shared library"""

import ctypes
import ctypes.util
import os
import pathlib
import re

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"could not find a valid modelname|Too (few|many) parameters for subcircuit", re.I)


class SimulationError(RuntimeError):
    """ngspice failed, or did not reach the time that a step needs."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BACKGROUND = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """A circuit loaded into libngspice. Only one can live in a process (the library is global)."""

    _live = False

    def __init__(self, deck, folder, log_name="ngspice.log"):
        if Session._live:
            raise SimulationError("one ngspice session per process")
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = open(self.folder / log_name, "w")
        self.lines, self.errors, self.exited = [], [], None
        name = ctypes.util.find_library("ngspice") or "libngspice.so"
        try:
            self.lib = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"libngspice can't be loaded: {error}") from None
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = [_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), _BACKGROUND(lambda *_: 0)]
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                              self._callbacks[3], None)
        Session._live = True
        self.command("set num_threads=1")
        self.loads = 0
        self.load(deck)

    def load(self, deck):
        """Load a circuit (a second one replaces the first as the one that runs)."""
        if getattr(self, "stop_number", None) is not None:
            self.command(f"delete {self.stop_number}")
        self.loads += 1
        self.path = self.folder / f"deck{self.loads}.sp"
        self.path.write_text(deck)
        self.command(f"source {self.path}")
        self.time = 0.0
        self.started = False
        self.restart = None
        self.stop_number = None

    def again(self, tstop, step="10n", tmax=None):
        """Start a new transient of the loaded circuit from its operating point on the next run_until,
        with the sources and the temperature as they are set now. Nothing is parsed again, so every
        device keeps its mismatch draw."""
        self.time = 0.0
        self.started = False
        self.restart = f"tran {step} {tstop:.9e}" + (f" 0 {tmax}" if tmax else "")

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        if ERROR.search(line):
            self.errors.append(line.strip())
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if self.errors:
            raise SimulationError(f"ngspice: {self.errors[0]} (after '{text}'; see {self.log.name})")
        if self.exited is not None:
            raise SimulationError(f"ngspice quit with status {self.exited} (after '{text}')")

    def run_until(self, when):
        """Advance the transient (started on the first call) to just past `when` seconds."""
        if when <= self.time:
            raise SimulationError(f"asked to run to {when:.6g} s, but the run is at {self.time:.6g} s")
        # drop the last stop alone: `delete all` also drops the deck's saves, and ngspice then keeps
        # every node of the run in memory (5 GB in a noise run)
        if self.stop_number is not None:
            self.command(f"delete {self.stop_number}")
        self.command(f"stop when time > {when:.9e}")
        self.stop_number = self._last_stop()
        self.command("resume" if self.started else (self.restart or "run"))
        self.started = True
        reached = self.last("time")
        if reached < when:
            raise SimulationError(f"the transient stopped at {reached:.6g} s before {when:.6g} s (see {self.log.name})")
        self.time = reached

    def _last_stop(self):
        """The debug number that ngspice gave the newest stop."""
        mark = len(self.lines)
        self.command("status")
        numbers = [int(m.group(1)) for line in self.lines[mark:] if (m := re.match(r"\s*(\d+)\s+stop\b", line))]
        if not numbers:
            raise SimulationError("ngspice lists no stop after one was set")
        return max(numbers)

    def alter(self, source, value):
        """Set a DC source's value; it applies from the present time point on."""
        self.command(f"alter {source} dc = {value:.9g}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name}")
        data = info.contents
        if not data.v_realdata or data.v_length < 1:
            raise SimulationError(f"the vector {name} is empty")
        return [data.v_realdata[n] for n in range(data.v_length)]

    def last(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"ngspice has no value of {name}")
        return info.contents.v_realdata[info.contents.v_length - 1]

    def close(self):
        self.log.close()


def header_values(text):
    """The supply, the temperature and every parameter that signoff's header sets: (vdd, temp,
    {name in lower case: value as written}). A header without a supply or a temperature fails."""
    params, temp = {}, None
    for line in text.splitlines():
        if match := re.match(r"\s*\.param\b(.*)", line, re.I):
            pairs = re.findall(r"(\w+)\s*=\s*([^\s=]+)", match[1])
            if not pairs:
                raise SimulationError(f"a .param line of the header sets nothing: {line.strip()!r}")
            params.update((name.lower(), value) for name, value in pairs)
        elif match := re.match(r"\s*\.temp\s+(\S+)", line, re.I):
            temp = match[1]
    try:
        return float(params["vdd"]), float(temp), params
    except (KeyError, TypeError, ValueError):
        raise SimulationError(f"the header sets no number for vdd ({params.get('vdd')!r}) "
                              f"or for the temperature ({temp!r})") from None


def signoff_header():
    """header_values of the run's SIGNOFF_HEADER."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not pathlib.Path(path).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set or not a file: run this bench through signoff")
    return header_values(pathlib.Path(path).read_text())


def deck(title, body, params, tstop, step="0.5n", saves=(), tmax=None, fixture="fixture.spice"):
    """A deck for a command bench: the fixture (a file in benches/: the monitor's, or the core's),
    signoff's header and netlist, the bench's body and its own parameters.

    The fixture comes before the header, so that signoff's parameters replace the fixture's
    defaults (the last .param wins). A bench parameter that signoff sets for this run fails:
    a bench never restates one."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this bench through signoff")
    given = signoff_header()[2]
    if clash := sorted(name for name in params if name.lower() in given):
        raise SimulationError(f"the bench would restate {', '.join(clash)}, which signoff sets for this run")
    root = pathlib.Path(__file__).resolve().parent.parent
    lines = [f"* {title}", f'.include "{root / "benches" / fixture}"', f'.include "{header}"',
             f'.include "{netlist}"', body]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".save " + " ".join(saves)] if saves else []
    lines += [f".tran {step} {tstop:.9e}" + (f" 0 {tmax}" if tmax else ""), ".end", ""]
    return "\n".join(lines)


# Runs outside signoff (make demo, make plots) are at typical only: signoff's own header adds the
# passive corners (res/cap high at ss_cold, low at ff_hot), which these runs do not reproduce.
TYPICAL = ("tt", 1.80, 27)
LEAVES = ("clockgen", "ctrl", "srlatch")
EXTRACTED_CORE = "build/extracted/core.spice"   # `make extract`: signoff's extraction of the drawn core


def spice_options(config="signoff/monitor.toml"):
    """The simulator options of the sign-off configuration ([spice] options), so that runs outside
    signoff integrate as its runs do."""
    import tomllib
    path = pathlib.Path(__file__).resolve().parent.parent / config
    try:
        options = tomllib.loads(path.read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"no [spice] options in {path}: {error}") from None
    return options


def local_header():
    """Models and leaves for a run outside signoff at typical (tt, 1.80 V, 27 C): the kit's combined
    models, the sign-off configuration's simulator options, the drawn core's extraction (as every
    sign-off row simulates it) and the schematics of the other three leaves."""
    process, vdd, temp = TYPICAL
    options = spice_options()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not pathlib.Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        raise SimulationError("PDK_ROOT does not hold sky130A/libs.tech/combined/sky130.lib.spice")
    root = pathlib.Path(__file__).resolve().parent.parent
    core = root / EXTRACTED_CORE
    if not core.is_file():
        raise SimulationError(f"{EXTRACTED_CORE} is missing: `make extract` draws and extracts the core")
    lines = [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".option {options}", f".temp {temp}", f".param vdd={vdd}", f'.include "{core}"']
    lines += [f'.include "{root / "cells" / (cell + ".spice")}"' for cell in LEAVES]
    return "\n".join(lines) + "\n", vdd


def run_batch(deck_text, folder, name="run", on_line=None):
    """Write a deck into its own folder and run `ngspice -b` there; raise on any error line.
    on_line, if given, sees each line of ngspice's output as it comes."""
    import subprocess
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        lines = []
        for line in process.stdout:
            lines.append(line)
            if on_line:
                on_line(line.strip())
        returncode = process.wait()
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder} (exit {returncode}): "
                              f"{errors[0] if errors else 'see ' + name + '.log'}")
    return log
