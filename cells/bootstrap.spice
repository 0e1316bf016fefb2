* Bootstrapped sampling switch

.subckt bootstrap VDD VSS VMON CLKS VBOT VGATE

* local inverter
XMIN CLKSB CLKS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: drives M2's gate only
XMIP CLKSB CLKS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: thick pfet |Vt| ~1 V at ss_cold

* G5 = NOR(CLKS, CB_BOT), ratioed
* No pfet takes CB_BOT on its gate, which dips below VSS at the start of track. No static current:
* CB_BOT is at VSS through the rest of hold, and CLKS is high in track.
XMGN1 G5 CLKS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMGN2 G5 CB_BOT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: wins over XMGP1 while CB_BOT is above ~1 V
XMGP1 G5 CLKS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: the weak side of the ratio

* G5B = NOT G5
XMHN G5B G5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XMHP G5B G5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: thick pfet

* sampling switch
XMS VMON VGATE VBOT VBOT sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; Ron ~2 kOhm at ss_cold: (1k + Ron) x 475 fF ~ 1.5 ns; Cgg ~2.5 fF sets CB's floor

* hold: CB to VDD
XM1 CB_TOP VGATE VDD CB_TOP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: tops up CB over 500 ns
XM2 CB_BOT CLKSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: wins against M3 at the start of hold

* track: CB across VBOT and VGATE
XM3 CB_BOT VGATE VBOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.75 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; l=0.75: at l=1 CB_BOT lagged VBOT by 45 mV 20 ns into track at ss_cold; at l=0.5 its fight with M2 at the start of hold drew 0.03 uA more
XM4 VGATE G4 CB_TOP CB_TOP sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; 3 fingers: |Vt| ~1 V leaves ~0.5 V of overdrive at ss_cold
XM4A G4 VGATE VBOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: holds G4 on VBOT in track and loses to M4B
XM4B G4 G5B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: beats M4A at VMON 0 so that M4 opens before M5 pulls VGATE
XM4C G4 CLKS VBOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: pulls G4 to VBOT at the start of track

* hold: VGATE to VSS through the cascode M5A
XM5 N5 G5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: twice M5D's channel
XM5D N5 G5B N5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; dummy, half M5's channel: takes back M5's channel charge as it turns off
XM5A VGATE VDD N5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; cascode, gate on VDD: Vds = VMON + Vt in track, within the 5.5 V rating

* bootstrap capacitor: capm (first pin) on CB_TOP, met3 on CB_BOT
XCB CB_TOP CB_BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 206 fF ~ 20x C_L: drive >= 1.35 V at ss_cold, VMON 1.5 V

.ends bootstrap
