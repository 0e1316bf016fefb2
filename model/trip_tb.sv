// Model bench trip search
`timescale 1ns / 1ps
`include "model_params.svh"

module trip_tb;
    real vmon = 1.2;
    real vref = 0.6;
    logic clk = 1'b0;
    logic [5:0] trim = 6'd0;
    logic hyst_en = 1'b0;
    logic flag;

    monitor `MODEL_PARAMS dut (.vmon(vmon), .vref(vref), .clk(clk), .trim(trim), .hyst_en(hyst_en), .flag(flag));

    always #500 clk = ~clk;   // 1 MHz, rising edges at 500 + 1000 n ns

    // Set the inputs 300 ns after a rising edge, for the sample at the next one, and read FLAG
    // 200 ns before the rising edge after that.
    task automatic decide(input real level, input logic [5:0] code, output logic result);
        @(posedge clk);
        #300;
        vmon = level;
        trim = code;
        @(posedge clk);
        #800;
        result = flag;
    endtask

    integer code, n;
    real lo, hi, mid;
    logic f;
    initial begin
        for (code = 0; code < 64; code = code + 1) begin
            // check both ends of the search
            lo = 0.9;
            hi = 1.5;
            decide(lo, code[5:0], f);
            if (f !== 1'b1) begin
                $display("error: code %0d: FLAG = %b at %f V, the bottom of the search", code, f, lo);
                $finish(1);
            end
            decide(hi, code[5:0], f);
            if (f !== 1'b0) begin
                $display("error: code %0d: FLAG = %b at %f V, the top of the search", code, f, hi);
                $finish(1);
            end

            // bisect to 0.6 nV
            for (n = 0; n < 30; n = n + 1) begin
                mid = (lo + hi) / 2;
                decide(mid, code[5:0], f);
                if (f === 1'b1) lo = mid;
                else if (f === 1'b0) hi = mid;
                else begin
                    $display("error: code %0d: FLAG unknown at %f V", code, mid);
                    $finish(1);
                end
            end
            $display("trip %0d %.9f", code, (lo + hi) / 2);
        end
        $finish;
    end
endmodule
