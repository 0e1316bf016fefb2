* moire-trip StrongARM comparator
.subckt strongarm VDD VSS INP INN CLK OUTP OUTN
* local drive from CLK: two skewed inverters give break-before-make between the tail and the reset
* switches at any CLK slope. TG (tail gate) has a high threshold and a strong pull-up: the tail turns
* on late and off early. RG (reset gates) has a low threshold and a strong pull-down: the reset
* switches open early and close late.
XMAP TG CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; strong pull-up: the tail turns off first; ~4 fF on TG
XMAN TG CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-down (long L): the tail turns on last
XMBP RG CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak pull-up (long L): the reset switches close last
XMBN RG CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; strong pull-down: the reset switches open first
* tail switch
XMT TAIL TG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; passes the pair's current with < 40 mV drop at ss_cold; L=0.5 limits the burst at ff_hot
* input pair. W*L = 21 um2: sigma of the pair's dVt = 5.856 mV*sqrt(2)/sqrt(21) = 1.81 mV.
* L = 0.5 and not longer: the pfet's |Vt| grows with L, and at ss_cold the pair has only
* Vsg = 1.62 - 0.6 = 1.02 V; W = 42 then gives ~1.5 uA a side there (decision < 50 ns).
XM1 DA INP TAIL VDD sky130_fd_pr__pfet_01v8 w=42 l=0.5 as=12.18 ad=12.18 ps=84.58 pd=84.58 ; INP side, offset sets W*L
XM2 DB INN TAIL VDD sky130_fd_pr__pfet_01v8 w=42 l=0.5 as=12.18 ad=12.18 ps=84.58 pd=84.58 ; INN side, matched to XM1
* cross-coupled latch
XM3 OUTN OUTP DA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; L=0.15: lowest |Vt|, the latch takes over early; its dVt is divided by the pair's integration gain
XM4 OUTP OUTN DB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matched to XM3
XM5 OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; nfet latch: pulls the loser back down; W=1 about half of XM3's strength
XM6 OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; matched to XM5
* reset switches: DA, DB, OUTN, OUTP to VSS while RG is high
XMR1 DA RG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: empties DA (~30 fF) in ~1 ns
XMR2 DB RG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; matched to XMR1
XMR3 OUTN RG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum: empties OUTN (~10 fF)
XMR4 OUTP RG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; matched to XMR3
.ends strongarm
