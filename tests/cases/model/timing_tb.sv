// Test bench for model/monitor.sv (tests/test_model.py): the port timing that doc/design.md gives
// ("Trim and FLAG timing at the ports") and the hysteresis, on the model's default (ideal) weights.
// Prints `check NAME PASS|FAIL` lines.
`timescale 1ns / 1ps

module timing_tb;
    real vmon = 1.25;
    real vref = 0.6;
    logic clk = 1'b0;
    logic [5:0] trim = 6'd32;
    logic hyst_en = 1'b1;
    logic flag;

    monitor dut (.vmon(vmon), .vref(vref), .clk(clk), .trim(trim), .hyst_en(hyst_en), .flag(flag));

    always #500 clk = ~clk;   // rising edges at 500 + 1000 n ns, falling at 1000 n

    task automatic check(input string name, input logic ok);
        $display("check %s %s", name, ok ? "PASS" : "FAIL");
    endtask

    initial begin
        // VMON 1.25 V above T(32) = 1.2 V: FLAG 0 after the first decision
        #1030;
        check("first_decision_above", flag === 1'b0);
        // VMON 1.19 V, below T(32): FLAG rises at the next falling edge (t = 2000), 20 ns after it
        vmon = 1.19;
        #(2010 - 1030);
        check("flag_holds_until_the_decision", flag === 1'b0);
        #20;
        check("flag_rises_after_the_decision", flag === 1'b1);
        // FLAG = 1, HYST_EN = 1: VMON 1.21 V is inside the 28.6 mV window: FLAG stays 1
        vmon = 1.21;
        #1000;
        check("hysteresis_holds", flag === 1'b1);
        // HYST_EN = 0 (changed mid-track, long before the falling edge): the same level releases
        hyst_en = 1'b0;
        #1000;
        check("no_hysteresis_releases", flag === 1'b0);
        // TRIM changed 30 ns before a falling edge (at 4970 ns, edge at 5000): FLAG unknown
        #(4970 - 4030);
        trim = 6'd63;
        #60;
        check("late_trim_unknown", flag === 1'bx);
        // TRIM held: the next decision is code 63's: T(63) = 1.3107 V, VMON 1.21 V below: FLAG 1
        #1000;
        check("code_63_decides", flag === 1'b1);
        $finish;
    end
endmodule
