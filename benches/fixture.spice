* moire-trip bench fixture
.include ../cells/monitor.spice
.param trim_code=32 hyst_en=1 vref_v=0.6 tclk=1u tclk0=0.25u ring_td=1

XDUT vdd vss vrefn vmon vref clk trim5 trim4 trim3 trim2 trim1 trim0 hyst_en flag monitor

* Supplies, shared with the chip's logic: 1 Ohm of grid and bond wire each. The ringing of the
* noise row (150 mVpp on VDD, 50 mVpp on VSS, 100 MHz, 1 ns edges) is a unit trapezoid VRING,
* scaled by VRING_EN (0 = quiet, 1 = ringing) and, on VSS, by VSS_PHASE (+1 in phase with VDD,
* -1 in antiphase). VIDD measures the current drawn from VDD.
VRING ring 0 PULSE(-1 1 {ring_td} 1n 1n 4n 10n)
VRING_EN ring_en 0 DC 0
VSS_PHASE vss_phase 0 DC 1
* The supply's level is a source of its own (VVDD), so that a bench can change it between two
* transients of one load (the trim search at 1.80 V, then the run's own supply).
VVDD vdd_dc 0 DC {vdd}
BVDD vdd_s 0 V = v(vdd_dc) + 0.075 * v(ring_en) * v(ring)
RVDD vdd_s vdd_m 1
VIDD vdd_m vdd DC 0
BVSS vss_s 0 V = 0.025 * v(ring_en) * v(vss_phase) * v(ring)
RVSS vss_s vss 1
* the reference and its own quiet return, VREFN, the zero of VREF and VMON
VVREF vref_s 0 DC {vref_v}
RVREF vref_s vref 1k
RVREFN 0 vrefn 1

* CLK: 1 ns edges through 100 Ohm; rising edges at tclk0 + n * tclk
VCLK clk_s 0 PULSE(0 {vdd} {tclk0} 1n 1n {tclk/2 - 1n} {tclk})
RCLK clk_s clk 100

* TRIM[5:0] and HYST_EN: static logic from the tester, 100 Ohm drivers with about 1 ns edges
* when a bench steps them (100 Ohm x 4.5 pF)
VTRIM5 trim5_s 0 DC {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
VTRIM4 trim4_s 0 DC {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
VTRIM3 trim3_s 0 DC {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
VTRIM2 trim2_s 0 DC {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
VTRIM1 trim1_s 0 DC {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
VTRIM0 trim0_s 0 DC {vdd * (trim_code - 2 * floor(trim_code / 2))}
VHYST hyst_s 0 DC {vdd * hyst_en}
RTRIM5 trim5_s trim5 100
RTRIM4 trim4_s trim4 100
RTRIM3 trim3_s trim3 100
RTRIM2 trim2_s trim2 100
RTRIM1 trim1_s trim1 100
RTRIM0 trim0_s trim0 100
RHYST hyst_s hyst_en 100
CTRIM5 trim5 0 4.5p
CTRIM4 trim4 0 4.5p
CTRIM3 trim3 0 4.5p
CTRIM2 trim2 0 4.5p
CTRIM1 trim1 0 4.5p
CTRIM0 trim0 0 4.5p
CHYST hyst_en 0 4.5p

* VMON through 1 kOhm from the bench's VVMON (vmon_s)
RVMON vmon_s vmon 1k
* FLAG drives one standard-cell input: 20 fF
CFLAG flag vss 20f
