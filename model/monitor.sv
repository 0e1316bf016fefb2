// moire-trip: real-number model of the monitor (the macro `monitor`), for logic benches and for
// records too long for the transistors (the trip point at all 64 codes at each corner).
//
// It reads as the array's charge equation (doc/design.md, "Signals"; architecture, "Blocks"):
//   track (CLK high to its rising edge): X = Y = VREF, C_S's bottom plates at VMON, all others at
//   VREFN. At CLK's rising edge the sample is taken: vs = VMON.
//   redistribution (PH2, from the rising edge to the decision): C_S's plates to VREFN; C_R's, each
//   enabled trim bit's and, when HYS = FLAG & HYST_EN, C_H's to VREF. With w_i = C_i / C_tot
//   (C_tot = C_S + C_R + the six trim bits + C_H + the parasitic at X, so the parasitic's weight is
//   1 - the sum of the others):
//     X - Y = -W_S * vs + (W_R + sum_k TRIM[k] * W_B[k] + HYS * W_H) * VREF + pedestal
//     pedestal = PED_0 + PED_V * vs           (charge injection and settling at X, against Y)
//   decision at CLK's falling edge: FLAG = 1 when X - Y > offset, the comparator's threshold as it
//   acts in place (kickback included: design-review P2), offset = VOS_0 + VOS_C * code.
//   FLAG changes T_FLAG after the falling edge and holds until the next decision.
//
// TRIM and HYST_EN act as the transistors take them (doc/design.md, "Trim and FLAG timing at the
// ports"): their bottom plates are re-driven in every PH2, so the values at the decision count,
// provided they settled T_SETUP before CLK's falling edge. A change inside that time gives an
// unknown FLAG (the transistors' answer is then not defined). The weights, pedestal and offset
// come from the model bench's block simulations of the drawn core's extraction at the run's corner
// (moire/model.py); the defaults below are the array's ideal ratios, with no pedestal or offset
// and no parasitic at X (C_tot = 543 units).
`timescale 1ns / 1ps

module monitor #(
    parameter real W_S   = 168.0 / 543.0,   // C_S / C_tot: the sampling capacitor
    parameter real W_R   = 304.0 / 543.0,   // C_R / C_tot: the reference capacitor
    parameter real W_B0  = 1.0 / 543.0,     // trim bit 0 / C_tot
    parameter real W_B1  = 2.0 / 543.0,
    parameter real W_B2  = 4.0 / 543.0,
    parameter real W_B3  = 8.0 / 543.0,
    parameter real W_B4  = 16.0 / 543.0,
    parameter real W_B5  = 32.0 / 543.0,
    parameter real W_H   = 8.0 / 543.0,     // C_H / C_tot: the hysteresis capacitor
    parameter real PED_0 = 0.0,             // pedestal at X - Y, V
    parameter real PED_V = 0.0,             // its change with the sampled VMON, V/V
    parameter real VOS_0 = 0.0,             // comparator threshold in place, at X - Y, V
    parameter real VOS_C = 0.0,             // its change with the code, V per code step
    parameter real T_SETUP = 50.0,          // ns: TRIM and HYST_EN settled before CLK falls
    parameter real T_FLAG = 20.0            // ns: FLAG after CLK's falling edge
) (
    input  real        vmon,     // V, the monitored rail
    input  real        vref,     // V, the reference (0.6 V)
    input  logic       clk,      // 1 MHz
    input  logic [5:0] trim,     // trip rises with the code
    input  logic       hyst_en,  // 1 in use
    output logic       flag      // 1: VMON below the active trip point
);
    real vs;                      // VMON sampled at CLK's rising edge
    real x_minus_y;               // X - Y at the decision
    real settled_at;              // the time TRIM and HYST_EN last changed
    logic hys;

    initial begin
        flag = 1'bx;              // unknown until the first decision
        vs = 0.0;
        settled_at = 0.0;
    end

    always @(trim or hyst_en) settled_at = $realtime;

    always @(posedge clk) vs = vmon;

    function automatic real reference_weight(input logic [5:0] code, input logic h);
        reference_weight = W_R + code[0] * W_B0 + code[1] * W_B1 + code[2] * W_B2 + code[3] * W_B3
                         + code[4] * W_B4 + code[5] * W_B5 + h * W_H;
    endfunction

    always @(negedge clk) begin
        if ((^{trim, hyst_en}) === 1'bx || $realtime - settled_at < T_SETUP) begin
            flag <= #(T_FLAG) 1'bx;
        end else begin
            hys = (flag === 1'b1) && hyst_en;
            x_minus_y = -W_S * vs + reference_weight(trim, hys) * vref + PED_0 + PED_V * vs;
            flag <= #(T_FLAG) (x_minus_y > VOS_0 + VOS_C * trim);
        end
    end
endmodule
