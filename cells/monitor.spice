* moire-trip brown-out monitor

.subckt monitor VDD VSS VREFN VMON VREF CLK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYST_EN FLAG
Xclk VDD VSS CLK OUTP OUTN PH1 PH1E PH2 CMPCLK clockgen
Xctrl VDD VSS PH1 PH2 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYST_EN FLAG
+ GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR ctrl
Xcore VDD VSS VREFN VMON VREF PH1 PH1E PH2 CMPCLK GR5 GR4 GR3 GR2 GR1 GR0 GRH GRR
+ GN5 GN4 GN3 GN2 GN1 GN0 GNH GNR OUTP OUTN core
Xsr VDD VSS OUTP OUTN FLAG srlatch
* estimated wire loads between the leaves
CWOUTP OUTP VSS 3f ; OUTP: comparator to the SR latch and the DONE gate, about 30 um
CWOUTN OUTN VSS 3f ; OUTN: matched to OUTP
CWGR5 GR5 VSS 5f ; ctrl to the array's trim switches: about 50 um each
CWGR4 GR4 VSS 5f ; as GR5
CWGR3 GR3 VSS 5f ; as GR5
CWGR2 GR2 VSS 5f ; as GR5
CWGR1 GR1 VSS 5f ; as GR5
CWGR0 GR0 VSS 5f ; as GR5
CWGRH GRH VSS 5f ; as GR5
CWGN5 GN5 VSS 5f ; as GR5
CWGN4 GN4 VSS 5f ; as GR5
CWGN3 GN3 VSS 5f ; as GR5
CWGN2 GN2 VSS 5f ; as GR5
CWGN1 GN1 VSS 5f ; as GR5
CWGN0 GN0 VSS 5f ; as GR5
CWGNH GNH VSS 5f ; as GR5
CWGRR GRR VSS 5f ; as GR5
CWGNR GNR VSS 5f ; as GR5
.ends monitor
