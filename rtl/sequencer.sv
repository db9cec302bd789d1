`timescale 1ns/1ps

module sequencer (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       sampled,
    input  wire       chop_en,
    input  wire       cmp_p,
    input  wire       cmp_n,
    output reg        arm,
    output reg        sel_q,
    output reg        chop,
    output reg        cmp_en,
    output wire       recharge,
    output wire       share,
    output wire [9:0] dp,
    output wire [9:0] dn,
    output reg  [9:0] code,
    output reg        code_valid,
    output reg        code_q,
    output reg        code_chop
);

    localparam logic [3:0] LAST_STEP = 4'd11;

    // the mixer's sample latch, synchronised
    logic [1:0] sync_sampled;
    logic       start;

    logic [3:0] step;
    logic       chopped;
    logic       tag_q, tag_chop;

    logic [9:0] plus, minus;
    logic       last_bit;
    logic [8:0] weight_sum;

    // the latch is cleared while arm is low, so a high level after arming is a new sample
    assign start = arm & sync_sampled[1];

    // arm falls as a sample starts a conversion and rises after it, or on the first cycle after reset
    logic arm_next;

    always_comb begin
        if (start)
            arm_next = 1'b0;
        else if (step == LAST_STEP || step == 4'd0)
            arm_next = 1'b1;
        else
            arm_next = arm;
    end

    // control, rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_sampled <= 2'b00;
            arm        <= 1'b0;
            sel_q      <= 1'b0;
            chop       <= 1'b0;
            chopped    <= 1'b0;
            step       <= 4'd0;
            tag_q      <= 1'b0;
            tag_chop   <= 1'b0;
            code       <= 10'd0;
            code_valid <= 1'b0;
            code_q     <= 1'b0;
            code_chop  <= 1'b0;
        end else begin
            sync_sampled <= {sync_sampled[0], sampled};
            arm        <= arm_next;
            code_valid <= 1'b0;

            // chop_en is taken only while waiting for an I0 edge, so a pair never mixes modes
            if (arm && !start && !sel_q && !chop)
                chopped <= chop_en;

            if (start) begin
                step     <= 4'd1;
                tag_q    <= sel_q;
                tag_chop <= chop;
            end else if (step == LAST_STEP) begin
                step       <= 4'd0;
                code       <= {weight_sum, last_bit};
                code_valid <= 1'b1;
                code_q     <= tag_q;
                code_chop  <= tag_chop;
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

    // boost refresh of the mixer, counted while arm is high
    refresh_timer refresh (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (arm_next),
        .recharge (recharge),
        .share    (share)
    );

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
