* tests/cases/array/small.spice with one change: one unit with its top plate on BR, neither X nor Y: must fail.

.subckt other A B
* units of another cell: not counted
XCO1 A B sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends other

.SUBCKT array VSS VREF VREFN VBOT X Y PH1 PH1E PH2
XMSX X PH1E VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; top-plate switch
CWX X VSS 30f ; wire load: no unit
* C_S: 6 units
XCS0 X VBOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCS1 X VBOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCS2 X VBOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xcs3 x vbot sky130_fd_pr__cap_mim_m3_1 W=1 L=1 ; lower case: SPICE reads names without case
XCS4 X VBOT sky130_fd_pr__cap_mim_m3_1 w = 1.0 l = 1
XCS5 X VBOT
* a comment between a line and its continuation
+ sky130_fd_pr__cap_mim_m3_1
+ w=1 l=1 ; the last C_S unit
* XCS6 X VBOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1 (commented out: not counted)
* C_R: 10 units
XCR0 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR1 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR2 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR3 BR VBOT sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR4 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR5 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR6 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR7 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR8 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCR9 X BR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* trim bit 0: 1 unit(s)
XCT0_0 X BT0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* trim bit 1: 2 unit(s)
XCT1_0 X BT1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT1_1 X BT1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* trim bit 2: 4 unit(s)
XCT2_0 X BT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2_1 X BT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2_2 X BT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT2_3 X BT2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* trim bit 3: 8 unit(s)
XCT3_0 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3_1 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3_2 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3_3 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3_4 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3_5 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3_6 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT3_7 X BT3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* trim bit 4: 16 unit(s)
XCT4_0 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_1 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_2 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_3 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_4 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_5 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_6 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_7 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_8 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_9 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_10 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_11 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_12 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_13 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_14 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT4_15 X BT4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* trim bit 5: 32 unit(s)
XCT5_0 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_1 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_2 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_3 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_4 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_5 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_6 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_7 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_8 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_9 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_10 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_11 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_12 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_13 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_14 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_15 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_16 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_17 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_18 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_19 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_20 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_21 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_22 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_23 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_24 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_25 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_26 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_27 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_28 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_29 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_30 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCT5_31 X BT5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* C_H: 2 units
XCH0 X BH sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCH1 X BH sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* C_Y: 5 units
XCY0 Y BYR sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCY1 Y BYN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCY2 Y BYN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCY3 Y BYN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCY4 Y BYN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends array
