`timescale 1ns/1ps

module sequencer_reset_tb;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sampled = 1'bx;
    logic chop_en = 1'bx;
    logic cmp_p = 1'bx;
    logic cmp_n = 1'bx;

    wire       arm, sel_q, chop, cmp_en;
    wire [9:0] dp, dn, code;
    wire       code_valid, code_q, code_chop;

    sequencer dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .sampled    (sampled),
        .chop_en    (chop_en),
        .cmp_p      (cmp_p),
        .cmp_n      (cmp_n),
        .arm        (arm),
        .sel_q      (sel_q),
        .chop       (chop),
        .cmp_en     (cmp_en),
        .dp         (dp),
        .dn         (dn),
        .code       (code),
        .code_valid (code_valid),
        .code_q     (code_q),
        .code_chop  (code_chop)
    );

    localparam int WIDTH = 37;

    wire [WIDTH-1:0] outputs = {arm, sel_q, chop, cmp_en, dp, dn, code, code_valid, code_q, code_chop};
    logic [WIDTH-1:0] unknown = '0;

    function automatic string bit_name(input int index);
        if (index >= 33)
            return index == 36 ? "arm" : index == 35 ? "sel_q" : index == 34 ? "chop" : "cmp_en";
        if (index >= 23)
            return $sformatf("dp[%0d]", index - 23);
        if (index >= 13)
            return $sformatf("dn[%0d]", index - 13);
        if (index >= 3)
            return $sformatf("code[%0d]", index - 3);
        return index == 2 ? "code_valid" : index == 1 ? "code_q" : "code_chop";
    endfunction

    task automatic check;
        for (int index = 0; index < WIDTH; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown at %0.3f ns: %s = %b", $realtime, bit_name(index), outputs[index]);
            end
        end
    endtask

    task automatic cycle;
        #30.25 clk = 1'b1;
        #1 check();
        #30.25 clk = 1'b0;
        #1 check();
    endtask

    // the sample latch, set on request and cleared while arm is low
    always @(arm) begin
        if (arm === 1'b0)
            sampled = 1'b0;
    end

    initial begin
        // asynchronous reset, with no clock edge and every input unknown
        #5 rst_n = 1'b0;
        #1 check();

        // clocked in reset, data inputs unknown and then high
        clk = 1'b0;
        repeat (4) cycle();
        {sampled, chop_en, cmp_p, cmp_n} = 4'b1111;
        repeat (4) cycle();

        // released with known inputs, through chopped conversions
        {sampled, chop_en, cmp_p, cmp_n} = 4'b0101;
        #13 rst_n = 1'b1;
        for (int n = 0; n < 72; n++) begin
            if (n % 18 == 2 && arm === 1'b1)
                sampled = 1'b1;
            cmp_p = n[1] ^ n[0];
            cmp_n = ~cmp_p;
            cycle();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
