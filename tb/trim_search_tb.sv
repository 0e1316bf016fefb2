// Trim search bench
`timescale 1ns / 1ps

// Shared levels and counts
package trim_bench;
    parameter real VREF   = 0.6;    // V, the reference
    parameter real V_HIGH = 1.200;  // V, the level where the trimmed FLAG must read 0
    parameter real V_LOW  = 1.192;  // V, the level where it must read 1 (8 mV below)
    parameter real V_REST = 1.45;   // V, VMON before the tester's first level: a rail in use

    int failures = 0;
    int checks = 0;

    // Pass the bits through one 64-bit argument, because Icarus 13's $isunknown({...}) reads a
    // concatenation of known bits as unknown unless it fills whole 32-bit words.
    function automatic bit unknown(input logic [63:0] bits);
        return $isunknown(bits);
    endfunction

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endfunction
endpackage

// Model parameters for every instance
`define MODEL_PARAMETERS .W_S(W_S), .W_R(W_R), .W_B0(W_B0), .W_B1(W_B1), .W_B2(W_B2), .W_B3(W_B3), \
    .W_B4(W_B4), .W_B5(W_B5), .W_H(W_H), .PED_0(PED_0), .PED_V(PED_V), .VOS_C(VOS_C), \
    .T_SETUP(T_SETUP), .T_FLAG(T_FLAG)

// Production tester's VMON source
module trim_tester #(
    parameter integer LATENCY = 1   // 1 to 4, edges to LEVEL_READY counting the one that sees LEVEL_REQ
) (
    input  logic clk,
    input  logic rst_n,
    input  logic level_req,
    input  logic level_low,
    output logic level_ready,
    output real  vmon
);
    import trim_bench::*;

    real    target;   // V, the level asked
    integer left;     // edges until VMON is on it

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_ready <= 1'b0;
            left = 0;
            vmon = V_REST;
        end else begin
            level_ready <= 1'b0;
            if (level_req === 1'b1) begin
                target = level_low ? V_LOW : V_HIGH;
                left = LATENCY;
            end

            // halve the distance at each edge, then settle
            if (left > 0) begin
                left = left - 1;
                if (left == 0) begin
                    vmon <= #1 target;                           // settled
                    level_ready <= 1'b1;
                end else begin
                    vmon <= #1 target + (vmon - target) / 2.0;   // on its way
                end
            end
        end
    end
endmodule

// One part with its search, tester, reference and checks
module trim_part #(
    parameter integer ID,           // the part's number in the messages
    parameter integer PLACE_CODE,   // the code at which the trip point is placed
    parameter real    TRIP,         // V, the trip point at that code
    parameter integer LATENCY,      // the tester's latency, cycles
    parameter real W_S, W_R, W_B0, W_B1, W_B2, W_B3, W_B4, W_B5, W_H,
    parameter real PED_0, PED_V, VOS_C, T_SETUP, T_FLAG
) (
    input logic clk,
    input logic rst_n
);
    import trim_bench::*;

    localparam real W_CODE = (PLACE_CODE & 1 ? W_B0 : 0.0) + (PLACE_CODE & 2 ? W_B1 : 0.0)
                           + (PLACE_CODE & 4 ? W_B2 : 0.0) + (PLACE_CODE & 8 ? W_B3 : 0.0)
                           + (PLACE_CODE & 16 ? W_B4 : 0.0) + (PLACE_CODE & 32 ? W_B5 : 0.0);
    // place the trip point at TRIP for PLACE_CODE
    localparam real VOS_0 = (W_R + W_CODE) * VREF + PED_0 - VOS_C * PLACE_CODE - (W_S - PED_V) * TRIP;
    localparam real TRIP_0 = (W_R * VREF + PED_0 - VOS_0) / (W_S - PED_V);  // V, at code 0

    logic       start = 1'b0;
    logic       flag, level_ready;
    logic [5:0] code;
    logic       hyst_en, level_req, level_low, busy, done, reject;
    real        vmon;
    real        vref = VREF;

    monitor #(`MODEL_PARAMETERS, .VOS_0(VOS_0)) mon (
        .vmon(vmon), .vref(vref), .clk(clk), .trim(code), .hyst_en(hyst_en), .flag(flag));
    trim_search fsm (
        .clk(clk), .rst_n(rst_n), .start(start), .flag(flag), .level_ready(level_ready), .code(code),
        .hyst_en(hyst_en), .level_req(level_req), .level_low(level_low), .busy(busy), .done(done),
        .reject(reject));
    trim_tester #(.LATENCY(LATENCY)) tester (
        .clk(clk), .rst_n(rst_n), .level_req(level_req), .level_low(level_low),
        .level_ready(level_ready), .vmon(vmon));

    string name;
    integer searches = 0;   // searches begun
    integer followed = 0;   // searches that the edge checks followed from the first trial to DONE
    initial name = $sformatf("part %0d (trip %.4f V at code 0, latency %0d)", ID, TRIP_0, LATENCY);

    // Reference at every code
    logic [5:0]  ref_code = 6'd0;
    logic        ref_flag_high, ref_flag_low;
    real         ref_vmon_high = V_HIGH, ref_vmon_low = V_LOW;
    logic [63:0] flag_at_high, flag_at_low;
    logic [5:0]  code_expected;
    logic        reject_expected;
    logic        expected_ready = 1'b0;

    monitor #(`MODEL_PARAMETERS, .VOS_0(VOS_0)) ref_high (
        .vmon(ref_vmon_high), .vref(vref), .clk(clk), .trim(ref_code), .hyst_en(1'b0), .flag(ref_flag_high));
    monitor #(`MODEL_PARAMETERS, .VOS_0(VOS_0)) ref_low (
        .vmon(ref_vmon_low), .vref(vref), .clk(clk), .trim(ref_code), .hyst_en(1'b0), .flag(ref_flag_low));

    initial begin : reference
        integer c;
        @(posedge clk);                  // code 0 is held from time 0
        for (c = 0; c < 64; c++) begin
            @(posedge clk);              // the FLAGs of code c, decided at the falling edge before
            check(!unknown({ref_flag_high, ref_flag_low}),
                  $sformatf("%s: the reference reads FLAG %b at 1.200 V and %b at 1.192 V at code %0d",
                            name, ref_flag_high, ref_flag_low, c));
            flag_at_high[c] = ref_flag_high;
            flag_at_low[c] = ref_flag_low;
            ref_code <= 6'(c + 1);
        end
        code_expected = 6'd0;
        for (c = 0; c < 64; c++)
            if (flag_at_high[c] === 1'b0) code_expected = 6'(c);
        reject_expected = !(flag_at_high[code_expected] === 1'b0 && flag_at_low[code_expected] === 1'b1);
        expected_ready = 1'b1;
    end

    // State after each edge
    realtime    t_rise = -1.0;   // the last rising edge
    real        sample = 0.0;    // VMON at the last rising edge: the model's sample
    real        sample_before = 0.0;  // at the rising edge before it
    logic [5:0] code_at_fall;    // CODE at the last falling edge: the code of the decision
    logic       armed = 1'b0;    // from the first rising edge on

    always @(posedge clk) begin
        t_rise = $realtime;
        sample_before = sample;
        sample = vmon;
    end
    always @(negedge clk) code_at_fall = code;

    // check the outputs 1 ps after every edge
    always @(clk) begin
        if (clk === 1'b1) armed = 1'b1;
        if (armed) begin
            #0.001;
            check(!unknown({code, hyst_en, level_req, level_low, busy, done, reject}),
                  $sformatf("%s: an output is unknown at %0.3f us: code %b hyst_en %b level_req %b level_low %b busy %b done %b reject %b",
                            name, $realtime / 1000.0, code, hyst_en, level_req, level_low, busy, done, reject));
            if (busy === 1'b1)
                check(hyst_en === 1'b0, $sformatf("%s: HYST_EN is %b while busy at %0.3f us", name, hyst_en,
                                                  $realtime / 1000.0));
        end
    end

    // check that CODE moves only at a rising edge
    always @(code)
        if (armed && rst_n === 1'b1)
            check($realtime == t_rise, $sformatf("%s: CODE changed to %b at %0.3f us, between rising edges",
                                                 name, code, $realtime / 1000.0));

    // Follow the search's edges 2 ns after each rising edge
    always begin : follow
        integer k;
        logic [5:0] previous, trial, final_code;
        logic flag_high, high_seen;
        string what;
        // wait for the first trial, bit 5 alone
        previous = 6'bx;
        forever begin
            @(posedge clk); #2;
            if (busy === 1'b1 && code === 6'b100000 && previous === 6'd0) break;
            previous = code;
        end
        check(sample == V_HIGH, $sformatf("%s, search %0d: the first trial's sample is %.4f V, not 1.200 V",
                                          name, searches, sample));

        // judge each bit's trial
        for (k = 5; k >= 0; k--) begin
            trial = code;
            @(posedge clk); #2;
            what = $sformatf("%s, search %0d, bit %0d at %0.3f us", name, searches, k, t_rise / 1000.0);
            check(code_at_fall === trial && sample_before == V_HIGH,
                  $sformatf("%s: the decision read had CODE %b and sample %.4f V, not the trial %b at 1.200 V",
                            what, code_at_fall, sample_before, trial));
            check(trial[k] === 1'b1 && !unknown(flag) && code[k] === !flag,
                  $sformatf("%s: FLAG of the trial %b reads %b, and the bit is %b after the edge", what, trial,
                            flag, code[k]));
            check(((code ^ trial) >> k) >> 1 == 6'd0,
                  $sformatf("%s: the bits above the trial changed (%b to %b)", what, trial, code));
        end

        // judge the two checks of the final code
        // The check at 1.200 V is read at the edge that asks for 1.192 V, and the check at 1.192 V
        // at the edge that raises DONE.
        final_code = code;
        high_seen = 1'b0;
        while (done !== 1'b1) begin
            @(posedge clk); #2;
            what = $sformatf("%s, search %0d at %0.3f us", name, searches, t_rise / 1000.0);
            check(code === final_code, $sformatf("%s: CODE moved from the final %b to %b", what, final_code, code));
            if (!high_seen && level_req === 1'b1 && level_low === 1'b1) begin
                high_seen = 1'b1;
                flag_high = flag;
                check(code_at_fall === final_code && sample_before == V_HIGH,
                      $sformatf("%s: the check at 1.200 V read CODE %b at %.4f V, not %b at 1.200 V", what,
                                code_at_fall, sample_before, final_code));
            end
        end
        what = $sformatf("%s, search %0d at DONE", name, searches);
        check(high_seen === 1'b1, $sformatf("%s: no check at 1.200 V was read before 1.192 V was asked", what));
        check(code_at_fall === final_code && sample_before == V_LOW,
              $sformatf("%s: the check at 1.192 V read CODE %b at %.4f V, not %b at 1.192 V", what, code_at_fall,
                        sample_before, final_code));
        check(!unknown({flag_high, flag}) && reject === (flag_high | !flag),
              $sformatf("%s: REJECT %b, with FLAG %b at 1.200 V and %b at 1.192 V", what, reject, flag_high, flag));
        followed++;
    end
    always @(negedge rst_n) disable follow;

    // Tasks for the tops

    // Raise START across one rising edge; return 2 ns after the edge that took it.
    task automatic begin_search();
        @(posedge clk);
        #100 start = 1'b1;
        @(posedge clk);
        #2 start = 1'b0;
        searches++;
        check(busy === 1'b1 && done === 1'b0,
              $sformatf("%s, search %0d: after START, busy %b and done %b", name, searches, busy, done));
    endtask

    // Wait for DONE and compare the answer with the reference's.
    task automatic finish_search(input integer limit, input integer followed_before);
        integer n;
        n = 0;
        while (done !== 1'b1 && n < limit) begin
            @(posedge clk); #2;
            n++;
        end
        check(done === 1'b1, $sformatf("%s, search %0d: DONE did not rise within %0d cycles", name, searches, limit));
        if (done === 1'b1) begin
            #5;   // the edge checks end at the same edge
            wait (expected_ready === 1'b1);
            check(code === code_expected, $sformatf("%s, search %0d: code %0d, expected %0d", name, searches, code,
                                                     code_expected));
            check(reject === reject_expected, $sformatf("%s, search %0d: reject %b, expected %b", name, searches,
                                                         reject, reject_expected));
            check(followed == followed_before + 1,
                  $sformatf("%s, search %0d: its edges were not those of a search (first trial, six bits, two checks)",
                            name, searches));
            check(busy === 1'b0 && hyst_en === 1'b1 && level_req === 1'b0,
                  $sformatf("%s, search %0d: after DONE busy %b hyst_en %b level_req %b", name, searches, busy,
                            hyst_en, level_req));
        end
    endtask

    task automatic run_search(input integer limit);
        integer followed_before;
        followed_before = followed;
        begin_search();
        finish_search(limit, followed_before);
    endtask

    // Check the idle outputs.
    task automatic check_idle(input string when);
        check(code === 6'd0 && hyst_en === 1'b1 && busy === 1'b0 && done === 1'b0 && reject === 1'b0
              && level_req === 1'b0,
              $sformatf("%s, %s at %0.3f us: code %b hyst_en %b busy %b done %b reject %b level_req %b", name, when,
                        $realtime / 1000.0, code, hyst_en, busy, done, reject, level_req));
    endtask
endmodule

// Bench top
module trim_search_tb #(
    parameter real W_S   = 168.0 / 543.0,
    parameter real W_R   = 304.0 / 543.0,
    parameter real W_B0  = 1.0 / 543.0,
    parameter real W_B1  = 2.0 / 543.0,
    parameter real W_B2  = 4.0 / 543.0,
    parameter real W_B3  = 8.0 / 543.0,
    parameter real W_B4  = 16.0 / 543.0,
    parameter real W_B5  = 32.0 / 543.0,
    parameter real W_H   = 8.0 / 543.0,
    parameter real PED_0 = 0.0,
    parameter real PED_V = 0.0,
    parameter real VOS_C = 0.0,
    parameter real T_SETUP = 50.0,
    parameter real T_FLAG = 20.0
);
    import trim_bench::*;

    localparam real    LSB = W_B0 * VREF / (W_S - PED_V);   // V at VMON, one code step (3.571 mV)
    localparam integer N_SPREAD = 64;   // one part for each code, trip a fraction of an LSB below 1.200 V
    localparam integer N_EDGE = 16;     // parts at the edges of the range and of the two levels
    localparam integer N_PARTS = N_SPREAD + N_EDGE;
    localparam integer LIMIT = 40;      // cycles from START to DONE (the search takes 14 to 20)

    logic clk = 1'b0;
    logic rst_n = 1'b0;                 // asserted from time 0
    always #500 clk = ~clk;             // 1 MHz, 50 % duty; first rising edge at 0.5 us
    initial #1700 rst_n = 1'b1;         // released between edges

    // Code and trip point of each part
    function automatic integer place_code(input integer i);
        if (i < N_SPREAD) return i;
        case (i - N_SPREAD)
            0, 1, 2, 5, 6, 7:      return 0;
            3, 4, 8, 9, 10, 11, 12, 13: return 63;
            default:               return (i - N_SPREAD < 15) ? 32 : 31;
        endcase
    endfunction

    function automatic real place_trip(input integer i);
        if (i < N_SPREAD)
            case ((3 * i) % 8)   // the fraction of an LSB below 1.200 V
                0: return V_HIGH - 0.50 * LSB;
                1: return V_HIGH - 0.10 * LSB;
                2: return V_HIGH - 0.90 * LSB;
                3: return V_HIGH - 0.25 * LSB;
                4: return V_HIGH - 0.75 * LSB;
                5: return V_HIGH - 0.02 * LSB;
                6: return V_HIGH - 0.98 * LSB;
                default: return V_HIGH - 0.40 * LSB;
            endcase
        case (i - N_SPREAD)
            0:  return V_HIGH + 0.0001;   // code 0 just above 1.200 V: untrimmable, reject at 0
            1:  return V_HIGH - 0.0001;   // code 0 just below: code 0, kept
            2:  return V_HIGH;            // code 0 on 1.200 V (the model's > decides)
            3:  return V_HIGH - 0.0001;   // code 63 just below 1.200 V: code 63, kept
            4:  return V_HIGH + 0.0001;   // code 63 just above: code 62
            5:  return V_HIGH + LSB + 0.0001;  // code 0 one LSB over: reject at 0
            6:  return 1.25;              // far above the range: reject at 0
            7:  return 1.50;
            8:  return V_LOW + 0.0001;    // code 63 just above 1.192 V: code 63, kept (7.9 mV)
            9:  return V_LOW - 0.0001;    // code 63 just below 1.192 V: reject at 63
            10: return V_LOW;             // code 63 on 1.192 V
            11: return 1.15;              // far below the range: reject at 63
            12: return 0.90;
            13: return V_LOW - LSB;       // code 63 one LSB further below: reject
            14: return V_HIGH;            // code 32 on 1.200 V
            default: return V_HIGH + 0.0001;  // code 31 just above 1.200 V: code 30
        endcase
    endfunction

    logic [N_PARTS-1:0] finished = '0;
    logic               reset_test_finished;

    genvar i;
    for (i = 0; i < N_PARTS; i++) begin : parts
        trim_part #(`MODEL_PARAMETERS, .ID(i), .PLACE_CODE(place_code(i)), .TRIP(place_trip(i)),
                    .LATENCY(1 + (i + i / 4) % 4)) part (.clk(clk), .rst_n(rst_n));
        // run two searches a part
        initial begin
            wait (rst_n === 1'b1);
            repeat (2 + i % 5) @(posedge clk);
            part.run_search(LIMIT);
            repeat (i % 3) @(posedge clk);
            part.run_search(LIMIT);
            finished[i] = 1'b1;
        end
    end

    trim_search_reset_test #(`MODEL_PARAMETERS) reset_test (.clk(clk), .finished(reset_test_finished));

    // print the figures
    initial begin
        wait (&finished === 1'b1 && reset_test_finished === 1'b1);
        #1;
        $display("parts = %0d", N_PARTS + reset_test.N_PARTS);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that does not finish
    initial begin
        #5_000_000;   // 5 ms
        $fatal(1, "the bench did not finish within 5 ms of simulated time");
    end
endmodule
