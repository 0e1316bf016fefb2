* ports: FLAG after CLK's falling edge, charge drawn from VMON and VREF
.include fixture.spice
.param vmon_cdec=0

* VMON levels
* Steps mid-track (r_k + 0.7 us): warm-up at 1.25 V, six decisions that alternate FLAG (1.15 and
* 1.25 V, outside the window at code 32), three cycles at 1.5 V, three at 1.0 V. A level's charge is
* read over the third cycle at that level, when VBOT starts every track from VREFN.
VVMON vmon_s 0 PWL(0 1.25
+ {tclk0 + 0.7 * tclk} 1.25 {tclk0 + 0.7 * tclk + 10n} 1.15
+ {tclk0 + 1.7 * tclk} 1.15 {tclk0 + 1.7 * tclk + 10n} 1.25
+ {tclk0 + 2.7 * tclk} 1.25 {tclk0 + 2.7 * tclk + 10n} 1.15
+ {tclk0 + 3.7 * tclk} 1.15 {tclk0 + 3.7 * tclk + 10n} 1.25
+ {tclk0 + 4.7 * tclk} 1.25 {tclk0 + 4.7 * tclk + 10n} 1.15
+ {tclk0 + 5.7 * tclk} 1.15 {tclk0 + 5.7 * tclk + 10n} 1.25
+ {tclk0 + 6.7 * tclk} 1.25 {tclk0 + 6.7 * tclk + 10n} 1.5
+ {tclk0 + 9.7 * tclk} 1.5 {tclk0 + 9.7 * tclk + 10n} 1.0)

* decoupling at the VMON pin
* The rail's own capacitor, after the 1 kOhm source; 0 leaves the pin with the macro's load alone.
CDEC vmon 0 {vmon_cdec}

.save v(clk) v(flag) v(vmon) i(vvmon) i(vvref)
.tran 10n {tclk0 + 12.7 * tclk}
.control
run
wrdata ports.txt v(clk) v(flag) v(vmon) i(vvmon) i(vvref)
.endc
