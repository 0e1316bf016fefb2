"""make demo: the monitor at typical (tt, 1.80 V, 27 C) through the slow VMON ramp of
benches/ramp.sp at codes 0, 32 and 63, one ngspice run a code (three in parallel), each in its own
folder under build/demo/. Prints each code's trip and release points and whether the cycle is
clean (FLAG rises once on the fall, falls once on the rise), and writes build/demo/ramp.png.

This runs the same deck as the `ramp` bench, outside signoff: it is a demonstration, not a sign-off.
"""

import concurrent.futures
import pathlib
import sys
import time as time_module

import numpy as np

from . import ngspice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = (0, 32, 63)


def run_code(code):
    began = time_module.monotonic()
    cycles = waves.RAMP_START + 2 * round((waves.RAMP_ABOVE + waves.RAMP_BELOW) / waves.RAMP_SLOPE) + 2
    print(f"code {code}: ngspice started ({cycles} clock cycles of the whole monitor)", flush=True)
    header, vdd = ngspice.local_header()
    deck = (f"* demo: benches/ramp.sp at tt, code {code}\n{header}"
            f'.include "{ROOT / "benches" / "ramp.sp"}"\n.param trim_code={code}\n.end\n')
    folder = ROOT / "build" / "demo" / f"code{code}"
    ngspice.run_batch(deck, folder, "ramp")
    data = waves.read(folder / "ramp.txt", ["flag", "vmon"])
    time, flag = data["flag"]
    vmon = data["vmon"][1]
    fall_cycles = round((waves.RAMP_ABOVE + waves.RAMP_BELOW) / waves.RAMP_SLOPE)
    start = waves.TCLK0 + waves.RAMP_START * waves.TCLK
    turn = waves.TCLK0 + (waves.RAMP_START + fall_cycles) * waves.TCLK
    ok, trip, release = waves.ramp_cycle(time, flag, vmon, vdd, start=start, turn=turn)
    print(f"code {code}: done in {time_module.monotonic() - began:.0f} s", flush=True)
    return code, ok, trip, release, (time, flag, vmon), vdd


def main():
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        results = list(pool.map(run_code, CODES))
    print("code  nominal_v  trip_v   release_v  window_mv  cycle_ok   (tt, 1.80 V, 27 C, extracted core)")
    for code, ok, trip, release, _, _ in results:
        nominal = 0.6 * (304 + code) / 168
        print(f"{code:4d}  {nominal:.4f}     {trip:.4f}   {release:.4f}     {(release - trip) * 1e3:6.1f}     {ok}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(len(results), 1, figsize=(7, 2.2 * len(results)), sharex=True)
    for axis, (code, ok, trip, release, (time, flag, vmon), vdd) in zip(axes, results):
        # VMON at each sample (1 ns before CLK's rising edge): the pin itself dips for a few ns
        # at every start of track, when C_S's 445 fF charges through the 1 kOhm source.
        edges = waves.TCLK0 + np.arange(int((time[-1] - waves.TCLK0) / waves.TCLK) + 1) * waves.TCLK - 1e-9
        axis.plot(edges * 1e6, np.interp(edges, time, vmon), color="tab:blue", label="VMON at the sample")
        twin = axis.twinx()
        twin.plot(time * 1e6, flag, color="tab:red", label="FLAG")
        twin.set_ylabel("FLAG (V)")
        axis.set_ylabel("VMON at sample (V)")
        axis.set_title(f"code {code}: trip {trip:.4f} V, release {release:.4f} V", fontsize=9)
    axes[-1].set_xlabel("time (us)")
    fig.suptitle("moire-trip at tt, 1.80 V, 27 C: slow VMON ramp (benches/ramp.sp)", fontsize=10)
    fig.tight_layout()
    out = ROOT / "build" / "demo" / "ramp.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out.relative_to(ROOT)}")
    return 0 if all(r[1] == 1 for r in results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, waves.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
