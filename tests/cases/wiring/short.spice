* A capacitor with one net and no value: must fail.
.subckt core VDD VSS VREFN
Cw0 VREFN vbot 1e-13
Cw1 vbot
.ends core
