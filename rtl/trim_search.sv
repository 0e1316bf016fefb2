// moire-trip trim search
`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,          // the macro's CLK (1 MHz); everything on its rising edge
    input  logic       rst_n,        // asynchronous reset, active low
    input  logic       start,        // its rising edge starts a search when idle (held high: one search)
    input  logic       flag,         // the macro's FLAG: 1 = VMON below the trip point
    input  logic       level_ready,  // the tester: VMON has settled at the level asked
    output logic [5:0] code,         // to the macro's TRIM[5:0]; the result once done
    output logic       hyst_en,      // to the macro's HYST_EN: 0 from start to done
    output logic       level_req,    // one cycle: the tester is to force VMON at LEVEL_LOW's level
    output logic       level_low,    // 0: 1.200 V, 1: 1.192 V
    output logic       busy,         // a search is running
    output logic       done,         // the result is valid; held until the next start
    output logic       reject        // with done: a check of the final code read wrong
);
    typedef enum logic [2:0] {
        IDLE,       // waiting for start
        WAIT_HI,    // 1.200 V asked, waiting for the tester
        SETTLE_HI,  // one cycle on the settled level
        SEARCH,     // one bit a cycle: read FLAG of the trial set at the last edge
        CHECK_HI,   // read FLAG of the final code at 1.200 V
        WAIT_LO,    // 1.192 V asked, waiting for the tester
        SETTLE_LO,  // the final code, one cycle on the settled level
        CHECK_LO    // read FLAG of the final code at 1.192 V
    } state_t;

    state_t     state;
    logic [2:0] bit_n;       // the bit on trial
    logic [5:0] kept;        // the bits kept so far
    logic       high_wrong;  // FLAG read 1 at 1.200 V
    logic       start_q;     // START at the last edge: a search starts on START's rise only

    // the trial of the bit after bit_n, on the bits kept once this trial is judged
    logic [5:0] judged;
    assign judged = flag ? kept : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            bit_n      <= 3'd5;
            kept       <= 6'd0;
            code       <= 6'd0;
            hyst_en    <= 1'b1;
            level_req  <= 1'b0;
            level_low  <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            reject     <= 1'b0;
            high_wrong <= 1'b0;
            start_q    <= 1'b0;
        end else begin
            level_req <= 1'b0;
            start_q   <= start;
            case (state)
                IDLE: if (start && !start_q) begin
                    state      <= WAIT_HI;
                    hyst_en    <= 1'b0;
                    busy       <= 1'b1;
                    done       <= 1'b0;
                    reject     <= 1'b0;
                    high_wrong <= 1'b0;
                    kept       <= 6'd0;
                    code       <= 6'd0;
                    level_low  <= 1'b0;
                    level_req  <= 1'b1;
                end
                WAIT_HI: if (level_ready) state <= SETTLE_HI;
                SETTLE_HI: begin
                    state <= SEARCH;
                    bit_n <= 3'd5;
                    code  <= 6'b100000;          // trial of bit 5
                end
                SEARCH: begin
                    kept <= judged;              // keep the bit on trial where FLAG reads 0
                    if (bit_n == 3'd0) begin
                        state <= CHECK_HI;
                        code  <= judged;         // the final code, at 1.200 V
                    end else begin
                        bit_n <= bit_n - 3'd1;
                        code  <= judged | (6'd1 << (bit_n - 3'd1));
                    end
                end
                CHECK_HI: begin
                    high_wrong <= flag;          // FLAG must read 0 at 1.200 V
                    state      <= WAIT_LO;
                    level_low  <= 1'b1;
                    level_req  <= 1'b1;
                end
                WAIT_LO: if (level_ready) state <= SETTLE_LO;
                SETTLE_LO: state <= CHECK_LO;
                CHECK_LO: begin
                    reject    <= high_wrong | ~flag;   // FLAG must read 1 at 1.192 V
                    done      <= 1'b1;
                    busy      <= 1'b0;
                    hyst_en   <= 1'b1;
                    level_low <= 1'b0;
                    state     <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end
endmodule
