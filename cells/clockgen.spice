* moire-trip clock generator
.subckt clockgen VDD VSS CLK OUTP OUTN PH1 PH1E PH2 CMPCLK

*** DONE = OUTP OR OUTN, taken through high-threshold inverters (as in srlatch): DONE rises only
*** once one output is past about 0.55 VDD, that is, once the StrongARM has decided and is
*** regenerating. The plain NOR2 it replaces switched near 0.35 VDD, inside the common-mode rise of
*** both outputs near the trip point, and ended PH2 (and so disturbed X) before the decision.
*** DONE = NAND(DPB, DNB); each output sees one skewed inverter of the same size
XDAP DPB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; strong pull-up: raises the threshold
XDAN DPB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-down (long L): raises the threshold
XDBP DNB OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as XDAP: OUTN loaded as OUTP
XDBN DNB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XDAN
XDNP1 DONE DPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: drives one NOR input
XDNP2 DONE DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: drives one NOR input
XDNN1 DONE DPB dn1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: series stack
XDNN2 dn1 DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: series stack

*** E latch: E = NOR(CLK, EB), EB = NOR(DONE, E)
XEN1 E CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: clears E while CLK is high
XEN2 E EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
XEP1 e1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: E drives two NOR inputs
XEP2 E EB e1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
XBN1 EB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: DONE sets E through EB
XBN2 EB E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
XBP1 e2 DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: EB drives two NOR inputs
XBP2 EB E e2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback

*** branch 1: N1 = NOR(EB, FB2); PH1E = buffered N1
XN1N1 N1 EB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: N1 drives one inverter
XN1N2 N1 FB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XN1P1 n1m EB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum; off while FB2 rises slowly (EB = 1)
XN1P2 N1 FB2 n1m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XN1BN N1B N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: drives the PH1E driver and one gate in D1
XN1BP N1B N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: sharp rise into the PH1E driver's nfet
XPEN PH1E N1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; ~30 fF (switches, wire, D1): sharp fall, the sampling instant
XPEP PH1E N1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; ~30 fF: rise in < 1 ns at tt

*** D1: PH1E falls -> a1 rises slowly -> Y falls
XA1P a1 PH1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: charges a1 (~18 fF) slowly; with XB1P2 sets D1 = 3.5 ns at ff_hot (budget >= 2 ns)
XA1N a1 PH1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: fast reset of a1
XB1N Y a1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; wide: sharp fall of Y as a1 passes the threshold
XB1P1 b1m N1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: off (N1B = 1) while a1 rises: no crowbar
XB1P2 Y a1 b1m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: its gate is a1's load capacitance

*** PH1 = OR(PH1E, Y): P1B = NOR(PH1E, Y), PH1 = NOT P1B
XP1N1 P1B PH1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XP1N2 P1B Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XP1P1 p1m PH1E VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: the stack drives the PH1 driver; off while Y rises slowly
XP1P2 P1B Y p1m VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: as XP1P1
XPH1N PH1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; ~40 fF (bootstrap, ctrl, switch, wire, D2, CMPCLK gate)
XPH1P PH1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; ~40 fF: edges < 1 ns at tt

*** D2: PH1 falls -> a2 rises slowly -> FB1 falls (the PH1-to-PH2 gap)
XA2P a2 PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: with XB2P2 sets D2 = 5.3 ns at ff_hot (bootstrap's gate down ~0.5 ns after PH1)
XA2N a2 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: fast reset of a2
XB2N FB1 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; wide: sharp fall of FB1
XB2P1 b2m P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: off (P1B = 1) while a2 rises
XB2P2 FB1 a2 b2m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5.4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: a2's load capacitance

*** branch 2: N2 = NOR(E, FB1); PH2 = buffered N2
XN2N1 N2 E VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XN2N2 N2 FB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XN2P1 n2m E VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum; off while FB1 rises slowly (E = 1)
XN2P2 N2 FB1 n2m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XP2BN P2B N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: drives the PH2 driver and one gate in D3
XP2BP P2B N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: sharp rise into the PH2 driver's nfet
XPH2N PH2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; ~40 fF (switches, ctrl, wire, D3)
XPH2P PH2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1 ; ~40 fF: edges < 1 ns at tt

*** D3: PH2 falls -> a3 rises slowly -> FB2 falls (the PH2-to-PH1E gap)
XA3P a3 PH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: with XB3P2 sets D3 = 3.5 ns at ff_hot (budget >= 2 ns)
XA3N a3 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: fast reset of a3
XB3N FB2 a3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; wide: sharp fall of FB2
XB3P1 b3m P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: off (P2B = 1) while a3 rises
XB3P2 FB2 a3 b3m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4.2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; long: a3's load capacitance

*** CMPCLK = NOR(CLK, PH1), two inverters to the comparator's clock inverter (~10 fF)
XC0N1 CK0 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XC0N2 CK0 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XC0P1 c0m CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XC0P2 CK0 PH1 c0m VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XC1N CKB CK0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XC1P CKB CK0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum
XC2N CMPCLK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: the falling edge (reset) is not critical
XC2P CMPCLK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: sharp rise starts the decision (~10 fF)
.ends clockgen
