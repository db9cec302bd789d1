`timescale 1ns/1ps

// ivlng hands the first ngspice node of a port to its leftmost bit, so the
// ranges ascend to make node k carry bit k (din[0] = clk, dout[0] = arm).
// clk_i and clk_q (din[6], din[7]) reach only the record, not the sequencer.
module sequencer_cosim (
    input  wire [0:7]  din,
    output wire [0:28] dout
);

    wire       arm, sel_q, chop, cmp_en, recharge, share;
    wire [9:0] dp, dn, code;
    wire       code_valid, code_q, code_chop;

    sequencer core (
        .clk        (din[0]),
        .sampled    (din[1]),
        .rst_n      (din[2]),
        .chop_en    (din[3]),
        .cmp_p      (din[4]),
        .cmp_n      (din[5]),
        .arm        (arm),
        .sel_q      (sel_q),
        .chop       (chop),
        .cmp_en     (cmp_en),
        .recharge   (recharge),
        .share      (share),
        .dp         (dp),
        .dn         (dn),
        .code       (code),
        .code_valid (code_valid),
        .code_q     (code_q),
        .code_chop  (code_chop)
    );

    // ivlng carries at most 32 bits per port, so the code reaches the deck
    // only through codes.txt and dout keeps the lines that the analog side needs.
    assign dout[0] = arm;
    assign dout[1] = sel_q;
    assign dout[2] = chop;
    assign dout[3] = cmp_en;

    for (genvar bit_index = 0; bit_index < 10; bit_index++) begin : dac_lines
        assign dout[4 + bit_index]  = dp[bit_index];
        assign dout[14 + bit_index] = dn[bit_index];
    end

    assign dout[24] = code_valid;
    assign dout[25] = code_q;
    assign dout[26] = code_chop;
    assign dout[27] = recharge;
    assign dout[28] = share;

    // record of tagged codes, with the time of each sample and of its clock edge
    integer record;
    realtime edge_i, edge_q, sample_time, sample_edge;

    initial begin
        record = $fopen("codes.txt", "w");
        edge_i = -1.0;
        edge_q = -1.0;
        sample_time = -1.0;
        sample_edge = -1.0;
    end

    always @(posedge din[6]) edge_i = $realtime;
    always @(posedge din[7]) edge_q = $realtime;

    always @(posedge din[1]) begin
        sample_time = $realtime;
        sample_edge = sel_q ? edge_q : edge_i;
    end

    always @(posedge code_valid) begin
        $fwrite(record, "%0.3f %0d %0d %0d %0.3f %0.3f\n", $realtime, code, code_q, code_chop,
                sample_time, sample_edge);
        $fflush(record);
    end

endmodule
