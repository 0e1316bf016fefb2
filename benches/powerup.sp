* powerup: FLAG from a cold start (the project's own row `powerup`). VDD rises from 0 to {vdd} in
* 10 us, code 32, HYST_EN 1, and two copies of the monitor watch two sensor rails in the same
* transient: XLO at VMON = 1.0 V (below the trip point, FLAG must read 1) and XHI at VMON = 1.45 V
* (above the release point, FLAG must read 0). FLAG must be right at CLK's second rising edge after
* VDD settles and stay right to the end of the run, four cycles on.
* The transient starts with every node at 0 V (uic) and never takes an operating point: an operating
* point of a latch is a guess, and a failed one leaves it metastable; here every latch must find its
* own state as the supply comes up.
* The post script (moire.powerup) reads powerup.txt and prints flag_right (1 when both copies are
* right from the second edge on) and, for each copy, the last time FLAG was wrong, in us after VDD
* settles (flag_wrong_until_us_vmon1p0, flag_wrong_until_us_vmon1p45).
*
* Sources, as the chip gives them during its power-up:
* - VDD: one PWL ramp, 0 to {vdd} in tramp = 10 us, into each copy through its own 1 Ohm of grid and
*   bond wire (RVDD_LO, RVDD_HI); VSS and VREFN each through their own 1 Ohm to ground, as in
*   benches/fixture.spice.
* - VMON: the sensor rail has its own regulator and is up before the logic supply: a PWL from 0 to
*   its level in the first 1 us, then held, through 1 kOhm. So the sampler meets a VMON above its
*   own supply for most of the ramp (1.45 V against VDD up to 9 us), and FLAG's answer is there to
*   be read as soon as the monitor works; a VMON rising with VDD would hide a late start behind the
*   rail's own ramp.
* - VREF: the chip's 0.6 V reference is powered from the same supply: it comes up with VDD, a PWL
*   from 0 to 0.6 V over the same 10 us, through 1 kOhm. The trip point scales with VREF (about
*   2 x VREF), so VMON = 1.0 V lies below it only once VREF passes about 0.5 V (8.3 us): FLAG's
*   right value for XLO exists only in the last cycles of the ramp, and the row sees decisions made
*   on a supply and a reference that are still moving, not a state latched long before.
* - CLK: the chip's clock, a 1 ns-edge pulse source (1 MHz, 50 %, rising edges at tclk0 + n tclk)
*   through 100 Ohm into a pair of inverters of kit devices powered from each copy's ramping VDD, so
*   that CLK's high level follows the supply as a logic gate's does. The pulse source runs from
*   t = 0; the inverters pass it as the supply allows. With tclk0 = 0.25 us the first two rising
*   edges after VDD settles are at 10.25 and 11.25 us.
* - TRIM[5:0] = 32 and HYST_EN = 1: static logic outputs on the ramping supply, 100 Ohm to the copy's
*   own VDD (TRIM5, HYST_EN) or VSS (TRIM4..TRIM0).
* - FLAG: 20 fF to the copy's VSS (one standard-cell input).
.include ../cells/monitor.spice
.param tramp=10u tclk=1u tclk0=0.25u vref_v=0.6 vmon_lo=1.0 vmon_hi=1.45

* the supply ramp, shared by both copies through their own grid resistance
VVDD vddr 0 PWL(0 0 {tramp} {vdd})
* the reference, up with the supply; the sensor rails, up first
VVREF vref_s 0 PWL(0 0 {tramp} {vref_v})
VVMON_LO vmon_lo_s 0 PWL(0 0 1u {vmon_lo})
VVMON_HI vmon_hi_s 0 PWL(0 0 1u {vmon_hi})
* the clock ahead of each copy's logic driver
VCLK clk_s 0 PULSE(0 {vdd} {tclk0} 1n 1n {tclk/2 - 1n} {tclk})

*** XLO: VMON 1.0 V, FLAG must read 1
XLO vdd_lo vss_lo vrefn_lo vmon_lo vref_lo clk_lo t5_lo t4_lo t3_lo t2_lo t1_lo t0_lo hyst_lo flag_lo monitor
RVDD_LO vddr vdd_lo 1
RVSS_LO 0 vss_lo 1
RVREFN_LO 0 vrefn_lo 1
RVREF_LO vref_s vref_lo 1k
RVMON_LO vmon_lo_s vmon_lo 1k
RCLK_LO clk_s clk_in_lo 100
* CLK driver on the ramping supply: a minimum inverter (the size of a standard cell's inv_1) and a
* double one (inv_2) to drive the clock generator's CLK inputs and their wire
XCI1P clk_b_lo clk_in_lo vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; inv_1's pfet
XCI1N clk_b_lo clk_in_lo vss_lo vss_lo sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; inv_1's nfet
XCI2P clk_lo clk_b_lo vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; inv_2's pfet: CLK's edges < 1 ns
XCI2N clk_lo clk_b_lo vss_lo vss_lo sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; inv_2's nfet
* code 32 and HYST_EN 1 from logic outputs on the same supply
RT5_LO vdd_lo t5_lo 100
RT4_LO vss_lo t4_lo 100
RT3_LO vss_lo t3_lo 100
RT2_LO vss_lo t2_lo 100
RT1_LO vss_lo t1_lo 100
RT0_LO vss_lo t0_lo 100
RHYST_LO vdd_lo hyst_lo 100
CFLAG_LO flag_lo vss_lo 20f

*** XHI: VMON 1.45 V, FLAG must read 0; the same sources and drivers on its own supply resistors
XHI vdd_hi vss_hi vrefn_hi vmon_hi vref_hi clk_hi t5_hi t4_hi t3_hi t2_hi t1_hi t0_hi hyst_hi flag_hi monitor
RVDD_HI vddr vdd_hi 1
RVSS_HI 0 vss_hi 1
RVREFN_HI 0 vrefn_hi 1
RVREF_HI vref_s vref_hi 1k
RVMON_HI vmon_hi_s vmon_hi 1k
RCLK_HI clk_s clk_in_hi 100
XCH1P clk_b_hi clk_in_hi vdd_hi vdd_hi sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as XCI1P
XCH1N clk_b_hi clk_in_hi vss_hi vss_hi sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; as XCI1N
XCH2P clk_hi clk_b_hi vdd_hi vdd_hi sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; as XCI2P
XCH2N clk_hi clk_b_hi vss_hi vss_hi sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; as XCI2N
RT5_HI vdd_hi t5_hi 100
RT4_HI vss_hi t4_hi 100
RT3_HI vss_hi t3_hi 100
RT2_HI vss_hi t2_hi 100
RT1_HI vss_hi t1_hi 100
RT0_HI vss_hi t0_hi 100
RHYST_HI vdd_hi hyst_hi 100
CFLAG_HI flag_hi vss_hi 20f

* from every node at 0 V (uic, no operating point) to four cycles past the second edge after settling
.save v(vddr) v(vdd_lo) v(clk_lo) v(flag_lo) v(vdd_hi) v(clk_hi) v(flag_hi)
.tran 10n {tclk0 + 15 * tclk} uic
.control
run
wrdata powerup.txt v(vddr) v(vdd_lo) v(clk_lo) v(flag_lo) v(vdd_hi) v(clk_hi) v(flag_hi)
.endc
