* moire-trip bootstrapped sampling switch (cell `bootstrap`).
* Ports: VDD VSS supply; VMON the monitored rail (0-1.5 V); CLKS = PH1, high = track;
* VBOT the bottom plates of C_S (445 fF + ~30 fF of wire).
* The classic charge pump: in hold, M1 and M2 charge CB to VDD while M5/M5A hold VGATE at VSS;
* in track, M3 puts CB's bottom on VMON and M4 puts CB's top on VGATE, so that MS sees
*   drive = VGATE - VMON = (CB*VDD - Cg*VMON) / (CB + C_L)
* with C_L all the load on CB_TOP and VGATE and Cg its part to fixed rails. Here
* C_L ~ 21 fF (gates of MS, M3, M4A, M1: ~4 fF; junctions of M1, M4, M5A and N5 through M5A: ~4 fF;
* n-well of M1/M4: ~4 fF; wires: 5 fF; M4's and M1's overlap and channel: ~4 fF), CB = 2 fF x
* (10.15 um)^2 = 206 fF ~ 10x C_L and ~80x Cgg(MS).
* SOA: no device sees more than VDD across gate-source, gate-drain or drain-source; M5A, the
* cascode of the pull-down, takes VGATE's VMON + drive (~3.3 V at 1.98 V) with M5 holding N5 near
* VDD - Vt, and M5 is weaker than M5A so that N5 cannot fall ahead of VGATE at the start of hold.
* Junctions: as = ad = 0.29 W, ps = pd = 2 (W + 0.29) for one finger of width W (um).
* Internal nodes (benches probe them): VGATE, CB_TOP, CB_BOT, G4, N5, CLKSB.

.subckt bootstrap VDD VSS VMON CLKS VBOT

* local inverter: CLKSB drives only M2 and M5 (~2 fF), so a minimum pair gives < 0.2 ns edges
XMIN CLKSB CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: 2 fF load
XMIP CLKSB CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x the NMOS for even edges

* the sampling switch
XMS VMON VGATE VBOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; Ron ~2 kOhm at ss_cold, VMON 1.5 V: tau (1k + Ron) x 475 fF ~ 1.5 ns, 0.05 mV in ~20 ns of 470 ns; Cgg ~2.5 fF sets CB's floor

* hold: CB to VDD
XM1 CB_TOP VGATE VDD CB_TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: tops up CB by ~0.3 V over 500 ns; its drain and well load CB_TOP
XM2 CB_BOT CLKSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: slower than M5, so VGATE falls before CB's bottom does

* track: CB across VMON and VGATE
XM3 CB_BOT VGATE VMON VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; lifts CB_BOT (~30 fF effective) in ~1 ns; small gate on VGATE
XM4 VGATE G4 CB_TOP CB_TOP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; passes CB_TOP to VGATE (~12 fF) in < 1 ns at ss_cold
XM4A G4 VGATE VMON VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: holds G4 at VMON, no DC load
XM4B G4 CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: lifts G4 (~2 fF) to VDD to open M4 at the start of hold
XM4C G4 CLKS CB_BOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: pulls G4 to CB_BOT at the start of track

* hold: VGATE to VSS through the cascode M5A
XM5 N5 CLKSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weaker than M5A (long L): N5 stays up while M5A discharges VGATE
XM5A VGATE VDD N5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; cascode, gate at VDD: keeps N5 <= VDD - Vt; 2x M5's W/L x 3 so its Vds stays <= VDD

* the bootstrap capacitor: capm (first pin) on CB_TOP, met3 (second pin) on CB_BOT
XCB CB_TOP CB_BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF = 10x C_L: drive >= 1.35 V at ss_cold, VMON 1.5 V

* estimated parasitic loads (removed when the core is drawn and extracted)
CWG VGATE VSS 3f ; VGATE: ~25 um of met1/met2 to MS, M3, M4A, M1 gates and M5A's drain at ~0.12 fF/um
CWTOP CB_TOP VSS 2f ; CB_TOP: ~15 um of met1 from CB's capm via to M1 and M4
CWNW CB_TOP VSS 4f ; M1/M4 shared n-well on CB_TOP (~2.5 x 2 um, 9 um of edge) to the substrate, reverse-biased 1.8-3.3 V
CWBOT CB_BOT VSS 6f ; CB's met3 bottom plate (~11 x 11 um) to the substrate, plus ~10 um of met1 to M2, M3, M4C
.ends bootstrap
