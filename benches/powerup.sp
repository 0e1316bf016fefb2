* Power-up bench
.include ../cells/monitor.spice
.param tramp=10u tclk=1u tclk0=0.25u vref_v=0.6 vmon_lo=1.0 vmon_hi=1.45

* supply ramp for both copies
VVDD vddr 0 PWL(0 0 {tramp} {vdd})
* reference with the supply, sensor rails first
VVREF vref_s 0 PWL(0 0 {tramp} {vref_v})
VVMON_LO vmon_lo_s 0 PWL(0 0 1u {vmon_lo})
VVMON_HI vmon_hi_s 0 PWL(0 0 1u {vmon_hi})
* clock ahead of each copy's driver
VCLK clk_s 0 PULSE(0 {vdd} {tclk0} 1n 1n {tclk/2 - 1n} {tclk})

*** XLO: VMON 1.0 V, FLAG must read 1
XLO vdd_lo vss_lo vrefn_lo vmon_lo vref_lo clk_lo t5_lo t4_lo t3_lo t2_lo t1_lo t0_lo hyst_lo flag_lo monitor
RVDD_LO vddr vdd_lo 1
RVSS_LO 0 vss_lo 1
RVREFN_LO 0 vrefn_lo 1
RVREF_LO vref_s vref_lo 1k
RVMON_LO vmon_lo_s vmon_lo 1k
RCLK_LO clk_s clk_in_lo 100
* CLK driver on the ramping supply, sized as inv_1 and inv_2
XCI1P clk_b_lo clk_in_lo vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; inv_1's pfet
XCI1N clk_b_lo clk_in_lo vss_lo vss_lo sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 ; inv_1's nfet
XCI2P clk_lo clk_b_lo vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; inv_2's pfet: CLK's edges < 1 ns
XCI2N clk_lo clk_b_lo vss_lo vss_lo sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 ; inv_2's nfet
* code 32 and HYST_EN 1 on the same supply
RT5_LO vdd_lo t5_lo 100
RT4_LO vss_lo t4_lo 100
RT3_LO vss_lo t3_lo 100
RT2_LO vss_lo t2_lo 100
RT1_LO vss_lo t1_lo 100
RT0_LO vss_lo t0_lo 100
RHYST_LO vdd_lo hyst_lo 100
CFLAG_LO flag_lo vss_lo 20f

*** XHI: VMON 1.45 V, FLAG must read 0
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

* run to four cycles past the second edge after settling
* Start from every node at 0 V (uic), because a latch's operating point is a guess and a failed one
* leaves it metastable.
.save v(vddr) v(vdd_lo) v(clk_lo) v(flag_lo) v(vdd_hi) v(clk_hi) v(flag_hi)
.tran 10n {tclk0 + 15 * tclk} uic
.control
run
wrdata powerup.txt v(vddr) v(vdd_lo) v(clk_lo) v(flag_lo) v(vdd_hi) v(clk_hi) v(flag_hi)
.endc
