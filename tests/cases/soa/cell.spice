* Two devices and a capacitor

.subckt pair VDD VSS IN OUT
XMA OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; thin
XMB OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
+ as=0.2436 ad=0.2436 ps=2.26 pd=2.26 ; thick, on a continued line
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair

.subckt low VDD VSS IN OUT
XML OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends low

.subckt none A B
XC A B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends none
