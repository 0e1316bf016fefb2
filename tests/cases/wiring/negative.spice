* A negative capacitance: must fail.
.subckt core VDD VSS VREFN
Cw0 VREFN vbot -1e-13
.ends core
