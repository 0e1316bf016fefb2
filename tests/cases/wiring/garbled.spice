* small.spice with one value garbled (12x): must fail.
.subckt core VDD VSS VREFN
Cw0 VREFN vbot 1e-13
Cw1 vbot x 12x
.ends core
