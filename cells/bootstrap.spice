* moire-trip bootstrapped sampling switch (cell `bootstrap`).
* Ports: VDD VSS supply; VMON the monitored rail (0-1.5 V); CLKS = PH1, high = track;
* VBOT the bottom plates of C_S (445 fF + ~30 fF of wire).
* The classic charge pump: in hold, M1 and M2 charge CB to VDD while M5/M5A hold VGATE at VSS;
* in track, M3 puts CB's bottom on the switch's output VBOT and M4 puts CB's top on VGATE, so that
* MS sees
*   drive = VGATE - VMON = (CB*VDD - Cg*VMON) / (CB + C_L)   once VBOT has settled on VMON
* with C_L the load that CB charges from VSS at each track (VGATE's side: gates of MS, M3, M4A, M1,
* junctions of M4, M5A and N5, wire) and Cg its part to fixed rails. From this cell's own drive at
* tt (benches/blocks/bootstrap_tb.sp: 1.713 V at VMON 0, 1.643 V at 1.5 V), C_L ~ 10 fF and
* Cg ~ 10 fF against CB = one 10 x 10 um MIM (about 206 fF with its edge): CB ~ 20x C_L and ~80x Cgg(MS).
*
* Every device is kept near |Vgs|, |Vgd|, |Vds| <= VDD over whole cycles, edges included (DR5):
* - Referenced to VBOT, not VMON (M3, M4A, M4C): VBOT starts each track at VREFN; with CB's bottom
*   on VMON, VGATE jumped to VMON + VDD while MS's source was still at 0 (2.2 V across MS at 1.98 V,
*   VMON 1.5 V). On VBOT, VGATE - VBOT stays at CB's voltage while VBOT charges, and G4 sits on
*   VBOT, so M4 sees CB's voltage too. After PH1E has isolated X, what VBOT does is out of the sample.
* - The turn-off runs in order, self-timed by CB's bottom: M2 pulls CB_BOT down while M4 stays on,
*   so VGATE comes down with CB_TOP by VBOT (the level shift); only when CB_BOT is below ~0.6 V does
*   G5 = NOR(CLKS, CB_BOT) rise, turn M5 on (VGATE to VSS) and, through G5B, M4B (M4 off, CB keeps
*   its charge). M5 on at once let N5 fall to ~0.8 V with VGATE still at VMON + VDD (2.2 V across
*   M5A); M4 held on by G4 at VMON 0 let M5 drag CB_TOP down and CB_BOT below VSS.
* - The level shift is slow enough for VGATE to follow CB_TOP through M4 (M2 long, M3 longer so
*   that M2 wins by 3x; M4 wide): a VGATE lagging CB_TOP put VGATE - CB_BOT > VDD across M3.
* - M4 turns on slowly at the start of track (M4C long), so VGATE draws CB's charge gently.
* - XM5D, half of M5's channel, gated by G5B, takes back the channel charge M5 leaves on N5 and
*   VGATE as it turns off.
* Left over (benches/soa.sp, benches/blocks/bootstrap_tb.sp, docs/failures.md "Bootstrap SOA"):
* edge coupling of 30-65 mV beyond the rails at 1.98 V (VGATE and N5 as M5 turns off, G5 and CLKSB
* as PH1 rises, G5B as G5 rises, VBOT and G4 as VGATE draws its charge through CB from C_S), and
* CB_BOT down to about -0.5 V (its junctions forward-biased for ~0.3 ns) at the start of track,
* before M3 conducts.
* Junctions: as = ad = 0.29 W, ps = pd = 2 (W + 0.29) for one finger of width W (um).
* VGATE is a port so that benches probe it by one name on the schematic and on the drawn core's
* extraction (v(...xcore.vgate)); internal nodes: CB_TOP, CB_BOT, G4, N5, CLKSB, G5, G5B.

.subckt bootstrap VDD VSS VMON CLKS VBOT VGATE

* local inverter: CLKSB drives M2 only (~2 fF)
XMIN CLKSB CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: 2 fF load, < 0.2 ns edges
XMIP CLKSB CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum

* G5 = NOR(CLKS, CB_BOT), ratioed: in hold the pull-up loses to XMGN2 while CB_BOT > ~0.6 V (the
* ~0.3 ns of the level shift); no pfet takes CB_BOT on its gate, which dips below VSS at the start
* of track. No static current: CB_BOT is at VSS through the rest of hold, CLKS is high in track.
XMGN1 G5 CLKS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; l=0.5: G5 falls slower, so G5B lifts M5D while M5 still conducts: VGATE's dip at track start 76 -> 51 mV at ff_hot (failures.md, attempt 3)
XMGN2 G5 CB_BOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: ~2.5x XMGP1, so G5 stays low until CB_BOT is below ~0.6 V
XMGP1 G5 CLKS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: the weak side of the ratio; G5 (~3 fF) up in ~0.2 ns once CB_BOT is low
* G5B = NOT G5: M4B's gate and the dummy's
XMHN G5B G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: ~2 fF load
XMHP G5B G5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: holds G5B at VDD while N5 rises under M5D's gate as track starts (G5B 2.036 -> ~2.02 V at ff_hot)

* the sampling switch
XMS VMON VGATE VBOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; Ron ~2 kOhm at ss_cold, VMON 1.5 V: tau (1k + Ron) x 475 fF ~ 1.5 ns, 0.05 mV in ~20 ns of 470 ns; Cgg ~2.5 fF sets CB's floor

* hold: CB to VDD
XM1 CB_TOP VGATE VDD CB_TOP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: tops up CB by ~0.3 V over 500 ns; its drain and well load CB_TOP
XM2 CB_BOT CLKSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; l=0.3: the level shift takes ~0.3 ns, slow enough for VGATE to follow CB_TOP; 3x M3, so it wins against M3

* track: CB across VBOT and VGATE
XM3 CB_BOT VGATE VBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: a third of M2; still lifts CB_BOT (~30 fF effective) with VBOT in ~2 ns
XM4 VGATE G4 CB_TOP CB_TOP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; 3x minimum: VGATE (~12 fF) follows CB_TOP within ~0.1 V through the level shift
XM4A G4 VGATE VBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: holds G4 on VBOT in track (no DC load) and loses to M4B once G5B falls
XM4B G4 G5B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: lifts G4 (~3 fF) to VDD after the level shift, keeps M4 open through hold
XM4C G4 CLKS VBOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: pulls G4 to VBOT over ~0.3 ns at the start of track, so M4 turns on gradually

* hold: VGATE to VSS through the cascode M5A
XM5 N5 G5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weaker than M5A (long L): N5 stays near 1 V while M5A discharges VGATE from ~2.4 V
XM5D N5 G5B N5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; dummy, half M5's channel: takes back M5's channel charge from N5 as M5 turns off
XM5A VGATE VDD N5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; cascode, gate at VDD: keeps N5 <= VDD - Vt; 2x M5's W/L x 3 so its Vds stays <= VDD

* the bootstrap capacitor: capm (first pin) on CB_TOP, met3 (second pin) on CB_BOT
XCB CB_TOP CB_BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF ~ 20x C_L: drive 1.47 V at ss_cold, VMON 1.5 V (budget >= 1.35 V)

.ends bootstrap
