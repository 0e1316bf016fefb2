* A flat extraction with a known answer: vbot touches 100 + 20 + 30 + 10 + 4 fF = 164 fF.
.subckt core VDD VSS VREFN VMON
X0 x vbot sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X1 VMON vgate vbot VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 VREFN vbot 1e-13
Cw1 VBOT x 20f
Cw2 vss vbot 0.03p
Cw3 vbot xarray_br 6.0fF
+ ; the continuation below carries the rest of the value's line
Cw4 xarray_br vbot
+ 4e-15
Cw5 vbot vbot 7f
Cw6 x VREFN 200f
Cw7 vbot VMON c=4e-15
* Cw8 vbot VREFN 1p (a comment: not counted)
.ends core
