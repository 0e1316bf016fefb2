* moire-trip output latch
.subckt srlatch VDD VSS OUTP OUTN FLAG
* input inverters: strong pfet, weak long nfet, so that the output falls only once the input is
* past about 0.55 VDD (tt 1.0 V; the common-mode peak is at most 0.64 V, at ff_hot)
XIPP PB OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; strong pull-up: raises the threshold
XIPN PB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-down (long L): raises the threshold; still pulls PB (~3 fF) down in < 1 ns once OUTP is high
XINP NB OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as XIPP: OUTN loaded as OUTP
XINN NB OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; as XIPN
* NAND1: Q = NAND(PB, QB)
XQP1 Q PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: set pull-up of Q
XQP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
XQN1 Q PB qn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: series stack, balanced against one pfet
XQN2 qn QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: series stack
* NAND2: QB = NAND(NB, Q); the same sizes in the same stack positions as NAND1
XBP1 QB NB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: reset pull-up of QB
XBP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
XBN1 QB NB bn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: series stack
XBN2 bn Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; 2x: series stack
* output buffer: FLAG = NOT QB
XP3 FLAG QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 20 fF plus one gate: < 1 ns edge at ss_cold
XN3 FLAG QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet: balanced edges
CWPB PB VSS 0.5f ; wire estimate: ~5 um of met1 inside the cell
CWNB NB VSS 0.5f ; wire estimate: ~5 um of met1 inside the cell
CWQ Q VSS 1f ; wire estimate: ~10 um of met1 inside the cell
CWQB QB VSS 1f ; wire estimate: ~10 um of met1 inside the cell
.ends srlatch
