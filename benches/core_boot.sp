* core_boot: the bootstrapped switch's drive, VGATE - VMON, on the core alone (cell `core`,
* signoff/core.toml: its schematic until it is drawn, then its extraction). VMON at 0, 0.5, 1.0 and
* 1.5 V, four cycles each, as benches/boot.sp. The post script is the monitor's boot measure
* (python3 -m moire.waves boot): the least drive over each track phase, from PH1's rise + 20 ns to
* PH1E's fall (the sample), printed as drive_min_v and per VMON level (drive_v_vmon0 ... 1p5).
*
* The core sits in benches/core_fixture.spice: driven by kit copies of clockgen's and ctrl's output
* stages from sources placed at the whole monitor's edges of the run's corner, and loaded as the
* monitor loads it (that file says how). Code 32 (TRIM5 = 1), HYST_EN = 0: GR5/GN5 and GRR/GNR
* switch; GR0..4 and GRH sit low, GN0..4 and GNH high, each held by its own ctrl pair.
*
* Probe: VGATE is v(xdut.vgate), a net of the core's own level (the bootstrap's VGATE port) and a
* label in the drawn core's top cell, so one name serves the schematic, an extraction that LVS
* matched (signoff names its nets after the schematic's) and one that it did not (the label's name).
* A net inside Xboot would be xdut.xboot.vgate on the schematic but xdut.xboot_vgate or only
* xdut.vgate in an extraction.

.include core_fixture.spice
.param trim_code=32 hys=0
* VMON through 1 kOhm (RVMON, in the fixture): 0, 0.5, 1.0, 1.5 V, each step a 10 ns ramp from CLK's
* rising edge 4, 8 or 12
VVMON vmon_s 0 PWL(0 0 {tclk0 + 4 * tclk} 0 {tclk0 + 4 * tclk + 10n} 0.5 {tclk0 + 8 * tclk} 0.5
+ {tclk0 + 8 * tclk + 10n} 1.0 {tclk0 + 12 * tclk} 1.0 {tclk0 + 12 * tclk + 10n} 1.5)

.save v(xdut.vgate) v(vmon) v(ph1) v(ph1e)
.tran 10n {tclk0 + 16 * tclk}
.control
run
wrdata boot.txt v(xdut.vgate) v(vmon) v(ph1) v(ph1e)
.endc
