"""Command benches that search"""

import math
import os
import pathlib
import sys
import time

from . import ngspice, search

TCLK0 = 0.25e-6
READ_AFTER = 200e-9          # FLAG is read, and VMON changed, this long after a decision
# Searches start from a bracket where the answer is known to lie and fall back on a wider one
# (moire.search: an end is tried only when the search never left it). Every bracket ends finer
# than the 0.2 mV the architecture asks of T and R. Known to lie: T within 20 mV of the array's
# ideal ratio at any code and corner (on the drawn core's extraction -6 to -3 mV at codes 0, 32 and
# 63 in the CI run of 1519f14, the untrimmed mismatch sigma 6 mV), R 15 to 41 mV above T (the window's
# limits are 20 and 40 mV), a trimmed T within 6.4 mV of 1.20 V (at most 5.5 mV off over all 140
# trim runs on the drawn core's extraction, the CI runs of 1519f14 and 0459f7c; the wide retry below
# covers the 12 mV drift budget of "Budgets" and one LSB of quantisation).
T_NEAR, T_NEAR_STEPS = 0.02048, 8      # T_nominal +/- 20.48 mV in 8 halvings: 0.16 mV
T_WIDE = (0.08192, 10)                 # then +/- 81.92 mV in 10 halvings: 0.16 mV
R_NEAR = (0.0152, 0.0408, 7)           # release: T + 15.2 .. 40.8 mV in 7 halvings: 0.2 mV
R_WIDE = (0.0, 0.080, 9)               # then T .. T + 80 mV in 9 halvings: 0.16 mV
TRIMMED_NEAR, TRIMMED_STEPS = 0.0064, 6  # a trimmed part: 1.20 V +/- 6.4 mV in 6 halvings: 0.2 mV
TRIMMED_WIDE = (0.04096, 9)            # then +/- 40.96 mV in 9 halvings: 0.16 mV
# The vref bench's further searches: at codes 0 and 63 about the ideal trip point moved by code
# 32's offset (the offsets of the three codes lay within 3 mV of each other on the extraction), and
# through 10 kOhm about the same code's T through 1 kOhm (the row allows 2 mV of shift).
CODE_NEAR, CODE_STEPS = 0.00512, 6     # +/- 5.12 mV in 6 halvings: 0.16 mV
SHIFT_NEAR, SHIFT_STEPS = 0.00256, 5   # +/- 2.56 mV in 5 halvings: 0.16 mV
WARM = 1                     # cycles from power-up before the first step: vref at ss_cold and ff_hot
                             # gave the same T with 1 as with 2 (within one 0.16 mV search step)
# Cycles 60 mV below T before each step of a release search. One would set FLAG, but R depends on
# this history: with one, the noise bench's R at tt read 1225.8 mV, against 1224.4 with two.
R_ENTRY = 2
TRIM_VDD, TRIM_TEMP = 1.80, 27.0       # the tester trims at 1.80 V and 27 C
# The largest time step. Only the quiet half-cycles, where nothing switches, take steps this long:
# the clock's edges are breakpoints, and within 40 ns of each the step is under 1 ns. Against the
# 10 ns of the transient's print step it gave the same codes and trip points within one search
# step (trim at tt and ss_cold, hyst at tt and ss_cold), with about 9 % fewer time points a cycle.
QUIET_TMAX = "50n"


def trip_nominal(code):
    """The array's ideal trip point, 0.6 V x (304 + code) / 168."""
    return 0.6 * (304 + code) / 168


def bits(code, vdd):
    return {f"vtrim{k}": vdd * ((code >> k) & 1) for k in range(6)}


def given_code():
    """The trim code that signoff sets for this run (an `at` of its row), or None."""
    value = ngspice.signoff_header()[2].get("trim_code")
    if value is None:
        return None
    try:
        code = float(value)
    except ValueError:
        raise ngspice.SimulationError(f"signoff's trim_code is {value!r}, not a number") from None
    if code != int(code) or not 0 <= code <= 63:
        raise ngspice.SimulationError(f"signoff's trim_code is {value}, not a code from 0 to 63")
    return int(code)


def codes_to_run(sweep):
    """The codes a bench measures: signoff's trim_code alone where it sets one, else its own sweep."""
    code = given_code()
    return (code,) if code is not None else tuple(sweep)


class Monitor:
    """The monitor in its fixture, stepped one decision at a time, at signoff's supply and
    temperature unless `condition` (vdd, temp) sets others for the first transient."""

    def __init__(self, title, tclk=1e-6, code=32, hyst=1, vmon=1.5, body="", cycles=400, ringing=None, ramp=False,
                 saves=("v(flag)",), session=None, tmax=None, condition=None):
        self.vdd, self.temp, given = ngspice.signoff_header()
        self.tclk, self.k, self.code, self.hyst, self.sim_vmon = tclk, 0, code, hyst, vmon
        self.tmax = tmax
        self.began = time.monotonic()
        params = {"hyst_en": hyst, "tclk": f"{tclk:.9e}", "tclk0": f"{TCLK0:.9e}",
                  "ring_td": f"{ringing:.9e}" if ringing else 1}
        if "trim_code" not in given:
            params["trim_code"] = code
        elif given_code() != code:
            raise ngspice.SimulationError(f"the bench starts at code {code}, and signoff sets trim_code {given['trim_code']}")
        if ramp:  # VMON = VVMON + a fall at 1 V/ms from the time VRAMP_T0 holds (1 s: never)
            body = (f"VVMON vmon_d 0 DC {vmon}\nBVMON_RAMP vmon_s vmon_d V = -1e3 * max(0, time - v(ramp_t0))\n"
                    f"VRAMP_T0 ramp_t0 0 DC 1\n{body}")
        else:
            body = f"VVMON vmon_s 0 DC {vmon}\n{body}"
        deck = ngspice.deck(title, body, params, TCLK0 + cycles * tclk, step="10n", saves=saves, tmax=tmax)
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
        if session is None:
            self.sim = ngspice.Session(deck, folder)
        else:
            self.sim = session
            session.load(deck)
        if condition is not None:
            self.supply(*condition)
        self.sim.run_until(self.fall(WARM - 1) + READ_AFTER)
        self.k = WARM

    def supply(self, vdd, temp):
        """Set the supply, the drivers' levels and the temperature for the next transient."""
        self.vdd = vdd
        self.sim.alter("vvdd", vdd)
        self.sim.command(f"alter @vclk[pulse] = [ 0 {vdd:.9g} {TCLK0:.9e} 1e-09 1e-09 {self.tclk / 2 - 1e-9:.9e} "
                         f"{self.tclk:.9e} ]")
        for name, value in bits(self.code, vdd).items():
            self.sim.alter(name, value)
        self.sim.alter("vhyst", vdd * self.hyst)
        self.sim.command(f"set temp = {temp:.9g}")

    def restart(self, vdd, temp, cycles, code=None, hyst=None, vmon=None):
        """A new transient of the same load, from its operating point, at another supply and
        temperature. Nothing is parsed again: each device keeps its mismatch draw."""
        self.code = self.code if code is None else code
        self.hyst = self.hyst if hyst is None else hyst
        if vmon is not None:
            self.sim.alter("vvmon", vmon)
            self.sim_vmon = vmon
        self.supply(vdd, temp)
        self.sim.again(TCLK0 + cycles * self.tclk, step="10n", tmax=self.tmax)
        self.began = time.monotonic()
        self.sim.run_until(self.fall(WARM - 1) + READ_AFTER)
        self.k = WARM

    def rise(self, k):
        return TCLK0 + k * self.tclk

    def fall(self, k):
        return self.rise(k) + self.tclk / 2

    def flag(self):
        value = self.sim.last("v(flag)")
        if 0.1 * self.vdd < value < 0.9 * self.vdd:
            raise ngspice.SimulationError(f"FLAG is {value:.3f} V at {self.sim.time:.4g} s: neither 0 nor 1")
        return value > self.vdd / 2

    def set(self, vmon=None, hyst=None, source_values=None):
        """Change VMON, HYST_EN or other sources now (mid-track)."""
        if vmon is not None:
            self.sim.alter("vvmon", vmon)
            self.sim_vmon = vmon
        if hyst is not None:
            self.sim.alter("vhyst", self.vdd * hyst)
            self.hyst = hyst
        for name, value in (source_values or {}).items():
            self.sim.alter(name, value)

    def step(self, vmon, code=None, hyst=None):
        """One decision: VMON (and HYST_EN) now, TRIM at the next rising edge; FLAG after the decision."""
        self.set(vmon, hyst)
        if code is not None and code != self.code:
            self.sim.run_until(self.rise(self.k))
            for name, value in bits(code, self.vdd).items():
                self.sim.alter(name, value)
            self.code = code
        self.sim.run_until(self.fall(self.k) + READ_AFTER)
        self.k += 1
        flag = self.flag()
        self.sim.log.write(f"# step {self.k - 1}: vmon {self.sim_vmon:.6f} V, code {self.code}, flag {int(flag)}, "
                           f"{time.monotonic() - self.began:.1f} s\n")
        self.sim.log.flush()
        return flag

    def resync(self):
        """After a free run, stop at the next read point, 200 ns after a decision."""
        k = 0
        while self.fall(k) + READ_AFTER <= self.sim.time:
            k += 1
        self.sim.run_until(self.fall(k) + READ_AFTER)
        self.k = k + 1

    def hold(self, vmon, cycles, hyst=None):
        return [self.step(vmon, hyst=hyst) for _ in range(cycles)]

    def set_code(self, code):
        """A new code, applied now (mid-track), for searches at one code."""
        for name, value in bits(code, self.vdd).items():
            self.sim.alter(name, value)
        self.code = code

    def trip(self, code, centre=None, near=T_NEAR, steps=T_NEAR_STEPS, wide=T_WIDE):
        """T at this code, searched about `centre` (default: the array's ideal trip point)."""
        self.set_code(code)
        centre = trip_nominal(code) if centre is None else centre
        return search.find_trip(self.step, centre - near, centre + near, steps,
                                wider=(centre - wide[0], centre + wide[0], wide[1]))

    def release(self, trip):
        return search.find_release(self.step, trip, *R_NEAR, entry=R_ENTRY, wider=R_WIDE)


def say(name, value):
    if value is None or not math.isfinite(value):
        raise ngspice.SimulationError(f"{name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


# ---- the benches -----------------------------------------------------------------------------

def vref(source_low=1e3, source_high=10e3):
    """HYST_EN = 0, codes 32, 0 and 63: the trip point T of each with VREF through 1 kOhm, then, in
    the same run, through 10 kOhm (the largest source the port allows, architecture "Ports"); the
    shift in T at each code, and the largest by magnitude (own row vref_source, review B1 and R9).
    The source changes mid-track, two cycles before the first search through 10 kOhm."""
    codes = codes_to_run((32, 0, 63))
    searches = T_WIDE[1] + T_NEAR_STEPS + 2 + (len(codes) - 1) * (T_WIDE[1] + CODE_STEPS + 2)
    mon = Monitor("vref: trip points through 1 kOhm and 10 kOhm of reference source", code=codes[0], hyst=0,
                  tmax=QUIET_TMAX, cycles=WARM + searches + 2 + len(codes) * (T_WIDE[1] + SHIFT_STEPS + 2) + 5)

    # through 1 kOhm: the first code's offset centres the others
    mon.sim.command(f"alter rvref = {source_low:g}")
    low = {codes[0]: mon.trip(codes[0])}
    offset = low[codes[0]] - trip_nominal(codes[0])
    for code in codes[1:]:
        low[code] = mon.trip(code, centre=trip_nominal(code) + offset, near=CODE_NEAR, steps=CODE_STEPS)

    # through 10 kOhm, from the last code back
    mon.sim.command(f"alter rvref = {source_high:g}")
    mon.hold(low[codes[-1]] + 0.040, 2, hyst=0)
    high = {code: mon.trip(code, centre=low[code], near=SHIFT_NEAR, steps=SHIFT_STEPS) for code in reversed(codes)}

    for code in sorted(codes):
        say(f"trip_mv_1k_code{code}", low[code] * 1e3)
        say(f"trip_mv_10k_code{code}", high[code] * 1e3)
        say(f"trip_shift_mv_code{code}", (high[code] - low[code]) * 1e3)
    say("trip_shift_mv", search.largest_magnitude([high[code] - low[code] for code in codes]) * 1e3)


def hyst():
    """Trip point T and release point R at codes 0, 32 and 63 (or at signoff's trim_code alone);
    the window R - T of each."""
    codes = codes_to_run((0, 32, 63))
    per_code = T_WIDE[1] + T_NEAR_STEPS + 2 + (R_ENTRY + 1) * (R_NEAR[2] + R_WIDE[2] + 2)
    mon = Monitor("hyst: trip and release points", code=codes[0], cycles=WARM + len(codes) * per_code + 5,
                  tmax=QUIET_TMAX)
    for code in codes:
        trip = mon.trip(code)
        release = mon.release(trip)
        say(f"trip_mv_code{code}", trip * 1e3)
        say(f"release_mv_code{code}", release * 1e3)
        say("window_mv", (release - trip) * 1e3)


def trim():
    """One mismatch sample: trimmed at 1.80 V, 27 C on the run's process, then its trip point at
    the run's supply and temperature with that code, in a second transient of the same load. At
    1.80 V and 27 C the untrimmed trip point (code 32) is found first, and one transient serves."""
    if given_code() is not None:
        raise ngspice.SimulationError("trim chooses its own codes: signoff must not set trim_code for it")
    vdd, temp, _ = ngspice.signoff_header()
    at_trim = abs(vdd - TRIM_VDD) < 1e-9 and abs(temp - TRIM_TEMP) < 1e-9
    mon = Monitor(f"trim: search at {TRIM_VDD:g} V, {TRIM_TEMP:g} C, then the trip point at {vdd:g} V, {temp:g} C",
                  code=32, hyst=0, vmon=1.2, cycles=WARM + 2 * (T_WIDE[1] + T_NEAR_STEPS + 2) + 6 + 5, tmax=QUIET_TMAX,
                  condition=None if at_trim else (TRIM_VDD, TRIM_TEMP))
    if at_trim:
        say("untrimmed_trip_mv", mon.trip(32) * 1e3)
    code = search.trim_search(mon.step)
    say("trim_code", code)
    if not at_trim:
        mon.restart(vdd, temp, cycles=WARM + TRIMMED_STEPS + TRIMMED_WIDE[1] + 2 + 5, code=code, hyst=0, vmon=1.2)
    trip = mon.trip(code, centre=1.20, near=TRIMMED_NEAR, steps=TRIMMED_STEPS, wide=TRIMMED_WIDE)
    say("trip_mv", trip * 1e3)
    say("trip_error_mv", abs(trip - 1.20) * 1e3)


def latency(phases=4, above=0.004, limit_cycles=4):
    """Code 32 (or signoff's trim_code), HYST_EN = 1. T first; then, at four phases of the clock,
    VMON one cycle at T + 50 mV (FLAG = 0), then from T + 4 mV falling at 1 V/ms through T; the
    delay from VMON = T to FLAG's rise. Starting the 1 V/ms fall 4 mV above T (not 50 mV) saves 46
    cycles a phase: every decision above T reads FLAG = 0 either way, and the last four samples
    before T see the fall itself. The run goes on one cycle at a time after the crossing and stops
    at the first cycle in which FLAG has risen."""
    slope = 1e3  # 1 V/ms
    (code,) = codes_to_run((32,))
    cycles = WARM + T_WIDE[1] + T_NEAR_STEPS + 2 + phases * (1 + int(above / slope / 1e-6) + limit_cycles + 2) + 5
    mon = Monitor("latency: FLAG delay from a 1 V/ms fall through T", code=code, hyst=0, cycles=cycles, ramp=True,
                  tmax=QUIET_TMAX)
    trip = mon.trip(code)
    say("trip_mv", trip * 1e3)
    delays = []
    for phase in range(phases):
        if mon.hold(trip + 0.050, 1, hyst=1)[-1]:
            raise search.SearchError("FLAG did not clear at T + 50 mV")
        k = mon.k + int(round(above / slope / mon.tclk))
        crossing = mon.rise(k) - 5e-9 + phase * mon.tclk / 4
        mon.set(vmon=trip + above, source_values={"vramp_t0": crossing - above / slope})
        rises = []
        for n in range(1, limit_cycles + 1):
            mon.sim.run_until(crossing + n * mon.tclk)
            time, flag = mon.sim.vector("time"), mon.sim.vector("v(flag)")
            rises = [t for t, v in zip(time, flag) if t > crossing - 2 * mon.tclk and v > mon.vdd / 2]
            if rises:
                break
        if not rises:
            raise search.SearchError(f"FLAG did not rise within {limit_cycles} cycles of the crossing")
        delay = rises[0] - crossing
        if delay < 0:
            raise search.SearchError(f"FLAG rose {-delay * 1e9:.0f} ns before VMON reached T")
        say(f"flag_delay_us_phase{phase}", delay * 1e6)
        delays.append(delay)
        mon.set(source_values={"vramp_t0": 1})
        mon.resync()
    say("flag_delay_us", search.latest(delays) * 1e6)


def noise(vss_sign=1, runs="abcd", cycles_a_run=20, margin=0.015, noise_at_x=None):
    """Code 32 (or signoff's trim_code). T, and R where runs C or D are made, first, with quiet
    supplies; then the ringing (150 mVpp on VDD, 50 mVpp on VSS, 100 MHz, 1 ns edges) starts and
    stays. Runs of 20 cycles (architecture, "Active trip point"): A: FLAG 0, VMON = T + 15 mV, 20
    safe decisions; B: HYST_EN = 0, VMON = T - 15 mV, 20 unsafe; C: FLAG 1 (entered from below),
    VMON = R - 15 mV, 20 unsafe; D: FLAG 1, VMON = R + 15 mV, the first decision releases and 19
    stay safe. VSS rings in phase with VDD (vss_sign = 1, bench `noise`) or in antiphase (-1, bench
    `noise_antiphase`; review case: a current pulse of the shared logic moves them apart). The clock
    runs at 1 MHz x (1 - 1/2000), so each edge meets every phase of the ringing in 0.5 ns steps
    over 20 cycles. ngspice's transient is noiseless: a seeded trrandom source coupled onto X adds
    the estimated thermal noise (an estimate, see doc/noise.md)."""
    if runs not in ("abcd", "ab", "cd"):
        raise search.SearchError(f"runs {runs!r}: abcd, ab or cd (D follows C, which leaves FLAG at 1)")
    phase = "inphase" if vss_sign > 0 else "antiphase"
    (code,) = codes_to_run((32,))
    needs_release = bool(set(runs) & set("cd"))
    sigma_x = NOISE_AT_X if noise_at_x is None else noise_at_x
    c_x, c_couple = 1.6e-12, 1e-15
    step_sigma = sigma_x * c_x / (c_couple * math.sqrt(2))  # X moves by c/C_X times the step of two draws
    tclk = 1e-6 / (1 - 1 / 2000)
    # Integration: the ringing's 1 ns edges hold the time step under 1 ns in every ringing cycle,
    # so this bench takes the default trtol (7) in place of the configuration's, and bounds the step
    # at 2 ns for the quiet cycles: on the ramp deck at ss_cold a 2 ns bound alone kept the latches
    # from flipping (doc/failures.md, "Latches flipped by the integrator").
    body = (f"CNOISE xdut.xcore.x noise_x {c_couple:g}\n"
            f"VNOISE noise_x 0 DC 0 TRRANDOM(2 {tclk:.9e} {TCLK0 + tclk / 4:.9e} {step_sigma:.6g} 0)\n"
            f".option trtol=7\n")
    # the cycles that find T (and R) when both lie in their near brackets; a wider retry takes more,
    # and the ringing source (started at this count to spare the quiet search its sub-ns steps,
    # enabled only at the first run) is then running, silenced, through the retry's last cycles
    quiet = WARM + T_NEAR_STEPS + (R_ENTRY + 1) * R_NEAR[2] * needs_release
    retries = (T_WIDE[1] + 1) + (R_ENTRY + 1) * (R_WIDE[2] + 1) * needs_release
    cycles = quiet + retries + 2 * len(runs) + cycles_a_run * len(runs) + 5
    # The ringing source starts mid-track of the first ringing cycle: before it, its edges would hold
    # the quiet search to sub-ns time steps for nothing.
    mon = Monitor(f"noise: decisions under supply ringing, VSS {phase}", tclk=tclk, code=code, hyst=0,
                  cycles=cycles, body=body, ringing=TCLK0 + (quiet - 0.5) * tclk, tmax="2n")
    trip = mon.trip(code)
    say("trip_mv", trip * 1e3)
    release = None
    if needs_release:
        release = mon.release(trip)
        say("release_mv", release * 1e3)
    if mon.k < quiet:
        raise search.SearchError(f"the quiet searches took {mon.k} cycles, fewer than {quiet}: the ringing would start late")

    # one entry cycle before A and before C, under the ringing
    mon.set(source_values={"vring_en": 1, "vss_phase": vss_sign})
    wrong = {}
    for run in runs:
        if run == "a":
            if mon.hold(trip + 0.080, 1, hyst=1)[-1]:
                raise search.SearchError("FLAG did not clear at T + 80 mV before run A")
            wrong["a"] = sum(mon.hold(trip + margin, cycles_a_run, hyst=1))
        elif run == "b":
            wrong["b"] = sum(not flag for flag in mon.hold(trip - margin, cycles_a_run, hyst=0))
        elif run == "c":
            if not mon.hold(trip - 0.060, 1, hyst=1)[-1]:
                raise search.SearchError("FLAG did not set at T - 60 mV before run C")
            wrong["c"] = sum(not flag for flag in mon.hold(release - margin, cycles_a_run, hyst=1))
        else:
            wrong["d"] = sum(mon.hold(release + margin, cycles_a_run, hyst=1))
    for run, count in wrong.items():
        say(f"false_{run}_{phase}", count)
    say("false_decisions", sum(wrong.values()))


def noise_antiphase():
    """The noise runs with VSS ringing in antiphase with VDD (own row noise_antiphase): runs A and B
    where signoff sets noise_pair = 1, C and D where it sets 2, all four where it sets neither."""
    pair = ngspice.signoff_header()[2].get("noise_pair")
    runs = {None: "abcd", "1": "ab", "2": "cd"}.get(pair if pair is None else pair.removesuffix(".0"))
    if runs is None:
        raise search.SearchError(f"noise_pair is {pair!r}: 1 (runs A and B) or 2 (runs C and D)")
    noise(vss_sign=-1, runs=runs)


# Input-referred thermal noise at X, rms, an ESTIMATE (doc/noise.md, "Noise estimate"): the
# StrongARM's from .noise over its integration window (benches/blocks/strongarm_noise.sp) and kT/C
# of X and Y, summed as variances, at ff_hot, the worst of the three corners (225 uV; tt 175 uV,
# ss_cold 135 uV). The worst corner's figure is used at every corner.
NOISE_AT_X = 2.25e-4


def main(argv):
    benches = {"hyst": hyst, "trim": trim, "latency": latency, "noise": noise, "noise_antiphase": noise_antiphase,
               "vref": vref}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m moire.bench {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    try:
        benches[argv[0]]()
    except (ngspice.SimulationError, search.SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
