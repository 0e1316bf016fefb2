* moire-trip sampling core
.include bootstrap.spice
.include array.spice
.include strongarm.spice

.subckt core VDD VSS VREFN VMON VREF PH1 PH1E PH2 CMPCLK GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR
+ GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR OUTP OUTN
* the bootstrap tracks VMON onto VBOT while PH1 is high (PH1 is its CLKS)
Xboot VDD VSS VMON PH1 VBOT VGATE bootstrap
* the array: C_S on VBOT, reference, trim and hysteresis capacitors on X; replica C_Y on Y
Xarray VDD VSS VREF VREFN VBOT X Y PH1E PH2 GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR array
* the comparator: OUTP rises when X > Y (VMON below the active trip point)
Xcmp VDD VSS X Y CMPCLK OUTP OUTN strongarm
.ends core
