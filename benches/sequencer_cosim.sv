`timescale 1ns/1ps

// ivlng hands the first ngspice node of a port to its leftmost bit, so the
// ranges ascend to make node k carry bit k (din[0] = clk, dout[0] = arm).
module sequencer_cosim (
    input  wire [0:7]  din,
    output wire [0:27] dout
);

    wire       arm, sel_q, chop, cmp_en;
    wire [9:0] dp, dn, code;
    wire       code_valid, code_q, code_chop, code_untimed;

    sequencer core (
        .clk          (din[0]),
        .sampled      (din[1]),
        .rst_n        (din[2]),
        .chop_en      (din[3]),
        .cmp_p        (din[4]),
        .cmp_n        (din[5]),
        .clk_i        (din[6]),
        .clk_q        (din[7]),
        .arm          (arm),
        .sel_q        (sel_q),
        .chop         (chop),
        .cmp_en       (cmp_en),
        .dp           (dp),
        .dn           (dn),
        .code         (code),
        .code_valid   (code_valid),
        .code_q       (code_q),
        .code_chop    (code_chop),
        .code_untimed (code_untimed)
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
    assign dout[27] = code_untimed;

    // record of tagged codes, with the time of each sample, of its clock edge and of arm's last rise
    integer record;
    realtime edge_i, edge_q, sample_time, sample_edge, arm_rise, track_start;

    initial begin
        record = $fopen("codes.txt", "w");
        edge_i = -1.0;
        edge_q = -1.0;
        sample_time = -1.0;
        sample_edge = -1.0;
        arm_rise = -1.0;
        track_start = -1.0;
    end

    always @(posedge din[6]) edge_i = $realtime;
    always @(posedge din[7]) edge_q = $realtime;
    always @(posedge arm) arm_rise = $realtime;

    always @(posedge din[1]) begin
        sample_time = $realtime;
        sample_edge = sel_q ? edge_q : edge_i;
        track_start = arm_rise;
    end

    always @(posedge code_valid) begin
        $fwrite(record, "%0.3f %0d %0d %0d %0.3f %0.3f %0d %0.3f\n", $realtime, code, code_q, code_chop,
                sample_time, sample_edge, code_untimed, track_start);
        $fflush(record);
    end

endmodule
