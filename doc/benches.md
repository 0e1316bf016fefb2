# Running the benches and scripts

The rows of the specification are judged by `signoff run` on the configurations in `signoff/`, from
the row benches in `benches/` (`doc/design.md`, "Benches of the monitor"). Beside them, the blocks
have benches that you run at any corner, and a few scripts measure the netlists and write the
generated figures in `doc/`.

## Block benches

Each block has benches in `benches/blocks/`, plain ngspice decks written at tt. The runner
`moire.blocks` puts a copy of a deck at a corner and runs it. The deck in `benches/blocks/` is not
changed.

    python3 -m moire.blocks clockgen_tb --corner ss_cold
    python3 -m moire.blocks strongarm_offset --seeds 1-20
    python3 -m moire.blocks --crossings

A bench is named by its file name without `.sp`, and with no name given all decks run. You can
repeat `--corner`, and `--crossings` adds the crossings below after the corners that you give. With
neither, the decks run at the three locked corners.

| corner | process | res/cap | vdd (V) | temperature (C) |
|---|---|---|---|---|
| tt | tt | nominal | 1.8 | 27 |
| ss_cold | ss | nominal | 1.62 | -20 |
| ff_hot | ff | nominal | 1.98 | 85 |
| ss_1v62_85c | ss | nominal | 1.62 | 85 |
| ff_1v62_85c | ff | nominal | 1.62 | 85 |
| ff_1v98_m20c | ff | nominal | 1.98 | -20 |
| sf_1v62_m20c, sf_1v62_85c, sf_1v98_m20c, sf_1v98_85c | sf | nominal | 1.62, 1.98 | -20, 85 |
| fs_1v62_m20c, fs_1v62_85c, fs_1v98_m20c, fs_1v98_85c | fs | nominal | 1.62, 1.98 | -20, 85 |
| ss_cold_rclow | ss | low | 1.62 | -20 |
| ff_hot_rchigh | ff | high | 1.98 | 85 |

The crossings are named PROCESS_VDD_TEMP (1v62 for 1.62 V, m20c for -20 C). ss at 1.62 V and -20 C
is ss_cold itself. The last two rows set passives against transistors, slow devices with low
resistors and capacitors and fast ones with high. `doc/corners.md` holds the results at the
crossings.

### What the runner changes in a deck

The runner rewrites these lines in place and leaves the rest of the deck as it is:

- `.lib <path>sky130.lib.spice <section>` gets the absolute path under `$PDK_ROOT` and the
  corner's process as its section. A mismatch deck (section ending in `_mm`) keeps the suffix, so
  it runs with tt_mm at tt, ss_mm at ss_cold and ff_mm at ff_hot.
- At a res/cap crossing the `.lib` line becomes the kit's model files, included one by one,
  because the kit's library has no section that joins a device corner to a res/cap corner. They
  are the process's fet parameters, the res/cap parameters, the models, the process's corner files
  and the res/cap corner files, as the `.lib` sections and signoff's run headers list them. A
  mismatch deck cannot run at a res/cap crossing.
- `.param vdd=<value>` and `.temp <value>` get the corner's values.
- `.param NAME=<value>` gets the value of each `--param NAME=VALUE`.
- `.option seed=<n>` gets each seed of `--seeds`, one run a seed. You give the seeds as `1-20` or
  `3,7,9`, and the default is 1 to 20. Only a deck with a seed line takes seeds.
- Relative `.include`, `.inc` and `.lib` paths become absolute, resolved from `benches/blocks/`.

Each rewritten line must stand alone, as `.param vdd=1.8` on its own line and not inside a longer
`.param` line, and a `--param` value must be one word or one `{expression}`. A deck that lacks the
`.lib`, `.param vdd=` or `.temp` line, or a line that `--param` names, is an error, because it
cannot be put at a corner.

`bootstrap_tb` takes clockgen's four edge times at the same corner in this way:

    python3 -m moire.blocks bootstrap_tb --corner C --param tp1f=.. --param tp2r=.. \
        --param tp2f=.. --param tp1r=..

with the values of clockgen_tb's `t_ph1_fall_ns`, `t_ph2_rise_ns`, `t_ph2_fall_ns` and
`t_ph1_rise_ns`.

### Runs and figures

Each run is `ngspice -b deck.sp` in its own folder, `build/blocks/<bench>/<corner>` with
`_seed<n>` added for a seed (or under the folder that `--out` gives). The folder holds `deck.sp`,
`out.log` (stdout and stderr) and `figures.txt`. At most two ngspice processes run at a time
(`-j 1` or `-j 2`), because the machine's cores are shared, and each deck sets
`set num_threads=1` itself. No run has a time limit.

A figure is every output line `name = number`, as ngspice's `print` of a scalar writes it, and every
measure line `name = number key= number ...`, whose first number is the figure. Print a deck's
figures last, because a name printed twice keeps its last value. A run fails when:

- a line `name = ...` holds something other than a number
- a value has a magnitude of 1e29 or more, the decks' -1e30 sentinel of a failed measure
- ngspice exits non-zero or prints an error (the note of a failed `meas` is not one, because each
  deck tests its measures)
- the run prints no figure

The runner prints one line a figure, `<bench> <run> <name> = <value>`. For a seeded deck it also
prints `<bench> <corner> <name>_mean`, `<name>_sigma` (the sample sigma, with n - 1) and
`<name>_n` over the seeds that ran. Failures go to stderr as `FAIL <bench> <run>: <reason>`. The
exit status is 0 when every run passed, 1 when any failed and 2 on a usage error.

The block benches and their figures are described with each block in `doc/blocks/`.

## Measurement scripts

### The array's arithmetic

`python3 -m moire.arraycheck` prints the unit counts and the arithmetic of `cells/array.spice`
(`doc/design.md`, "Checking the array's arithmetic").

### Wiring capacitance

`python3 -m moire.wiring EXTRACTED.spice NET [NET ...]` sums the capacitors of a flat extraction
that touch each net and prints `<net>_wiring_ff`, then each other net's share as
`<net>_to_<other>_ff`, largest first. Net names are compared without case, as SPICE reads them.
`make wiring` runs it on the extracted core (`build/extracted/core.spice`) for VBOT, X and Y. The
script refuses a netlist with more than one subcircuit, a negative capacitance or a value that it
cannot read.

## Generated figures

### One clock cycle

`make plots` writes two PNGs in `doc/`, each from a run at tt (1.80 V, 27 C) on the drawn core's
extraction with the other leaves' schematics. The runs go to `build/plots/`. The figures are
generated by `moire/plots.py`, which names itself in their titles, and you run `make plots` again
after a circuit changes.

| file | content |
|---|---|
| `doc/cycle.png` | One clock cycle of the whole monitor (CLK, PH1, PH1E, PH2, CMPCLK, VGATE - VMON, X - Y, OUTP, OUTN and FLAG) at code 32. VMON steps from 1.24 to 1.18 V in the track before the plotted cycle, so that the plotted decision sets FLAG. |
| `doc/vref-cycle.png` | The same cycle with VREF through 10 kOhm and through 1 kOhm (review B1). It shows VREF, X and Y through redistribution and the decision, with PH2 and PHR. |

### Transfer curve

`make transfer` runs the model bench through `signoff sim` at each locked corner with the
temperature at -20 C and at 85 C, six runs whose model parameters come from each run's block
simulations of the drawn core. It gathers each run's `transfer.csv` and reads the run's figures from
its `command.log`. The trip point at each code is a record too long for the transistors, so it comes
from the model.

| file | content |
|---|---|
| `doc/transfer.csv` | every run's T at each code, with the commit and the runs' figures |
| `doc/transfer.png` | T minus the ideal ratio 0.6 V x (304 + code) / 168 against the code, one line a run, and the code steps in LSB against the trim_dnl limits |

Both files are generated by `moire/transfer.py`, and each names its runs (bench, corner,
temperature and commit).

## Continuous integration

`.ci/run` installs what the check needs and runs the README's test command. It must pass on a
clean clone with an empty HOME.

1. It installs the Debian packages that the machine lacks: make, the venv module of python3, and
   Icarus Verilog for the model and the trim search's bench.
2. It checks that the machine provides ngspice (with libngspice), signoff, Magic, netgen,
   KLayout, iverilog, vvp, openroad and yosys, the sky130A kit under `$PDK_ROOT`, a Python with the
   klayout module as `$PYTHON_EXE`, and OpenROAD-flow-scripts under `$FLOW_HOME`. A missing one
   fails the run.
3. It runs `make check`, which makes its own Python environment (`build/venv`), runs the tests,
   draws the core and runs `signoff run` on each configuration in `signoff/`. It prints the time
   that `make check` took.
4. It prints `signoff/pending`.
