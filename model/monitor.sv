// moire-trip real-number model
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
