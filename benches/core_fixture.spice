* moire-trip core fixture: the drawn core (cell `core`) in place, as the monitor drives and loads it.
* Included by benches/core_boot.sp (signoff/core.toml) and by the model bench's core decks
* (moire/model.py). The deck adds VVMON (node vmon_s to 0, through RVMON's 1 kOhm below).
* Parameters: vdd, tclk, tclk0 (CLK's first rising edge), trim_code (0..63) and hys (0 or 1) for
* the bottom-plate pairs' static inputs.
*
* Nothing ideal stands between the core and what drives it. Each phase and bottom-plate line is
* driven by kit copies of the stage that drives it in the monitor (clockgen's output inverters,
* ctrl's NOR/AOI pairs), whose inputs come from sources through 100 Ohm with the edges of those
* inputs in the monitor; each line carries the gates that load it in the monitor (clockgen's and
* ctrl's inputs, as kit devices) and cells/monitor.spice's wire estimates. The sources are placed
* so that the edges at the core's pins fall where the whole monitor puts them at the run's corner
* (tables below). A bit that is off (T low) holds its GR low and GN high through its own ctrl pair.
*
* Probes: the core's own nets labelled in its top cell, v(xdut.vgate), v(xdut.x), v(xdut.y),
* v(xdut.vbot): one name serves the schematic and the extraction.
.param tclk=1u tclk0=0.25u

XDUT vdd vss vrefn vmon vref ph1 ph1e ph2 cmpclk gr5 gr4 gr3 gr2 gr1 gr0 grh grr
+ gn5 gn4 gn3 gn2 gn1 gn0 gnh gnr outp outn core

* ---- supplies and analog inputs (architecture.md, "Sources and loads"; benches/fixture.spice) ----
* VDD and VSS, 1 Ohm of grid and bond wire each; the drivers below share them, as clockgen and ctrl
* share the core's supply in the monitor
VVDD vdd_s 0 DC {vdd}
RVDD vdd_s vdd 1
RVSS 0 vss 1
* the reference through 1 kOhm, its quiet return VREFN through 1 Ohm
VVREF vref_s 0 DC 0.6
RVREF vref_s vref 1k
RVREFN 0 vrefn 1
* VMON through 1 kOhm from the deck's VVMON (node vmon_s)
RVMON vmon_s vmon 1k

* ---- edge times ----------------------------------------------------------------------------------
* t_*: the 50 % crossing at the core's pin in the whole monitor, in ns after CLK's 50 % rise, in the
* cycles at VMON = 1.5 V, code 32, HYST_EN 0. At VMON 0, 0.5 and 1.0 V the decision, and so every
* edge from PH2's fall on, comes up to 1.3 ns (tt), 14 to 17 ns (ss_cold) or -0.2 to +0.4 ns
* (ff_hot) later; this bench keeps the 1.5 V timing at every level (moved to the 1.0 V timing at
* ss_cold, drive_min_v changed by less than 0.1 mV). Source: the monitor with the drawn core's
* extraction (build/layout/core.gds, LVS matched) and the schematics of clockgen, ctrl and srlatch
* (cells/ at 66ffcc8 with the working tree's bootstrap: VGATE a port, XMGN1 l = 0.5, XMHP w = 0.84,
* no estimated wire loads in the core), in benches/fixture.spice with boot.sp's VMON staircase, run
* through `signoff sim` at each corner of signoff/core.limits.toml (caps high at ss_cold, low at
* ff_hot), edges read off the waveforms of cycles 13 and 14 (their mean).
* Each table is keyed on the corner's supply, which is distinct at the three corners; at any other
* supply the nearest corner's edges apply.
*   line     edge  tt (10-90 %)       ss_cold             ff_hot
*   PH1E     fall    0.392 (0.13)        0.666 (0.15)        0.247 (0.12)     the sample
*   PH1      fall    5.178 (0.17)        8.279 (0.19)        3.706 (0.15)
*   PH2      rise   12.404 (0.17)       20.107 (0.22)        8.954 (0.15)
*   GNR      fall   17.538 (0.18)       28.284 (0.23)       12.648 (0.15)     (GN5 17.559 / 28.322 / 12.663)
*   GRR      rise   17.876 (0.60)       28.870 (0.95)       12.873 (0.44)     (GR5 18.072 / 29.234 / 13.000)
*   CMPCLK   rise  500.332 (0.18)      500.584 (0.25)      500.232 (0.14)
*   PH2      fall  506.140 (0.08)      519.187 (0.09)      503.697 (0.07)
*   GRR      fall  506.550 (0.13)      519.808 (0.17)      504.005 (0.11)     (GR5 506.555 / 519.815 / 504.009)
*   PH1E     rise  511.053 (0.41)      527.086 (0.59)      507.233 (0.34)
*   PH1      rise  511.329 (0.34)      527.532 (0.47)      507.441 (0.28)     the track phase starts
*   CMPCLK   fall  511.506 (0.11)      527.837 (0.14)      507.557 (0.09)
*   GNR      rise  511.836 (0.74)      528.374 (1.17)      507.784 (0.54)     (GN5 511.805 / 528.317 / 507.765)
.param t_ph1e_f = {vdd < 1.71 ? 0.666 : (vdd < 1.89 ? 0.392 : 0.247)}
.param t_ph1e_r = {vdd < 1.71 ? 527.086 : (vdd < 1.89 ? 511.053 : 507.233)}
.param t_ph1_f = {vdd < 1.71 ? 8.279 : (vdd < 1.89 ? 5.178 : 3.706)}
.param t_ph1_r = {vdd < 1.71 ? 527.532 : (vdd < 1.89 ? 511.329 : 507.441)}
.param t_ph2_r = {vdd < 1.71 ? 20.107 : (vdd < 1.89 ? 12.404 : 8.954)}
.param t_ph2_f = {vdd < 1.71 ? 519.187 : (vdd < 1.89 ? 506.140 : 503.697)}
.param t_cmp_r = {vdd < 1.71 ? 500.584 : (vdd < 1.89 ? 500.332 : 500.232)}
.param t_cmp_f = {vdd < 1.71 ? 527.837 : (vdd < 1.89 ? 511.506 : 507.557)}
* ctrl's PHRN and PHNB themselves (same runs, same cycles; ns after CLK's rise at tt, ss_cold,
* ff_hot), which the sources below reproduce at the inputs of the copied ctrl pairs: the pairs then
* make GR*/GN* and their break-before-make order as ctrl does, and the GR/GN rows above are checks.
*   PHRN     fall 17.302  27.893  12.482   rise 506.441  519.641  503.924
*   PHNB     rise 17.387  28.045  12.541   fall 511.448  527.706  507.533
.param t_phrn_f = {vdd < 1.71 ? 27.893 : (vdd < 1.89 ? 17.302 : 12.482)}
.param t_phrn_r = {vdd < 1.71 ? 519.641 : (vdd < 1.89 ? 506.441 : 503.924)}
.param t_phnb_r = {vdd < 1.71 ? 28.045 : (vdd < 1.89 ? 17.387 : 12.541)}
.param t_phnb_f = {vdd < 1.71 ? 527.706 : (vdd < 1.89 ? 511.448 : 507.533)}
* r_*: the source's edge, 0 to 100 %, in ns: the 10-90 % time of the driver's input in the same
* monitor runs (clockgen's P1B, N1B, P2B, CKB; ctrl's PHRN, PHNB) over 0.8, so that each driver
* switches as fast as it does in the monitor. (With 1 ns source edges the pins' edges came out two
* to three times slower than the monitor's, 0.27 against 0.10 ns for PH1E's fall at tt, and
* drive_min_v 4.4 mV lower at ss_cold, on the extraction.)
*   input    edge (line's edge)   tt      ss_cold  ff_hot   (10-90 %, ns)
*   N1B      rise (PH1E fall)      0.056   0.075   0.048
*   N1B      fall (PH1E rise)      0.077   0.097   0.063
*   P1B      rise (PH1 fall)       0.268   0.369   0.209
*   P1B      fall (PH1 rise)       0.131   0.161   0.121
*   P2B      fall (PH2 rise)       0.091   0.115   0.073
*   P2B      rise (PH2 fall)       0.061   0.083   0.052
*   CKB      fall (CMPCLK rise)    0.064   0.074   0.054
*   CKB      rise (CMPCLK fall)    0.070   0.098   0.056
*   PHRN     fall (GRR, GR5 rise)  0.150   0.188   0.131
*   PHRN     rise (GRR, GR5 fall)  0.161   0.224   0.136
*   PHNB     rise (GNR, GN5 fall)  0.257   0.364   0.212
*   PHNB     fall (GNR, GN5 rise)  0.139   0.164   0.131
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
* d_*: this bench's delay from a source's 50 % point to the same edge's 50 % point at the core's pin
* (drivers and loads as below, the core's extraction), measured on this deck through `signoff sim`
* at each corner; each source leads its target by it: its 50 % point is at s = t - d. So placed,
* each clockgen line's edges land within 2 ps of the monitor's, GR*/GN* (made by the copied pairs
* from PHRN and PHNB) within 20 ps, and every 10-90 % time within 0.03 ns.
.param d_ph1e_f = {vdd < 1.71 ? 0.100 : (vdd < 1.89 ? 0.079 : 0.068)}
.param d_ph1e_r = {vdd < 1.71 ? 0.359 : (vdd < 1.89 ? 0.233 : 0.177)}
.param d_ph1_f = {vdd < 1.71 ? 0.192 : (vdd < 1.89 ? 0.133 : 0.104)}
.param d_ph1_r = {vdd < 1.71 ? 0.276 : (vdd < 1.89 ? 0.188 : 0.152)}
.param d_ph2_r = {vdd < 1.71 ? 0.175 : (vdd < 1.89 ? 0.118 : 0.092)}
.param d_ph2_f = {vdd < 1.71 ? 0.069 : (vdd < 1.89 ? 0.053 : 0.044)}
.param d_cmp_r = {vdd < 1.71 ? 0.123 : (vdd < 1.89 ? 0.082 : 0.061)}
.param d_cmp_f = {vdd < 1.71 ? 0.100 : (vdd < 1.89 ? 0.070 : 0.054)}
* t_late (ns, default 0): every edge that follows the decision (PH2's fall, PH1E's and PH1's rise,
* CMPCLK's fall, GRR's fall and GNR's rise) moved this much later. In the monitor those edges follow
* DONE, so a decision near the comparator's threshold, which takes longer, delays them; fixed sources
* can't follow it, so a bench that decides near the threshold (the model bench) moves them by the
* longest decision it allows. X, Y and the decision are made before them.
.param t_late=0
.param s_ph1e_f = {t_ph1e_f - d_ph1e_f} s_ph1e_r = {t_ph1e_r - d_ph1e_r + t_late}
.param s_ph1_f = {t_ph1_f - d_ph1_f} s_ph1_r = {t_ph1_r - d_ph1_r + t_late}
.param s_ph2_r = {t_ph2_r - d_ph2_r} s_ph2_f = {t_ph2_f - d_ph2_f + t_late}
.param s_cmp_r = {t_cmp_r - d_cmp_r} s_cmp_f = {t_cmp_f - d_cmp_f + t_late}

* ---- sources through 100 Ohm, one for the input of each clockgen driver and one each for ctrl's
* PHRN and PHNB, which feed the inputs of ctrl's eight output pairs as in ctrl. The drivers invert.
* PULSE(from to delay rise fall width period): the first edge's 50 % point is at tclk0 + 0.5 ns + s
* (CLK's 50 % point is at tclk0 + 0.5 ns), the second's at tclk0 + 0.5 ns + the second s.
* At t = 0 the core is in its track phase: PH1, PH1E high; PH2, CMPCLK, GR* low; GN* high.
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

* ---- clockgen's output stages (cells/clockgen.spice), one finger each ----------------------------
XPEN ph1e ph1e_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPEN: PH1E's pull-down, the sampling edge
XPEP ph1e ph1e_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPEP
XPH1N ph1 ph1_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPH1N: ends the track phase
XPH1P ph1 ph1_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; clockgen's XPH1P: starts it (the bootstrap's CLKS)
XPH2N ph2 ph2_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XPH2N
XPH2P ph2 ph2_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; clockgen's XPH2P
XC2N cmpclk cmp_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; clockgen's XC2N
XC2P cmpclk cmp_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; clockgen's XC2P

* ---- the other gates on the phase lines in the monitor (clockgen's delays and NORs, ctrl's inputs),
* as kit devices of their sizes with source and drain on the rail that feeds them: their gate
* capacitance on the line, without the small Miller part through their drains' overlap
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

* ---- ctrl's output pairs (cells/ctrl.spice), copied gate for gate: each pair's feedback gates are the
* other line's load in the monitor. Static inputs T (TRIMk, HYS) and TB (its inverse) on the rails.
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
* The pairs' static inputs T and TB (ctrl's buffered TRIMk and its inverse, HYS and its inverse): the
* tester's logic through 100 Ohm, from the parameters trim_code and hys (HYS = FLAG AND HYST_EN, which
* in the core alone is an input). Benches may alter VTk / VTBk between cycles.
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
* cells/monitor.spice's wire estimates: ctrl to the array's switches, about 50 um each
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

* ---- OUTP and OUTN as the monitor loads them: srlatch's and clockgen's skewed input inverters, each
* output on the gates that it drives there, and the wire estimates ------------------------------
XIPP pb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; srlatch's XIPP
XIPN pb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; srlatch's XIPN
XINP nb outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; srlatch's XINP
XINN nb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; srlatch's XINN
XDAP dpb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clockgen's XDAP
XDAN dpb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; clockgen's XDAN
XDBP dnb outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; clockgen's XDBP
XDBN dnb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; clockgen's XDBN
* the gates those inverters drive (srlatch's NAND inputs XQP1/XQN1 and XBP1/XBN1, clockgen's DONE
* NAND XDNP1/XDNN1 and XDNP2/XDNN2), source and drain on their rails as above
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

