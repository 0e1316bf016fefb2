* An extraction without a single capacitor: must fail.
.subckt core VDD VSS VREFN
X0 x vbot sky130_fd_pr__cap_mim_m3_1 l=1 w=1
.ends core
