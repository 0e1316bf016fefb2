"""make demo: the monitor at typical through a slow VMON ramp"""

import concurrent.futures
import pathlib
import sys
import time as time_module

import numpy as np

from . import ngspice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CODES = (0, 32, 63)


PROGRESS_EVERY = 20         # cycles between progress lines


def demo_deck(code, header, cycles):
    """benches/ramp.sp at one code with a control script that stops every PROGRESS_EVERY cycles to
    report, then writes the same waveforms."""
    text = (ROOT / "benches" / "ramp.sp").read_text()
    if ".control" not in text or ".endc" not in text:
        raise ngspice.SimulationError("benches/ramp.sp has no control script to replace")
    body = text[:text.index(".control")] + text[text.index(".endc") + len(".endc"):]
    body = body.replace(".include fixture.spice", f'.include "{ROOT / "benches" / "fixture.spice"}"')
    control = []
    for done in range(PROGRESS_EVERY, cycles, PROGRESS_EVERY):
        when = waves.TCLK0 + done * waves.TCLK
        control += [f"stop when time > {when:.9e}", "resume" if control else "run",
                    f"echo progress {done} of {cycles}", "delete all"]
    control += ["resume" if control else "run", f"echo progress {cycles} of {cycles}",
                "wrdata ramp.txt v(flag) v(vmon)"]
    return (f"* demo: benches/ramp.sp at tt, code {code}\n{header}{body}\n.param trim_code={code}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def run_code(code):
    began = time_module.monotonic()
    cycles = waves.RAMP_START + 2 * round((waves.RAMP_ABOVE + waves.RAMP_BELOW) / waves.RAMP_SLOPE) + 2
    print(f"code {code}: ngspice started ({cycles} clock cycles of the whole monitor)", flush=True)
    header, vdd = ngspice.local_header()
    folder = ROOT / "build" / "demo" / f"code{code}"

    # report each stop as ngspice passes it
    def report(line):
        if line.startswith("progress "):
            print(f"code {code}: cycle {line.split()[1]} of {cycles}, "
                  f"{time_module.monotonic() - began:.0f} s", flush=True)

    ngspice.run_batch(demo_deck(code, header, cycles), folder, "ramp", on_line=report)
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
    fig, axes = plt.subplots(len(results), 1, figsize=(9, 2.2 * len(results)), sharex=True)
    for axis, (code, ok, trip, release, (time, flag, vmon), vdd) in zip(axes, results):
        # VMON at each sample: the pin itself dips for a few ns at every start of track
        edges = waves.TCLK0 + np.arange(int((time[-1] - waves.TCLK0) / waves.TCLK) + 1) * waves.TCLK - 1e-9
        sampled = np.interp(edges, time, vmon)
        lines = axis.plot(edges * 1e6, sampled, color="tab:blue", label="VMON at the sample")
        twin = axis.twinx()
        lines += twin.plot(time * 1e6, flag, color="tab:red", label="FLAG")

        # mark the samples whose decisions moved FLAG
        for value, name, marker, edge in ((trip, "trip", "v", +1), (release, "release", "^", -1)):
            moved = waves.crossings(time, flag, vdd / 2, edge)
            moved = moved[moved >= waves.TCLK0 + waves.RAMP_START * waves.TCLK]
            if np.isfinite(value) and len(moved):
                at = waves.TCLK0 + np.floor((moved[0] - waves.TCLK0) / waves.TCLK) * waves.TCLK
                lines += axis.plot([at * 1e6], [value], marker, color="black", label=f"{name} {value:.4f} V")
        twin.set_ylabel("FLAG (V)")
        axis.set_ylabel("VMON at sample (V)")
        axis.set_title(f"code {code}: trip {trip:.4f} V, release {release:.4f} V", fontsize=9)
        axis.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="upper left", bbox_to_anchor=(1.12, 1))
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
