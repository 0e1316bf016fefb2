"""The model bench"""

import csv
import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

from . import bench, ngspice, search

ROOT = pathlib.Path(__file__).resolve().parent.parent
VREF = 0.6
V_LOW, V_HIGH = 1.15, 1.25       # VMON of the weight cycles (the C_S step between them)
VREF_STEP = 0.010                # the VREF step that gives C_R's weight
OFFSET_CODES = (16, 47)          # where the threshold is measured: not 0, 32 or 63 (P2)
AGREEMENT_CODES = (0, 32, 63)    # model_agreement's codes
READ_XY = 495e-9                 # X - Y read this long after CLK's rise (CMPCLK rises at ~500.3 ns)
# The fixture's edges after the decision (PH2's fall, the track phase's start, CMPCLK's fall) moved
# this much later (benches/core_fixture.spice, t_late): in the monitor they wait for the decision
# (DONE), which near the threshold takes longer than at the fixture's large-input timing. With them
# at the monitor's large-input times, the comparator at ss_cold had not decided near its threshold
# when CMPCLK fell (outputs at 0.1 V; the model bench at ss_cold before this, doc/failures.md).
T_LATE = 100e-9
ALTER_AT = 700e-9                # sources changed this long after CLK's rise (mid-track)
# CMPCLK's fall after CLK's rise in the monitor, ns (benches/core_fixture.spice, t_cmp_f): the
# decision is read 1 ns before it
CMP_FALL = {1.62: 527.837, 1.80: 511.506, 1.98: 507.557}
TCLK0 = 0.25e-6
TCLK = 1e-6
EDGE = 0.5e-9                    # the fixture's CLK reference: its 50 % point is at tclk0 + 0.5 ns


def cmp_fall(vdd):
    """The fixture's CMPCLK fall after CLK's rise (s), by the fixture's own rule: the nearest corner's
    supply (its tables are keyed on vdd < 1.71, < 1.89, else)."""
    key = 1.62 if vdd < 1.71 else (1.80 if vdd < 1.89 else 1.98)
    return CMP_FALL[key] * 1e-9


class Core:
    """The drawn core in its fixture, one decision a cycle; every cycle is recorded."""

    WARM = 2    # cycles from power-up before the first recorded one

    def __init__(self, cycles, code=0, vmon=V_LOW):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.code, self.hys, self.vmon, self.vref = code, 0, vmon, VREF
        self.records = []
        deck = ngspice.deck("model: the drawn core in place", f"VVMON vmon_s 0 DC {vmon}",
                            {"trim_code": code, "hys": 0, "t_late": T_LATE * 1e9},
                            TCLK0 + (cycles + self.WARM + 1) * TCLK, step="10n", fixture="core_fixture.spice",
                            saves=("v(xdut.x)", "v(xdut.y)", "v(outp)", "v(outn)"))
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
        self.sim = ngspice.Session(deck, folder)
        self.read_decision = cmp_fall(self.vdd) + T_LATE - 1e-9
        self.k = self.WARM
        self.sim.run_until(self.rise(self.k - 1) + ALTER_AT)

    def rise(self, k):
        return TCLK0 + EDGE + k * TCLK

    def set(self, vmon=None, code=None, hys=None, vref=None):
        """Change the inputs now; they act from the next sample (mid-track)."""
        if vmon is not None:
            self.sim.alter("vvmon", vmon)
            self.vmon = vmon
        if vref is not None:
            self.sim.alter("vvref", vref)
            self.vref = vref
        if code is not None:
            for k in range(6):
                bit = (code >> k) & 1
                self.sim.alter(f"vt{k}", self.vdd * bit)
                self.sim.alter(f"vtb{k}", self.vdd * (1 - bit))
            self.code = code
        if hys is not None:
            self.sim.alter("vth", self.vdd * hys)
            self.sim.alter("vtbh", self.vdd * (1 - hys))
            self.hys = hys

    def cycle(self, **inputs):
        """One cycle: the inputs set now (mid-track), the sample at the next rising edge, X - Y read
        before the decision, the decision read before CMPCLK falls. Returns the record."""
        self.set(**inputs)
        self.sim.run_until(self.rise(self.k) + READ_XY)
        x, y = self.sim.last("v(xdut.x)"), self.sim.last("v(xdut.y)")
        self.sim.run_until(self.rise(self.k) + self.read_decision)
        outp, outn = self.sim.last("v(outp)"), self.sim.last("v(outn)")
        self.sim.run_until(self.rise(self.k) + ALTER_AT)
        decided = abs(outp - outn) > 0.5 * self.vdd
        record = {"k": self.k, "vmon": self.vmon, "vref": self.vref, "code": self.code, "hys": self.hys,
                  "xy": x - y, "flag": outp > outn, "decided": decided}
        self.records.append(record)
        self.sim.log.write(f"# core cycle {self.k}: vmon {self.vmon:.6f} V, vref {self.vref:.4f} V, code {self.code}, "
                           f"hys {self.hys}, X - Y {1e3 * (x - y):+.4f} mV, OUTP {outp:.3f} V, OUTN {outn:.3f} V\n")
        self.k += 1
        return record

    def step(self, vmon, code=None, hyst=None):
        """A search step (moire.search): FLAG as the comparator decides this cycle."""
        return self.cycle(vmon=vmon, code=code, hys=hyst)["flag"]


def weights(core):
    """The charge steps on X: one cycle each, against the base cycle (code 0, HYS 0, V_LOW, VREF 0.6).
    Returns the weights (w = C / C_tot) and the base cycles' spread (V)."""
    base = [core.cycle(vmon=V_LOW, code=0, hys=0, vref=VREF)["xy"]]
    high = core.cycle(vmon=V_HIGH)["xy"]
    core.cycle(vmon=V_LOW)
    ref = core.cycle(vref=VREF + VREF_STEP)["xy"]
    base.append(core.cycle(vref=VREF)["xy"])
    bit = []
    for k in range(6):
        bit.append(core.cycle(code=1 << k)["xy"])
    hys = core.cycle(code=0, hys=1)["xy"]
    base.append(core.cycle(hys=0)["xy"])
    b = float(np.mean(base))
    w = {"W_S": -(high - base[0]) / (V_HIGH - V_LOW),
         "W_R": (ref - base[1]) / VREF_STEP}
    for k in range(6):
        w[f"W_B{k}"] = (bit[k] - b) / VREF
    w["W_H"] = (hys - b) / VREF
    for name, value in w.items():
        if not 0 < value < 1:
            raise ngspice.SimulationError(f"the weight {name} = {value:.6g} is not between 0 and 1")
    return w, max(base) - min(base)


def reference_weight(w, code, hys):
    return (w["W_R"] + sum(((code >> k) & 1) * w[f"W_B{k}"] for k in range(6)) + hys * w["W_H"])


def threshold(records, code):
    """The comparator's threshold in place at this code: the middle of X - Y of the closest pair of
    cycles that decided 1 (X - Y above it) and 0 (below). Fails if the cycles don't bracket it."""
    ones = [r["xy"] for r in records if r["code"] == code and r["hys"] == 0 and r["flag"]]
    zeros = [r["xy"] for r in records if r["code"] == code and r["hys"] == 0 and not r["flag"]]
    if not ones or not zeros:
        raise search.SearchError(f"code {code}: the cycles did not decide both ways")
    low, high = max(zeros), min(ones)
    if low > high:
        raise search.SearchError(f"code {code}: a decision of 0 at X - Y = {low * 1e3:.4f} mV lies above one of 1 "
                                 f"at {high * 1e3:.4f} mV: the comparator did not decide by X - Y alone")
    return (low + high) / 2, high - low


def pedestal(records, w):
    """X - Y less the weights' charge equation, over every cycle at VREF 0.6 V, as a line in VMON.
    Returns (PED_0, PED_V, rms of the residuals)."""
    rows = [r for r in records if abs(r["vref"] - VREF) < 1e-9]
    v = np.array([r["vmon"] for r in rows])
    ped = np.array([r["xy"] - (-w["W_S"] * r["vmon"] + reference_weight(w, r["code"], r["hys"]) * VREF)
                    for r in rows])
    if len(rows) < 3 or np.ptp(v) < 0.05:
        raise search.SearchError("too few cycles, or too narrow a span of VMON, to fit the pedestal")
    slope, intercept = np.polyfit(v, ped, 1)
    residual = ped - (intercept + slope * v)
    return float(intercept), float(slope), float(np.sqrt(np.mean(residual ** 2)))


def model_trip_nominal(w, ped0, pedv, vos, code):
    """T from the charge equation: -W_S T + W_on VREF + PED_0 + PED_V T = threshold."""
    return (reference_weight(w, code, 0) * VREF + ped0 - vos) / (w["W_S"] - pedv)


def params_svh(params):
    """The model's parameters as a `define for the instance (model_params.svh)."""
    body = ", ".join(f".{name}({value:.12g})" for name, value in params.items())
    return ("// GENERATED by moire/model.py (the model bench) from block simulations of the drawn core.\n"
            f"`define MODEL_PARAMS #({body})\n")


def run_model(params, folder):
    """The model's T at every code, from Icarus (model/trip_tb.sv). Returns a list of 64 volts."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text(params_svh(params))
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ngspice.SimulationError(f"{tool} is not on PATH")
    compiled = folder / "trip_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(compiled),
                            str(ROOT / "model" / "monitor.sv"), str(ROOT / "model" / "trip_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ngspice.SimulationError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / "trip_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ngspice.SimulationError(f"vvp failed (exit {run.returncode}): {run.stderr.strip()}")
    return parse_trips(run.stdout)


def parse_trips(text):
    """The tb's lines `trip CODE VOLTS`: exactly one for each code 0..63, each a finite number."""
    trips = {}
    for line in text.splitlines():
        if not line.startswith("trip "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise ngspice.SimulationError(f"unparsed line from the model's bench: {line!r}")
        code, volts = int(parts[1]), float(parts[2])
        if not 0 <= code <= 63 or code in trips or not math.isfinite(volts):
            raise ngspice.SimulationError(f"bad or repeated trip line from the model's bench: {line!r}")
        trips[code] = volts
    if sorted(trips) != list(range(64)):
        raise ngspice.SimulationError(f"the model's bench gave trips for {len(trips)} of 64 codes")
    return [trips[c] for c in range(64)]


def steps_in_lsb(trips):
    """Each code step over the mean step (LSB = (T(63) - T(0)) / 63)."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (64,):
        raise ValueError(f"64 trip points are needed, got {trips.shape}")
    lsb = (trips[-1] - trips[0]) / 63
    if not lsb > 0:
        raise ValueError(f"the trip falls with the code: LSB {lsb:.6g} V")
    return np.diff(trips) / lsb, lsb


def run():
    say = bench.say
    nominal = [bench.trip_nominal(c) for c in OFFSET_CODES]
    per_search = bench.T_NEAR_STEPS + 2 + bench.T_WIDE[1] + 2
    core = Core(cycles=14 + len(OFFSET_CODES) * per_search + 6)
    w, spread = weights(core)
    # the thresholds: each search centred on the weights' trip point with no pedestal or offset
    for code, centre in zip(OFFSET_CODES, nominal):
        guess = model_trip_nominal(w, 0.0, 0.0, 0.0, code)
        core.set(code=code, hys=0)
        search.find_trip(core.step, guess - bench.T_NEAR, guess + bench.T_NEAR, bench.T_NEAR_STEPS,
                         wider=(guess - bench.T_WIDE[0], guess + bench.T_WIDE[0], bench.T_WIDE[1]))
    ped0, pedv, ped_rms = pedestal(core.records, w)
    found = {code: threshold(core.records, code) for code in OFFSET_CODES}
    (c1, (v1, _)), (c2, (v2, _)) = sorted(found.items())
    vos_c = (v2 - v1) / (c2 - c1)
    vos_0 = v1 - c1 * vos_c
    undecided = sum(not r["decided"] for r in core.records)
    core_cycles = core.k
    write_records(core.records, pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model")) / "core_cycles.csv")

    # the whole monitor in the same session: T at codes 0, 32, 63
    mon = bench.Monitor("model: the whole monitor's trip points at codes 0, 32, 63", code=0, hyst=0,
                        cycles=bench.WARM + len(AGREEMENT_CODES) * per_search + 5, session=core.sim)
    transistor = {code: mon.trip(code) for code in AGREEMENT_CODES}

    params = dict(w)
    params.update({"PED_0": ped0, "PED_V": pedv, "VOS_0": vos_0, "VOS_C": vos_c})
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    trips = run_model(params, folder)
    write_transfer(trips, folder / "transfer.csv")
    steps, lsb = steps_in_lsb(trips)

    for name, value in w.items():
        say(name.lower(), value)
    say("w_parasitic", 1 - sum(w.values()))
    say("pedestal_mv", (ped0 + pedv * 1.2) * 1e3)
    say("pedestal_per_v", pedv)
    say("pedestal_fit_rms_uv", ped_rms * 1e6)
    say("base_spread_uv", spread * 1e6)
    for code, (vos, width) in sorted(found.items()):
        say(f"threshold_uv_code{code}", vos * 1e6)
        say(f"threshold_bracket_uv_code{code}", width * 1e6)
    say("undecided_cycles", undecided)
    say("core_cycles", core_cycles)
    for k in range(6):
        say(f"step_mv_bit{k}", w[f"W_B{k}"] * VREF / (w["W_S"] - pedv) * 1e3)
    say("window_mv_model", w["W_H"] * VREF / (w["W_S"] - pedv) * 1e3)
    say("lsb_mv", lsb * 1e3)
    worst = 0.0
    for code in AGREEMENT_CODES:
        say(f"trip_mv_code{code}", transistor[code] * 1e3)
        say(f"trip_model_mv_code{code}", trips[code] * 1e3)
        worst = max(worst, abs(trips[code] - transistor[code]))
    say("trip_agreement_mv", worst * 1e3)
    say("min_step_lsb", float(np.min(steps)))
    say("trim_dnl_lsb", float(np.max(np.abs(steps - 1))))


def write_records(records, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)


def write_transfer(trips, path):
    """The model's trip point at each code, with the run's corner (make transfer gathers these)."""
    corner = {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in ("corner", "process", "vdd", "temp")}
    with open(path, "w", newline="") as handle:
        handle.write("# the model's trip point at each code (moire/model.py, model/trip_tb.sv); "
                     + ", ".join(f"{k} {v}" for k, v in corner.items()) + "\n")
        writer = csv.writer(handle)
        writer.writerow(["code", "trip_v"])
        for code, volts in enumerate(trips):
            writer.writerow([code, f"{volts:.7f}"])


def main(argv):
    if argv != ["run"]:
        print("usage: python3 -m moire.model run", file=sys.stderr)
        return 2
    try:
        run()
    except (ngspice.SimulationError, search.SearchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
