* srlatch: output latch of moire-trip. NOR SR latch with a buffer to FLAG.
* S = OUTP sets FLAG = 1; R = OUTN resets FLAG = 0; with both low (the StrongARM's reset) it
* holds (design-review finding DR1). FLAG drives 20 fF plus one gate input in ctrl.
* OUTP and OUTN each see one NOR input of identical size, so the comparator's two outputs
* are loaded equally. No static current in any state.
* Sizes in um (scale=1u); one finger each, as = ad = 0.29*W, ps = pd = 2*(W + 0.29).
.subckt srlatch VDD VSS OUTP OUTN FLAG
* NOR1: Q = NOR(OUTN, QB)
XP1A N1 OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; series pfet on R; 2x the nfet to balance the stack
XP1B Q QB N1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; series pfet on QB
XN1A Q OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: reset pull-down of Q
XN1B Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
* NOR2: QB = NOR(OUTP, Q); the input pins OUTP and OUTN see the same gate sizes in the same stack position
XP2A N2 OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; series pfet on S, as XP1A
XP2B QB Q N2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; series pfet on Q, as XP1B
XN2A QB OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: set pull-down of QB
XN2B QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: feedback
* output buffer: FLAG = NOT QB = Q
XP3 FLAG QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 22 fF load: < 1 ns edge at ss_cold
XN3 FLAG QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; half the pfet: balanced edges
CWQ Q VSS 0.5f ; wire estimate: ~10 um of met1 inside the cell
CWQB QB VSS 0.5f ; wire estimate: ~10 um of met1 inside the cell
.ends srlatch
