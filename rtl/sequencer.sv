`timescale 1ns/1ps

module sequencer #(
    parameter int LONG_TRACK = 800
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       sampled,
    input  wire       chop_en,
    input  wire       cmp_p,
    input  wire       cmp_n,
    input  wire       clk_i,
    input  wire       clk_q,
    output reg        arm,
    output reg        sel_q,
    output reg        chop,
    output reg        cmp_en,
    output wire [9:0] dp,
    output wire [9:0] dn,
    output reg  [9:0] code,
    output reg        code_valid,
    output reg        code_q,
    output reg        code_chop,
    output reg        code_untimed
);

    localparam logic [3:0] LAST_STEP = 4'd11;

    // window lead: W = 32 cycles, plus two for the edge synchroniser and the arm register
    localparam logic [8:0] LEAD_BASE = 9'd34;

    localparam int TRACK_LIMIT = LONG_TRACK + 2;
    localparam int TRACK_WIDTH = $clog2(TRACK_LIMIT + 1);

    // the mixer's sample latch, synchronised
    logic [1:0] sync_sampled;
    logic       start;

    logic [3:0] step;
    logic       chopped;
    logic       tag_q, tag_chop, tag_untimed;

    logic [9:0] plus, minus;
    logic       last_bit;
    logic [8:0] weight_sum;

    // the latch is cleared while arm is low, so a high level after arming is a new sample
    assign start = arm & sync_sampled[1];

    // edge timing: a toggle on each sampling clock, synchronised into clk
    logic       toggle_i, toggle_q;
    logic [2:0] sync_i, sync_q;
    logic       edge_i, edge_q;

    always_ff @(posedge clk_i or negedge rst_n) begin
        if (!rst_n)
            toggle_i <= 1'b0;
        else
            toggle_i <= ~toggle_i;
    end

    always_ff @(posedge clk_q or negedge rst_n) begin
        if (!rst_n)
            toggle_q <= 1'b0;
        else
            toggle_q <= ~toggle_q;
    end

    assign edge_i = sync_i[2] ^ sync_i[1];
    assign edge_q = sync_q[2] ^ sync_q[1];

    // period, spacing and the count since the last I edge, saturating
    logic [30:0] elapsed, period, spacing;
    logic        have_i, known_p, known_d;
    logic        timed, relearn;

    assign timed = known_p & (known_d | ~chopped);

    // window opening point, which moves only with the edges and the select
    logic [30:0] target;
    logic [8:0]  lead;
    logic [31:0] opening;
    logic        due;

    assign target  = sel_q ? spacing : period;
    assign lead    = LEAD_BASE + {1'b0, period[30:23]};
    assign opening = {1'b0, target} - {23'd0, lead};
    assign due     = opening[31] || elapsed >= opening[30:0];

    // The sampled edge's own toggle can reach the synchroniser a cycle after the latch does, so an
    // edge seen in the first conversion cycle is that sample and not a missed one.
    logic take_mode, missed;

    assign take_mode = arm & ~start & ~sel_q & ~chop;
    assign missed    = ~arm & step != 4'd1 & (sel_q ? edge_q : edge_i);
    assign relearn   = missed | (take_mode & (chop_en != chopped));

    // arm falls as a sample starts a conversion, and rises after it once the window opens
    logic arm_next;

    always_comb begin
        if (start)
            arm_next = 1'b0;
        else if (step == LAST_STEP || step == 4'd0)
            arm_next = arm | ~timed | relearn | due;
        else
            arm_next = arm;
    end

    // track length, counted from arm's rise to the second synchroniser flop
    logic [TRACK_WIDTH-1:0] track;
    logic                   untimed;

    // the count runs one cycle past the first flop's capture, so both limits move up by one
    assign untimed = track < 3 || track > LONG_TRACK + 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_i  <= 3'b000;
            sync_q  <= 3'b000;
            have_i  <= 1'b0;
            known_p <= 1'b0;
            known_d <= 1'b0;
            track   <= '0;
        end else begin
            sync_i <= {sync_i[1:0], toggle_i};
            sync_q <= {sync_q[1:0], toggle_q};

            if (relearn) begin
                have_i  <= edge_i;
                known_p <= 1'b0;
                known_d <= 1'b0;
            end else begin
                if (edge_i) begin
                    have_i  <= 1'b1;
                    known_p <= have_i;
                end
                if (edge_q && have_i)
                    known_d <= 1'b1;
            end

            if (!arm)
                track <= '0;
            else if (track != TRACK_WIDTH'(TRACK_LIMIT))
                track <= track + 1'b1;
        end
    end

    // no reset on the counters, since the window ignores them until I edges have loaded them
    always_ff @(posedge clk) begin
        if (edge_i) begin
            elapsed <= 31'd1;
            period  <= elapsed;
        end else if (~&elapsed) begin
            elapsed <= elapsed + 31'd1;
        end

        if (edge_q)
            spacing <= elapsed;
    end

    // control, rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_sampled <= 2'b00;
            arm          <= 1'b0;
            sel_q        <= 1'b0;
            chop         <= 1'b0;
            chopped      <= 1'b0;
            step         <= 4'd0;
            tag_q        <= 1'b0;
            tag_chop     <= 1'b0;
            tag_untimed  <= 1'b0;
            code         <= 10'd0;
            code_valid   <= 1'b0;
            code_q       <= 1'b0;
            code_chop    <= 1'b0;
            code_untimed <= 1'b0;
        end else begin
            sync_sampled <= {sync_sampled[0], sampled};
            arm          <= arm_next;
            code_valid   <= 1'b0;

            // chop_en is taken only while waiting for an I0 edge, so a pair never mixes modes
            if (take_mode)
                chopped <= chop_en;

            if (start) begin
                step        <= 4'd1;
                tag_q       <= sel_q;
                tag_chop    <= chop;
                tag_untimed <= untimed;
            end else if (step == LAST_STEP) begin
                step         <= 4'd0;
                code         <= {weight_sum, last_bit};
                code_valid   <= 1'b1;
                code_q       <= tag_q;
                code_chop    <= tag_chop;
                code_untimed <= tag_untimed;
            end else if (step != 4'd0) begin
                step <= step + 4'd1;
            end

            // Next sample: I0 Q0 I1 Q1 when chopped, I only otherwise. The select and the
            // chopper move one cycle after arm falls, while the latch is held clear, because
            // both clocks can be high at re-arm and a select change then would look like an edge.
            if (step == 4'd1 && chopped) begin
                sel_q <= ~sel_q;
                if (sel_q)
                    chop <= ~chop;
            end
        end
    end

    // decisions and dac lines, falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_en   <= 1'b0;
            plus     <= 10'd0;
            minus    <= 10'd0;
            last_bit <= 1'b0;
        end else begin
            if (start)
                cmp_en <= 1'b1;
            else if (step == LAST_STEP)
                cmp_en <= 1'b0;

            if (arm) begin
                plus  <= 10'd0;
                minus <= 10'd0;
            end else if (step != 4'd0 && step != LAST_STEP) begin
                // cmp_n is the complement from the SR latch, so cmp_p alone decides
                plus[4'd10 - step]  <= cmp_p;
                minus[4'd10 - step] <= ~cmp_p;
            end

            if (step == LAST_STEP)
                last_bit <= cmp_p;
        end
    end

    // bottom plates return to vref on the rising edge that re-arms
    assign dp = plus  & {10{~arm}};
    assign dn = minus & {10{~arm}};

    // redundancy correction
    // code = 512 + sum((2b - 1) * c) + b11 - 1 reduces to 2 * sum(b * c) + b11
    // because the unit counts add up to 511.
    assign weight_sum = (plus[9] ? 9'd240 : 9'd0) + (plus[8] ? 9'd128 : 9'd0)
                      + (plus[7] ? 9'd64 : 9'd0) + (plus[6] ? 9'd32 : 9'd0)
                      + (plus[5] ? 9'd16 : 9'd0) + (plus[4] ? 9'd16 : 9'd0)
                      + (plus[3] ? 9'd8 : 9'd0) + (plus[2] ? 9'd4 : 9'd0)
                      + (plus[1] ? 9'd2 : 9'd0) + (plus[0] ? 9'd1 : 9'd0);

endmodule
