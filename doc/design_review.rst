moire-trip design review
========================

This table keeps every finding of the design reviews and of the build. The reviews were of the
plan (DR1-DR8 and the second reading, review cases 1 and 2), the first build (B1-B6), the plans
for the drawn core, the model and the logic (P1-P5), and the built specification (R1-R11). Each
row gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A run is named by its bench, corner and commit. "The CI run of X" is the whole
``.ci/run`` at commit X, whose figures are in the README's results table.

Severity is **high** where a binding row fails or a device is overstressed, **medium** where an
own row, a budget or the CI limit is missed, and **low** where a document, a test or a bench's
reach is at fault.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 6 22 22

   * - id
     - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - DR1
     - A PMOS-input StrongARM, whose outputs rest low, drove a NAND SR latch.
     - Every cycle the latch saw its forbidden input for 500 ns, so FLAG was forced at each reset.
     - high
     - High-threshold inverters on both outputs into the NAND latch, so FLAG changes only at a
       decision.
     - ``ramp`` at codes 0, 32 and 63, cycle_ok = 1 at every corner (function_corners); one plotted
       cycle, ``doc/cycle.png``.
   * - DR2
     - Benches carried FLAG's state from one step to the next.
     - A bisection with HYST_EN = 1 converged up to 25 mV high, and the latency start lay inside
       the window.
     - high
     - T is found with HYST_EN = 0, R from 60 mV below T, and the latency fall starts after two
       cycles above the window.
     - ``tests/test_search.py`` on a stand-in with known T, R and window, both step orders;
       ``latency`` and ``hyst`` agree with ``ramp`` on T.
   * - DR3
     - The array's arithmetic did not close.
     - A 3.2 mV LSB with 2 x 2 um units needed 1.73 pF of C_S and 2.6 uA from VMON.
     - high
     - Whole units of 1 x 1 um: C_S 168, C_R 304, trim 1 to 32, C_H 8. LSB 3.57 mV, span 1.086 to
       1.311 V.
     - ``moire.arraycheck`` on ``cells/array.spice`` (``tests/test_arraycheck.py``); ``ramp`` trips
       below 1.10 V at code 0 and above 1.30 V at code 63.
   * - DR4
     - The bootstrap's drive budget was too small.
     - ss_cold, VMON 1.5 V, CB four times its load gave 1.00 V of drive.
     - high
     - CB at least ten times its load and five times Cgg(MS).
     - ``boot`` and ``core_boot`` at ss_cold on the extraction, at least 1.35 V (the budget).
   * - DR5
     - The SOA rule missed the real stress on M5A.
     - ff_hot, VMON 1.5 V: M5A near 3 V of Vds as M5 pulls its source down.
     - high
     - Per device over whole cycles, edges included, against its own type's rating.
     - ``soa`` (own rows soa_hot, soa_cold, soa_low). See R3.
   * - DR6
     - The comparator's delay had no current budget.
     - A slow RC into a minimum inverter would draw 2 to 3 uA of shoot-through.
     - medium
     - No static current in clockgen. CMPCLK fires on a CLK edge and the track phase starts on the
       comparator's DONE.
     - ``supply`` at tt prints each supply's and each block's share.
   * - DR7
     - The trip rows alone could overrun CI.
     - 140 trim runs of about 80 cycles and ramps at 0.1 mV a cycle, an estimated 1 to 3 hours.
     - medium
     - One continuous transient a run, one decision a step, T with HYST_EN = 0, ramps at 1 mV a
       cycle.
     - ``doc/ci-cost.md``, the whole CI measured. See R2.
   * - DR8
     - The noise row tested its unsafe side once.
     - With hysteresis on, the first decision at T - 15 mV moved the active point 30 mV away.
     - high
     - Four runs A-D, B with HYST_EN = 0 and C at R - 15 mV, 20 decisions each.
     - ``noise`` and ``noise_anti`` print the false decisions of each run.
   * - case 1
     - No timing was defined from a TRIM change to its FLAG.
     - A tester could read the previous code's FLAG.
     - medium
     - A TRIM change set at rising edge n is decided by edge n+1 (``doc/design.md``).
     - Own row trim_timing (``trimstep``), every corner; ``logic_bench`` checks every bit.
   * - case 2
     - The noise bench rang VSS only in phase with VDD.
     - A current pulse of the shared logic moves VDD and VSS apart.
     - medium
     - Runs A-D with VSS in phase and again in antiphase.
     - ``noise`` (in phase, the locked row) and ``noise_anti`` (antiphase, own row), every corner.
   * - B1
     - The trip point followed the reference's source impedance.
     - tt, VREF through 10 kOhm: T moved +12 to +22 mV against 1 kOhm.
     - high
     - C_S's plates fall on VREFN before C_R's move to VREF (the reference phase PHR), and Y's
       replica plates sit behind always-on copies of X's switches. No VREF decoupling capacitor
       (P3).
     - Own row vref_source (within 2 mV, codes 0, 32 and 63, every corner); ``doc/vref-cycle.png``.
   * - B2
     - CI took 49 minutes before the core was drawn.
     - The whole CI of the first build, 2950 s on 8 cores.
     - medium
     - Cuts of simulated cycles and simulator effort, never of rows, samples or corners.
     - ``doc/ci-cost.md``. See R2.
   * - B3
     - Project files named an issue, a person and a lead.
     - The review table and a block note.
     - low
     - Reworded. Project files speak of the project alone.
     - ``git grep`` for issue numbers, people, leads and briefs finds nothing outside the planted
       faults.
   * - B4
     - S_X left X short of VREF at ss_cold and -20 C.
     - Seed 3 gave no figure for trip_over_corners.
     - high
     - S_X and S_Y widened to 1.5 um and matched.
     - trip_over_corners over all 140 runs on the extraction.
   * - B5
     - The bootstrap's SOA rows stayed open after two attempts.
     - soa_hot -0.082 V, soa_cold -0.135 V.
     - high
     - A third attempt at sizes, then the device change of R3.
     - See R3.
   * - B6
     - The README's first command did not set itself up and was silent for 12 minutes.
     - ``make demo`` on a clean clone without matplotlib.
     - low
     - Both README commands make their own venv, and the demo reports its progress.
     - ``make demo`` on a clean clone with an empty HOME.
   * - P1
     - Planted circuit faults aimed at a view that is no longer simulated.
     - A patch of the schematic alone left the extraction, which every row simulates, unchanged.
     - medium
     - One source of unit counts and device wiring for the schematic and the drawing. VGATE, X, Y
       and VBOT are labelled in the core's top cell.
     - The faults trim4_half, wells_to_vdd and missing_via3 caught in the CI run.
   * - P2
     - The model's offset terms, taken from isolated blocks, missed the trip offset.
     - The first build's T sat 6 to 7 mV above the ratio from kickback, which no block alone shows.
     - high
     - The threshold and pedestal are measured on the core in place at codes 16 and 47, and the
       weights from charge steps on the same core.
     - model_agreement at every corner (the model bench).
   * - P3
     - A VREF decoupling capacitor would fail vref_source.
     - 0.56 pC a cycle through 10 kOhm settles VREF 5.6 mV low, about 10 mV of trip.
     - medium
     - Dropped. B1 was mended by sequencing and matched bottom-plate impedance.
     - vref_source at every corner.
   * - P4
     - The trim search's reject flag could not be decided.
     - A part whose T(63) is 1.18 V ends at code 63 with 20 mV of error unflagged.
     - high
     - Two checks of the final code, at 1.200 V (FLAG 0) and at 1.192 V (FLAG 1).
     - ``logic_bench`` over 82 parts, expected answers from the definition; the fault
       search_keeps_on_flag1.
   * - P5
     - CI time was only measured at the end.
     - The extraction and four faults were added without a cost estimate.
     - medium
     - One extracted cycle timed before any row moved to it. The noise row split into two benches
       (R2).
     - ``doc/ci-cost.md``.
   * - R1
     - The review table and the documents were not where and as the specification asks.
     - ``docs/review.md`` with rows of 100 to 300 words, documents not addressed to the reader,
       source files opening with 20 to 50 lines of summary.
     - low
     - One folder ``doc/`` with this table. The README, datasheet and trim procedure rewritten as
       a user guide. Source files open with a title, and their design notes moved to
       ``doc/design.md`` and ``doc/blocks/``.
     - This table; the first lines of every file in ``cells/``, ``layout/``, ``model/``, ``rtl/``,
       ``moire/``, ``benches/`` and ``tools/``.
   * - R2
     - CI took 48.6 minutes on 8 cores and had no room for the POR mode.
     - The CI run of 3bb7ac8, 2915 s at 4 runs at once, 10,966 core-seconds.
     - medium
     - ``make check`` with every core busy. The noise row split into an in-phase and an antiphase
       bench, and cuts of simulated cycles (``doc/ci-cost.md``).
     - The whole CI, measured in ``doc/ci-cost.md``.
   * - R3
     - The bootstrap overstressed its thin-oxide devices.
     - soa_hot -0.072 V, soa_cold -0.112 V on the extraction, and M5A's Vds above 1.98 V at 1.62 V,
       -20 C.
     - high
     - Every bootstrap device but MS is a thick-oxide g5v0d10v5 device, judged against its 5.5 V
       rating, and MS sits in its own p-well with its body on VBOT (F8). The soa check reads each
       device's type and nets from the cell. See ``doc/blocks/bootstrap.md``.
     - Own rows soa_hot, soa_cold and soa_low on the extraction; boot_drive at ss_cold at least
       1.35 V on both configurations.
   * - R4
     - VBOT's wiring drew most of the current.
     - tt on the extraction, 2.788 uA, of which VMON 1.838 uA. VBOT's wiring 712 fF against C_S's
       445 fF.
     - medium
     - VBOT's tracks run alone in open gaps between shielded bands of the other tracks, one track
       for two rows (``layout/array.py``, ``doc/failures.md``). VBOT's wiring fell to 296 fF.
     - ``make wiring`` prints VBOT's wiring from the extraction; supply_current_stretch at tt.
   * - R5
     - The datasheet lacked what an integrator needs.
     - No FLAG delay from CLK, no charge per sample, no state before the first decision, no pin
       ratings, no SOA verdict.
     - low
     - Each item measured and stated in the datasheet.
     - ``make datasheet`` (benches ``ports``, ``firstflag``, ``clkstop``) at tt, ss_cold and
       ff_hot.
   * - R6
     - A pending row was stale.
     - ``architecture_bootstrap_table`` named a table that already has M3, M4A and M4C on VBOT.
     - low
     - Row removed.
     - ``signoff/pending``.
   * - R7
     - Every trimmed part lands 0 to 1 LSB below 1.200 V.
     - tt, another draw of 20 seeds, trimmed T 1196.7 to 1199.9 mV.
     - low
     - Within the 8 mV row. The trim procedure says where the point lands and why. Centring it is
       later work.
     - trip_trimmed at tt over 20 samples.
   * - R8
     - The hyst bench restated a parameter that signoff sets.
     - ``signoff sim ... hyst --at trim_code=0,63`` printed the same lines for both.
     - low
     - A command bench includes the fixture ahead of signoff's header and restates nothing that
       signoff sets, and ``moire.ngspice.deck`` refuses a parameter that the header sets.
     - ``signoff sim signoff/monitor.toml hyst --corner tt --at trim_code=0,63`` printed code 0's
       T and R alone (1081.6 and 1110.3 mV) and code 63's alone (1307.9 and 1336.8 mV) on the tree
       of 36a50a2; ``tests/test_bench.py``.
   * - R9
     - vref_source judged code 32 only.
     - tt, VREF through 30 kOhm, T moved -2.08 mV at code 0 against -1.12 mV at code 32.
     - medium
     - The vref bench prints the shift at codes 0, 32 and 63 and the row judges the largest.
     - vref_source at every corner. On the tree of 36a50a2 at tt the shifts were -0.56, +0.24 and
       +0.72 mV at codes 0, 32 and 63.
   * - R10
     - FLAG's first decision after a start from an operating point can be wrong.
     - tt, VMON 0 V, the operating point leaves clockgen mid-redistribution, so the first decision
       reads 0.
     - low
     - The datasheet says from which decision FLAG is valid.
     - ``firstflag`` at VMON 0, 1.0 and 1.5 V, every corner.
   * - R11
     - The longest time CLK may stand still was not stated.
     - CLK held high for 20 us at tt moved X - Y by 0.05 mV.
     - low
     - The datasheet states the limits from the drift rates at ff_hot.
     - ``clkstop`` at tt, ss_cold and ff_hot.
   * - F1
     - The plan's bootstrap put M3, M4A and M4C on VMON.
     - ff_hot, every start of track: VGATE - VBOT = 2.34 V across MS while VBOT charged from VREFN.
     - high
     - M3, M4A and M4C referred to VBOT, and the turn-off sequenced by CB's bottom plate.
     - ``soa``; MS's Vgs within 1.98 V since.
   * - F2
     - The comparator leaks 134 nA at ff_hot after a decision.
     - ``strongarm_tran`` at ff_hot, until CMPCLK falls.
     - low
     - None. It averages about 67 nA over a cycle at ff_hot, and the supply rows are judged at tt.
     - ``strongarm_tran`` at the crossings (``doc/corners.md``).
   * - F3
     - The StrongARM's offset sigma was met on a point estimate only.
     - 2.25 mV against 2.5 mV over 20 seeds, with a 95 % interval of 1.71 to 3.29 mV.
     - low
     - None. The whole monitor's untrimmed trip sigma holds the comparator's offset with the rest.
     - trip_sigma_untrimmed over 20 samples (stretch row, 10 mV).
   * - F4
     - The block runner knew only the three locked corners.
     - The crossings of corner closing could not be run.
     - low
     - ``moire/blocks.py --crossings``.
     - ``tests/test_blocks.py``; ``doc/corners.md``.
   * - F5
     - Below about 1.5 V of VDD the top-plate switch S_X does not return X to VREF within the track.
     - ss_cold, VDD 1.17 V during power-up: X 138 mV above VREF, so FLAG reads 1 whatever VMON is.
     - low
     - None. FLAG = 1 is the safe side, it lies below the 1.62 V floor, and it clears at the next
       decision once VDD is up. The datasheet says so.
     - Own row powerup at every corner.
   * - F6
     - OUTP and OUTN dip about 0.19 V below VSS at each comparator clock edge.
     - Every cycle at every corner, read off the power-up bench's waveforms.
     - low
     - None. The forward bias passes no current worth counting, and srlatch reads it as a 0.
     - ``supply`` counts every cycle's current.
   * - F7
     - A START held high restarted the trim search at the edge after DONE and lost the result.
     - ``logic_bench`` with START held.
     - medium
     - The search starts on START's rising edge.
     - ``logic_bench``.
   * - F8
     - The soa check counted MS's gate to bulk while VGATE fell through VMON + 0.5 V.
     - ff_hot, VMON 1.5 V: with MS's bulk on VSS, VGATE passes 1.98 to 2.1 V with the channel
       called off at every start of hold, -0.077 V for any size, since the bootstrap must lift the
       gate to VMON + VDD.
     - high
     - MS sits in its own p-well over deep n-well with its body on VBOT, so that its gate to body
       is its Vgs in track and at most 1.47 V in hold. The check's rule was kept.
     - soa_hot, soa_cold and soa_low, MS the worst device at +0.14 to +0.31 V.
   * - F9
     - A noise run held every node of the monitor in memory.
     - An in-phase noise run at ss_cold grew to 5.4 GB, where nine noise runs at once would not fit
       in 23 GB.
     - medium
     - The session deletes its own stop alone and keeps the deck's saves.
     - A noise run at tt peaked at 348 MB with the same figures (``doc/failures.md``).
   * - F10
     - The release point depends on how long FLAG was 1 before the step.
     - One entry cycle before a release step moved R by 1.4 mV at tt against two.
     - low
     - Two entry cycles kept. A cut of cycles is kept only where a pair of runs shows no figure
       moving by more than one search step.
     - ``doc/ci-cost.md``.
   * - F11
     - Y couples 1.78 fF to VBOT since VBOT's tracks left the shield.
     - Extraction of the new array: 0.05 fF before.
     - low
     - None. It moves every trip point by the same ratio, which the trim takes, and X and Y stay
       matched to 1.42 fF between them.
     - ``make wiring``; trip_over_corners.
   * - F12
     - CB's bottom plate dips to about -0.47 V at each start of track.
     - Every corner, for about 0.3 ns, before M3 conducts.
     - low
     - None yet. The junctions pass little charge for so short a time, and the check does not
       count forward bias.
     - ``bootstrap_tb`` (``doc/blocks/bootstrap.md``).
   * - F13
     - The KLU solver flipped the SR latch with both of its inputs high.
     - The CI run of b652034: function_corners failed at ss_cold, code 0, with a 9 ns pulse on
       FLAG, and cycles with HYS = 1 took 30 times the steps.
     - high
     - The configurations use the default Sparse solver, at about 30 % more CPU.
     - ``ramp`` at ss_cold, code 0, and ``latency`` at tt on d01f57c; the whole CI.
   * - F14
     - No soa row judges the StrongARM.
     - ff_hot, ed37339's extraction: the latch PMOS sees 2.19 V gate to body as OUTP dips (F6).
     - high
     - None. No row sets a device rating, and the datasheet's Ratings says so.
     - None.
