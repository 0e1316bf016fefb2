* moire-trip bottom-plate drives
.subckt ctrl VDD VSS PH1 PH2 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYST_EN FLAG
+ GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR

*** shared clock inverters: PH1B feeds the FLAG latch, PH2B the reference-phase delay D4
XP1BN PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: ~12 fF load, edges < 1 ns at ss_cold
XP1BP PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x the nfet: even edges
XP2BN PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: ~4 fF load
XP2BP PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x the nfet: PHR falls within ~1 ns of PH2

*** D4: PH2 rises -> a4 rises slowly -> PHRB falls -> PHR = NOR(PHRB, PH2B) rises; PH2 falls ->
*** PH2B rises -> PHR falls at once. Two stages as clockgen's delays, no static current: a4 is an
*** inverter with a long pfet; PHRB's pull-up is a pfet gated by PH2 (off while a4 rises slowly)
*** in series with a long pfet gated by a4 (a4's load).
XA4P a4 PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: with XB4P2 sets D4 (GRR 3.9 ns after PH2 at ff_hot, measured in the monitor), over the ~1 ns that VBOT takes to reach VREFN
XA4N a4 PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: fast reset of a4
XB4N PHRB a4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; wide: sharp fall of PHRB
XB4P1 b4m PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: off (PH2 = 1) while a4 rises: no crowbar
XB4P2 PHRB a4 b4m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: a4's load capacitance
*** PHR = NOR(PHRB, PH2B): rises once PHRB falls, falls as soon as PH2B rises
XPRN1 PHR PHRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XPRN2 PHR PH2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: PHR's fast fall at PH2's end
XPRP1 prm PH2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: drives PHRN's inverter and GRR's NOR; off while PHRB rises slowly
XPRP2 PHR PHRB prm VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: as XPRP1
*** PHRN = NOT PHR feeds the eight GR gates
XPRIN PHRN PHR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: ~10 fF load
XPRIP PHRN PHR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x the nfet: even edges

*** PHN, a NOR latch: set while PH1 is high, reset when PHR rises, holding between (PH1 and PHR
*** never overlap): PHNB = NOR(PH1, PHN), PHN = NOR(PHR, PHNB). It holds the plates on VREFN
*** without a break from the track phase through PH2's rise (a plain PH1 OR (PH2 AND NOT PHR) let
*** them float in the PH1-to-PH2 gap, and BR dipped to -0.55 V when VBOT fell).
XPNN1 PHNB PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: PHNB drives ~16 fF (eight GN gates, two inputs each)
XPNN2 PHNB PHN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: PHNB falls within ~1 ns of PHN's rise
XPNP1 pnm PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; 3x: two-high stack, PHNB rises within ~1 ns of PHN's fall
XPNP2 PHNB PHN pnm VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; 3x: as XPNP1
XPMN1 PHN PHR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: PHN drives only XPNN2/XPNP2
XPMN2 PHN PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
XPMP1 pmm PHR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XPMP2 PHN PHNB pmm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback

*** C_R's pair: GRR = NOR(PHRN, GNR), GNR = NOR(PHNB, GRR): break-before-make as the bits' pairs
XRRN1 GRR PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: GRR (~7 fF) falls in < 0.5 ns at ss_cold
XRRN2 GRR GNR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: holds GRR low while GNR is high
XRRP1 rra PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: 2-high stack rises in ~1 ns at ss_cold
XRRP2 GRR GNR rra VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: GRR rises only once GNR is low
XNRN1 GNR PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XNRN2 GNR GRR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: holds GNR low while GRR is high
XNRP1 nra PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XNRP2 GNR GRR nra VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: GNR rises only once GRR is low

*** FLAG latch: transparent while PH1 = 1, holds while PH1 = 0. FLAG enters through an inverter
*** (FLB): FLAG itself sees only gates. With the transmission gate on FLAG, the latch node's
*** charge was shared onto FLAG each time PH1 rose (a 0.11 V notch on FLAG at tt). FLM holds NOT
*** FLAG, FLN the latched FLAG.
XFBN FLB FLAG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: FLAG's only load in ctrl
XFBP FLB FLAG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XLTN FLB PH1 FLM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: transmission gate, nfet half
XLTP FLB PH1B FLM VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: transmission gate, pfet half
XLIN FLN FLM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: latch inverter
XLIP FLN FLM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: latch inverter
XLKN1 lkn FLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: keeper
XLKN2 FLM PH1B lkn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper enabled while PH1 = 0 only: FLB never fights it
XLKP1 lkp FLN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: keeper
XLKP2 FLM PH1 lkp VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; keeper enabled while PH1 = 0 only

*** HYS = FLAG_L AND HYST_EN, FLAG_L = FLN (HYSB a NAND2, HYS its inverse); changes only inside PH1
XHBN1 HYSB FLN hbn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: logic
XHBN2 hbn HYST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: logic
XHBP1 HYSB FLN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: logic
XHBP2 HYSB HYST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: logic
XHN HYS HYSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: logic
XHP HYS HYSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: logic

*** static inverses of the trim bits (TRIM is static: these draw nothing per cycle)
XT5N T5B TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT5P T5B TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT4N T4B TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT4P T4B TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT3N T3B TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT3P T3B TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT2N T2B TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT2P T2B TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT1N T1B TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT1P T1B TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT0N T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static
XT0P T0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static

*** one bit pair per trim bit and one for HYS, each:
***   GRk = NOR3(PHRN, TkB, GNk)            nfets in parallel, pfets in series (PHRN nearest VDD)
***   GNk = AOI21(PHNB AND TRIMk ; GRk)     (PHNB series TRIMk) || GRk down; (PHNB || TRIMk) series GRk up
*** bit 5
XR5N1 GR5 PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: ~7 fF load falls in < 0.5 ns at ss_cold
XR5N2 GR5 T5B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: static input
XR5N3 GR5 GN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: holds GR low while GN is high
XR5P1 r5a PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: the 3-high stack rises in ~2 ns at ss_cold, well inside the 500 ns PH2
XR5P2 r5b T5B r5a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: stack
XR5P3 GR5 GN5 r5b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: GR rises only once GN is low
XN5N1 n5a PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: 2-high stack pulls GN down in < 1 ns at ss_cold
XN5N2 GN5 TRIM5 n5a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: stack
XN5N3 GN5 GR5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: holds GN low while GR is high
XN5P1 n5b PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: pull-up when PHN = 1
XN5P2 n5b TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: pull-up when TRIM5 = 0
XN5P3 GN5 GR5 n5b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: GN rises only once GR is low
*** bit 4 (as bit 5)
XR4N1 GR4 PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N1
XR4N2 GR4 T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N2
XR4N3 GR4 GN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N3
XR4P1 r4a PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P1
XR4P2 r4b T4B r4a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P2
XR4P3 GR4 GN4 r4b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P3
XN4N1 n4a PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N1
XN4N2 GN4 TRIM4 n4a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N2
XN4N3 GN4 GR4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N3
XN4P1 n4b PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P1
XN4P2 n4b TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P2
XN4P3 GN4 GR4 n4b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P3
*** bit 3 (as bit 5)
XR3N1 GR3 PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N1
XR3N2 GR3 T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N2
XR3N3 GR3 GN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N3
XR3P1 r3a PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P1
XR3P2 r3b T3B r3a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P2
XR3P3 GR3 GN3 r3b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P3
XN3N1 n3a PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N1
XN3N2 GN3 TRIM3 n3a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N2
XN3N3 GN3 GR3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N3
XN3P1 n3b PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P1
XN3P2 n3b TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P2
XN3P3 GN3 GR3 n3b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P3
*** bit 2 (as bit 5)
XR2N1 GR2 PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N1
XR2N2 GR2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N2
XR2N3 GR2 GN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N3
XR2P1 r2a PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P1
XR2P2 r2b T2B r2a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P2
XR2P3 GR2 GN2 r2b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P3
XN2N1 n2a PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N1
XN2N2 GN2 TRIM2 n2a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N2
XN2N3 GN2 GR2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N3
XN2P1 n2b PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P1
XN2P2 n2b TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P2
XN2P3 GN2 GR2 n2b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P3
*** bit 1 (as bit 5)
XR1N1 GR1 PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N1
XR1N2 GR1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N2
XR1N3 GR1 GN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N3
XR1P1 r1a PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P1
XR1P2 r1b T1B r1a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P2
XR1P3 GR1 GN1 r1b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P3
XN1N1 n1a PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N1
XN1N2 GN1 TRIM1 n1a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N2
XN1N3 GN1 GR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N3
XN1P1 n1b PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P1
XN1P2 n1b TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P2
XN1P3 GN1 GR1 n1b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P3
*** bit 0 (as bit 5)
XR0N1 GR0 PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N1
XR0N2 GR0 T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N2
XR0N3 GR0 GN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N3
XR0P1 r0a PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P1
XR0P2 r0b T0B r0a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P2
XR0P3 GR0 GN0 r0b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P3
XN0N1 n0a PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N1
XN0N2 GN0 TRIM0 n0a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N2
XN0N3 GN0 GR0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N3
XN0P1 n0b PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P1
XN0P2 n0b TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P2
XN0P3 GN0 GR0 n0b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P3
*** HYS pair (as bit 5, with HYSB for TkB and HYS for TRIMk)
XRHN1 GRH PHRN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N1
XRHN2 GRH HYSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N2
XRHN3 GRH GNH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5N3
XRHP1 rha PHRN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P1
XRHP2 rhb HYSB rha VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P2
XRHP3 GRH GNH rhb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XR5P3
XNHN1 nha PHNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N1
XNHN2 GNH HYS nha VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N2
XNHN3 GNH GRH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5N3
XNHP1 nhb PHNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P1
XNHP2 nhb HYS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P2
XNHP3 GNH GRH nhb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XN5P3

*** wires inside the cell (the outputs' wires to the array are in cells/monitor.spice)
CWPH1B PH1B VSS 1f ; estimate: PH1B runs to the latch, ~10 um of met1
CWPH2B PH2B VSS 1f ; estimate: PH2B runs to D4 and PHR's NOR, ~10 um of met1
CWPHR PHR VSS 1f ; estimate: PHR runs to PHRN's inverter and GNR's NOR, ~10 um of met1
CWPHNB PHNB VSS 2f ; estimate: PHNB runs past the eight GN gates, ~20 um of met1
CWPHRN PHRN VSS 2f ; estimate: PHRN runs past the eight GR gates, ~20 um of met1
.ends ctrl
