// Trim search reset test
`timescale 1ns / 1ps

module trim_search_reset_test #(
    parameter real W_S, W_R, W_B0, W_B1, W_B2, W_B3, W_B4, W_B5, W_H,
    parameter real PED_0, PED_V, VOS_C, T_SETUP, T_FLAG
) (
    input  logic clk,
    output logic finished
);
    import trim_bench::*;

    localparam real    LSB = W_B0 * VREF / (W_S - PED_V);  // V at VMON, one code step
    localparam integer N_PARTS = 2;
    localparam integer LIMIT = 40;       // cycles from START to DONE
    localparam integer N_ABORTS = 12;

    // Rising edges after START at which the reset comes
    function automatic integer abort_after(input integer j);
        case (j)             // where a (latency 1) and b (latency 4) stand
            0: return 0;     // both waiting for the tester, LEVEL_REQ just raised
            1: return 1;     // both waiting for 1.200 V
            2: return 2;     // a settling at 1.200 V, b waiting
            3: return 3;     // a on its first trial, b waiting
            4: return 5;     // a in its bits, b settling at 1.200 V
            5: return 7;     // both in their bits
            6: return 9;     // a before its check at 1.200 V, b in its bits
            7: return 11;    // a waiting for 1.192 V, b in its bits
            8: return 13;    // a before its check at 1.192 V, b waiting for 1.192 V
            9: return 16;    // a done, b waiting for 1.192 V
            10: return 19;   // a done, b before its check at 1.192 V
            default: return 24;  // both done: DONE high, and b's REJECT
        endcase
    endfunction

    logic rst_n = 1'b0;   // asserted from time 0

    trim_part #(`MODEL_PARAMETERS, .ID(100), .PLACE_CODE(42), .TRIP(V_HIGH - 0.5 * LSB), .LATENCY(1))
        a (.clk(clk), .rst_n(rst_n));
    trim_part #(`MODEL_PARAMETERS, .ID(101), .PLACE_CODE(63), .TRIP(V_LOW - 0.0001), .LATENCY(4))
        b (.clk(clk), .rst_n(rst_n));

    task automatic check_both_idle(input string when);
        a.check_idle(when);
        b.check_idle(when);
    endtask

    initial begin : steps
        integer j;
        string when;
        finished = 1'b0;

        // check the reset held from time 0
        repeat (4) begin
            @(clk);
            #0.001 check_both_idle("in the reset held from time 0");
        end
        #300 rst_n = 1'b1;

        // abort a search at each point, then run a whole one
        for (j = 0; j < N_ABORTS; j++) begin
            fork
                a.begin_search();
                b.begin_search();
            join
            repeat (abort_after(j)) @(posedge clk);
            when = $sformatf("reset %0d edges after START", abort_after(j));
            #300 rst_n = 1'b0;
            #0.001 check_both_idle(when);
            repeat (2) begin
                @(posedge clk);
                #0.001 check_both_idle({when, ", held"});
            end
            #200 rst_n = 1'b1;
            fork
                a.run_search(LIMIT);
                b.run_search(LIMIT);
            join
        end
        finished = 1'b1;
    end
endmodule
