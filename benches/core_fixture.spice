* Core fixture
.param tclk=1u tclk0=0.25u

XDUT vdd vss vrefn vmon vref ph1 ph1e ph2 cmpclk gr5 gr4 gr3 gr2 gr1 gr0 grh grr
+ gn5 gn4 gn3 gn2 gn1 gn0 gnh gnr outp outn core

* Supplies through 1 Ohm each
* The drivers below share them, as clockgen and ctrl share the core's supply in the monitor.
VVDD vdd_s 0 DC {vdd}
RVDD vdd_s vdd 1
RVSS 0 vss 1
* VREF through 1 kOhm, VREFN through 1 Ohm
VVREF vref_s 0 DC 0.6
RVREF vref_s vref 1k
RVREFN 0 vrefn 1
* VMON through 1 kOhm from the deck's VVMON
RVMON vmon_s vmon 1k

* Monitor's edges at the core's pins
* t_* are 50 % crossings in ns after CLK's 50 % rise, one value for each corner. Each table is keyed
* on the corner's supply, so any other supply takes the nearest corner's edges.
.param t_ph1e_f = {vdd < 1.71 ? 0.666 : (vdd < 1.89 ? 0.392 : 0.247)}
.param t_ph1e_r = {vdd < 1.71 ? 527.086 : (vdd < 1.89 ? 511.053 : 507.233)}
.param t_ph1_f = {vdd < 1.71 ? 8.279 : (vdd < 1.89 ? 5.178 : 3.706)}
.param t_ph1_r = {vdd < 1.71 ? 527.532 : (vdd < 1.89 ? 511.329 : 507.441)}
.param t_ph2_r = {vdd < 1.71 ? 20.107 : (vdd < 1.89 ? 12.404 : 8.954)}
.param t_ph2_f = {vdd < 1.71 ? 519.187 : (vdd < 1.89 ? 506.140 : 503.697)}
.param t_cmp_r = {vdd < 1.71 ? 500.584 : (vdd < 1.89 ? 500.332 : 500.232)}
.param t_cmp_f = {vdd < 1.71 ? 527.837 : (vdd < 1.89 ? 511.506 : 507.557)}
* ctrl's PHRN and PHNB, which the copied pairs below turn into GR* and GN*
.param t_phrn_f = {vdd < 1.71 ? 27.893 : (vdd < 1.89 ? 17.302 : 12.482)}
.param t_phrn_r = {vdd < 1.71 ? 519.641 : (vdd < 1.89 ? 506.441 : 503.924)}
.param t_phnb_r = {vdd < 1.71 ? 28.045 : (vdd < 1.89 ? 17.387 : 12.541)}
.param t_phnb_f = {vdd < 1.71 ? 527.706 : (vdd < 1.89 ? 511.448 : 507.533)}
* Source edges, 0 to 100 % (ns)
* Each is the 10-90 % time of the driver's input in the monitor over 0.8. With 1 ns source edges the
* pins' edges came out two to three times slower than the monitor's.
.param r_ph1e_f = {(vdd < 1.71 ? 0.075 : (vdd < 1.89 ? 0.056 : 0.048)) / 0.8}
.param r_ph1e_r = {(vdd < 1.71 ? 0.097 : (vdd < 1.89 ? 0.077 : 0.063)) / 0.8}
.param r_ph1_f = {(vdd < 1.71 ? 0.369 : (vdd < 1.89 ? 0.268 : 0.209)) / 0.8}
.param r_ph1_r = {(vdd < 1.71 ? 0.161 : (vdd < 1.89 ? 0.131 : 0.121)) / 0.8}
.param r_ph2_r = {(vdd < 1.71 ? 0.115 : (vdd < 1.89 ? 0.091 : 0.073)) / 0.8}
.param r_ph2_f = {(vdd < 1.71 ? 0.083 : (vdd < 1.89 ? 0.061 : 0.052)) / 0.8}
.param r_cmp_r = {(vdd < 1.71 ? 0.074 : (vdd < 1.89 ? 0.064 : 0.054)) / 0.8}
.param r_cmp_f = {(vdd < 1.71 ? 0.098 : (vdd < 1.89 ? 0.070 : 0.056)) / 0.8}
.param r_phrn_f = {(vdd < 1.71 ? 0.188 : (vdd < 1.89 ? 0.150 : 0.131)) / 0.8}
.param r_phrn_r = {(vdd < 1.71 ? 0.224 : (vdd < 1.89 ? 0.161 : 0.136)) / 0.8}
.param r_phnb_r = {(vdd < 1.71 ? 0.364 : (vdd < 1.89 ? 0.257 : 0.212)) / 0.8}
.param r_phnb_f = {(vdd < 1.71 ? 0.164 : (vdd < 1.89 ? 0.139 : 0.131)) / 0.8}
* Delay from each source to the core's pin (ns)
* Each source's 50 % point is placed this much ahead of its edge's time.
.param d_ph1e_f = {vdd < 1.71 ? 0.100 : (vdd < 1.89 ? 0.079 : 0.068)}
.param d_ph1e_r = {vdd < 1.71 ? 0.359 : (vdd < 1.89 ? 0.233 : 0.177)}
.param d_ph1_f = {vdd < 1.71 ? 0.192 : (vdd < 1.89 ? 0.133 : 0.104)}
.param d_ph1_r = {vdd < 1.71 ? 0.276 : (vdd < 1.89 ? 0.188 : 0.152)}
.param d_ph2_r = {vdd < 1.71 ? 0.175 : (vdd < 1.89 ? 0.118 : 0.092)}
.param d_ph2_f = {vdd < 1.71 ? 0.069 : (vdd < 1.89 ? 0.053 : 0.044)}
.param d_cmp_r = {vdd < 1.71 ? 0.123 : (vdd < 1.89 ? 0.082 : 0.061)}
.param d_cmp_f = {vdd < 1.71 ? 0.100 : (vdd < 1.89 ? 0.070 : 0.054)}
* Edges after the decision, moved later by t_late (ns)
* In the monitor those edges wait for DONE, which comes later for a decision near the threshold.
* A bench that decides near the threshold (the model bench) moves them by its longest decision.
.param t_late=0
.param s_ph1e_f = {t_ph1e_f - d_ph1e_f} s_ph1e_r = {t_ph1e_r - d_ph1e_r + t_late}
.param s_ph1_f = {t_ph1_f - d_ph1_f} s_ph1_r = {t_ph1_r - d_ph1_r + t_late}
.param s_ph2_r = {t_ph2_r - d_ph2_r} s_ph2_f = {t_ph2_f - d_ph2_f + t_late}
.param s_cmp_r = {t_cmp_r - d_cmp_r} s_cmp_f = {t_cmp_f - d_cmp_f + t_late}

* Sources through 100 Ohm
* The clockgen drivers below invert. A pulse's first edge has its 50 % point at tclk0 + 0.5 ns + s,
* where CLK's 50 % rise is at tclk0 + 0.5 ns. At t = 0 the core tracks: PH1 and PH1E high, PH2,
* CMPCLK and GR* low, GN* high.
VSPH1E ph1e_s 0 PULSE(0 {vdd} {tclk0 + (0.5 + s_ph1e_f - r_ph1e_f / 2) * 1n} {r_ph1e_f * 1n} {r_ph1e_r * 1n}
+ {(s_ph1e_r - s_ph1e_f - (r_ph1e_f + r_ph1e_r) / 2) * 1n} {tclk})
VSPH1 ph1_s 0 PULSE(0 {vdd} {tclk0 + (0.5 + s_ph1_f - r_ph1_f / 2) * 1n} {r_ph1_f * 1n} {r_ph1_r * 1n}
+ {(s_ph1_r - s_ph1_f - (r_ph1_f + r_ph1_r) / 2) * 1n} {tclk})
VSPH2 ph2_s 0 PULSE({vdd} 0 {tclk0 + (0.5 + s_ph2_r - r_ph2_r / 2) * 1n} {r_ph2_r * 1n} {r_ph2_f * 1n}
+ {(s_ph2_f - s_ph2_r - (r_ph2_r + r_ph2_f) / 2) * 1n} {tclk})
VSCMP cmp_s 0 PULSE({vdd} 0 {tclk0 + (0.5 + s_cmp_r - r_cmp_r / 2) * 1n} {r_cmp_r * 1n} {r_cmp_f * 1n}
+ {(s_cmp_f - s_cmp_r - (r_cmp_r + r_cmp_f) / 2) * 1n} {tclk})
VSPHRN phrn_s 0 PULSE({vdd} 0 {tclk0 + (0.5 + t_phrn_f - r_phrn_f / 2) * 1n} {r_phrn_f * 1n} {r_phrn_r * 1n}
+ {(t_phrn_r + t_late - t_phrn_f - (r_phrn_f + r_phrn_r) / 2) * 1n} {tclk})
VSPHNB phnb_s 0 PULSE(0 {vdd} {tclk0 + (0.5 + t_phnb_r - r_phnb_r / 2) * 1n} {r_phnb_r * 1n} {r_phnb_f * 1n}
+ {(t_phnb_f + t_late - t_phnb_r - (r_phnb_r + r_phnb_f) / 2) * 1n} {tclk})
RSPH1E ph1e_s ph1e_in 100
RSPH1 ph1_s ph1_in 100
RSPH2 ph2_s ph2_in 100
RSCMP cmp_s cmp_in 100
RSPHRN phrn_s phrn 100
RSPHNB phnb_s phnb 100

* clockgen's output stages
XPEN ph1e ph1e_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPEN: PH1E's pull-down, the sampling edge
XPEP ph1e ph1e_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPEP
XPH1N ph1 ph1_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPH1N: ends the track phase
XPH1P ph1 ph1_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; clockgen's XPH1P: starts it (the bootstrap's CLKS)
XPH2N ph2 ph2_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPH2N
XPH2P ph2 ph2_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; clockgen's XPH2P
XC2N cmpclk cmp_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; clockgen's XC2N
XC2P cmpclk cmp_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XC2P

* Other gates on the phase lines
* Each is a kit device of its size with source and drain on its rail, which gives its gate
* capacitance without the small Miller part.
* on PH1: clockgen D2 (XA2P, XA2N), CMPCLK's NOR (XC0N2, XC0P2); ctrl PH1B (XP1BN, XP1BP), PHN's
* latch (XPNN1, XPNP1), FLAG latch (XLTN, XLKP2)
XLA2P vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XA2P: long, about 20 fF, the largest load on PH1
XLA2N vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XA2N
XLC0N2 vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XC0N2
XLC0P2 vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XC0P2
XLP1BN vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XP1BN
XLP1BP vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XP1BP
XLPNN1 vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XPNN1
XLPNP1 vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; XPNP1
XLLTN vss ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XLTN
XLLKP2 vdd ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XLKP2
* on PH1E: clockgen D1 (XA1P, XA1N), PH1's NOR (XP1N1, XP1P1)
XLA1P vdd ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XA1P: long, about 15 fF
XLA1N vss ph1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XA1N
XLP1N1 vss ph1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XP1N1
XLP1P1 vdd ph1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XP1P1
* on PH2: clockgen D3 (XA3P, XA3N); ctrl PH2B (XP2BN, XP2BP), PHR's delay (XB4P1)
XLA3P vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XA3P: long, about 15 fF
XLA3N vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XA3N
XLP2BN vss ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XP2BN
XLP2BP vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XP2BP
XLB4P1 vdd ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XB4P1
* CMPCLK loads only the core's comparator

* ctrl's output pairs, gate for gate
* Each pair's feedback gates are the other line's load in the monitor.
*   GR = NOR3(PHRN, TB, GN), GN = AOI21(PHNB AND T ; GR)
.subckt cb_pair PHRN PHNB T TB GR GN VDD VSS
XRN1 GR PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; ctrl's XRkN1
XRN2 GR TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRkN2
XRN3 GR GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRkN3
XRP1 ra PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRkP1
XRP2 rb TB ra VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRkP2
XRP3 GR GN rb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRkP3
XNN1 na PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNkN1
XNN2 GN T na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNkN2
XNN3 GN GR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNkN3
XNP1 nb PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNkP1
XNP2 nb T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNkP2
XNP3 GN GR nb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNkP3
.ends cb_pair
*   GRR = NOR(PHRN, GNR), GNR = NOR(PHNB, GRR)
.subckt cb_pairr PHRN PHNB GRR GNR VDD VSS
XRRN1 GRR PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; ctrl's XRRN1
XRRN2 GRR GNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRRN2
XRRP1 rra PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRRP1
XRRP2 GRR GNR rra VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XRRP2
XNRN1 GNR PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNRN1
XNRN2 GNR GRR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNRN2
XNRP1 nra PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNRP1
XNRP2 GNR GRR nra VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XNRP2
.ends cb_pairr
* Static pair inputs T and TB from trim_code and hys, through 100 Ohm
* HYS = FLAG AND HYST_EN is an input of the core alone. Benches may alter VTk and VTBk between cycles.
.param trim_code=32 hys=0
VT5 t5_s 0 DC {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
VT4 t4_s 0 DC {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
VT3 t3_s 0 DC {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
VT2 t2_s 0 DC {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
VT1 t1_s 0 DC {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
VT0 t0_s 0 DC {vdd * (trim_code - 2 * floor(trim_code / 2))}
VTH th_s 0 DC {vdd * hys}
VTB5 tb5_s 0 DC {vdd * (1 - (floor(trim_code / 32) - 2 * floor(trim_code / 64)))}
VTB4 tb4_s 0 DC {vdd * (1 - (floor(trim_code / 16) - 2 * floor(trim_code / 32)))}
VTB3 tb3_s 0 DC {vdd * (1 - (floor(trim_code / 8) - 2 * floor(trim_code / 16)))}
VTB2 tb2_s 0 DC {vdd * (1 - (floor(trim_code / 4) - 2 * floor(trim_code / 8)))}
VTB1 tb1_s 0 DC {vdd * (1 - (floor(trim_code / 2) - 2 * floor(trim_code / 4)))}
VTB0 tb0_s 0 DC {vdd * (1 - (trim_code - 2 * floor(trim_code / 2)))}
VTBH tbh_s 0 DC {vdd * (1 - hys)}
RT5 t5_s t5 100
RT4 t4_s t4 100
RT3 t3_s t3 100
RT2 t2_s t2 100
RT1 t1_s t1 100
RT0 t0_s t0 100
RTH th_s th 100
RTB5 tb5_s tb5 100
RTB4 tb4_s tb4 100
RTB3 tb3_s tb3 100
RTB2 tb2_s tb2 100
RTB1 tb1_s tb1 100
RTB0 tb0_s tb0 100
RTBH tbh_s tbh 100
*           PHRN PHNB T   TB  GR  GN
XP5 phrn phnb t5 tb5 gr5 gn5 vdd vss cb_pair
XP4 phrn phnb t4 tb4 gr4 gn4 vdd vss cb_pair
XP3 phrn phnb t3 tb3 gr3 gn3 vdd vss cb_pair
XP2 phrn phnb t2 tb2 gr2 gn2 vdd vss cb_pair
XP1 phrn phnb t1 tb1 gr1 gn1 vdd vss cb_pair
XP0 phrn phnb t0 tb0 gr0 gn0 vdd vss cb_pair
XPH phrn phnb th tbh grh gnh vdd vss cb_pair
XPR phrn phnb grr gnr vdd vss cb_pairr
* Wire estimates, ctrl to the array's switches
CWGR5 gr5 vss 5f
CWGR4 gr4 vss 5f
CWGR3 gr3 vss 5f
CWGR2 gr2 vss 5f
CWGR1 gr1 vss 5f
CWGR0 gr0 vss 5f
CWGRH grh vss 5f
CWGRR grr vss 5f
CWGN5 gn5 vss 5f
CWGN4 gn4 vss 5f
CWGN3 gn3 vss 5f
CWGN2 gn2 vss 5f
CWGN1 gn1 vss 5f
CWGN0 gn0 vss 5f
CWGNH gnh vss 5f
CWGNR gnr vss 5f

* OUTP and OUTN loads
* srlatch's and clockgen's skewed input inverters, each output on the gates that it drives there.
XIPP pb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; srlatch's XIPP
XIPN pb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; srlatch's XIPN
XINP nb outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; srlatch's XINP
XINN nb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; srlatch's XINN
XDAP dpb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clockgen's XDAP
XDAN dpb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; clockgen's XDAN
XDBP dnb outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clockgen's XDBP
XDBN dnb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; clockgen's XDBN
* Gates the inverters drive
* srlatch's NAND inputs XQP1/XQN1 and XBP1/XBN1, clockgen's DONE NAND XDNP1/XDNN1 and XDNP2/XDNN2.
XLQP1 vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XQP1
XLQN1 vss pb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XQN1
XLBP1 vdd nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XBP1
XLBN1 vss nb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XBN1
XLDNP1 vdd dpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XDNP1
XLDNN1 vss dpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XDNN1
XLDNP2 vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; XDNP2
XLDNN2 vss dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; XDNN2
CWOUTP outp vss 3f ; cells/monitor.spice: comparator to the SR latch and the DONE gate, about 30 um
CWOUTN outn vss 3f ; matched to OUTP
CWPB pb vss 0.5f ; srlatch's wire estimate
CWNB nb vss 0.5f ; srlatch's wire estimate

