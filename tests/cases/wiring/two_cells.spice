* Two subcircuits, where a flat extraction has one: must fail.
.subckt inner A B
Cw0 A B 1f
.ends inner
.subckt core VDD VSS VREFN
Cw0 VREFN vbot 1e-13
.ends core
