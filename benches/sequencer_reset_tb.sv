`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam realtime CLK_HALF = 31.25;
    localparam real STALE = -300.0;
    localparam real FRESH = 200.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sampled = 1'bx;
    logic chop_en = 1'bx;
    logic cmp_p = 1'bx;
    logic cmp_n = 1'bx;
    logic clk_i = 1'b0;
    logic clk_q = 1'b0;

    wire       arm, sel_q, chop, cmp_en;
    wire [9:0] dp, dn, code;
    wire       code_valid, code_q, code_chop, code_untimed;

    sequencer dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .sampled      (sampled),
        .chop_en      (chop_en),
        .cmp_p        (cmp_p),
        .cmp_n        (cmp_n),
        .clk_i        (clk_i),
        .clk_q        (clk_q),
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

    localparam int WIDTH = 38;

    wire [WIDTH-1:0] outputs = {arm, sel_q, chop, cmp_en, dp, dn, code, code_valid, code_q, code_chop,
                                code_untimed};
    logic [WIDTH-1:0] unknown = '0;
    int failures = 0;

    function automatic string bit_name(input int index);
        if (index >= 34)
            case (index)
                37: return "arm";
                36: return "sel_q";
                35: return "chop";
                default: return "cmp_en";
            endcase
        if (index >= 24)
            return $sformatf("dp[%0d]", index - 24);
        if (index >= 14)
            return $sformatf("dn[%0d]", index - 14);
        if (index >= 4)
            return $sformatf("code[%0d]", index - 4);
        case (index)
            3: return "code_valid";
            2: return "code_q";
            1: return "code_chop";
            default: return "code_untimed";
        endcase
    endfunction

    task automatic check;
        for (int index = 0; index < WIDTH; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown at %0.3f ns: %s = %b", $realtime, bit_name(index), outputs[index]);
            end
        end
    endtask

    task automatic fail(input string what);
        failures++;
        $display("fail at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic cycle;
        #(CLK_HALF - 1.0) clk = 1'b1;
        #1 check();
        #(CLK_HALF - 1.0) clk = 1'b0;
        #1 check();
    endtask

    // mixer sample latch: set by the selected rising edge while arm is high, cleared while arm is
    // low; while forced it holds what the test drives, unknown at power-up and then set
    bit forced = 1'b1;
    real rxin = STALE;
    real held = 0.0;
    realtime sample_time = -1.0;
    int sample_count = 0;
    wire selected = sel_q === 1'b1 ? clk_q : clk_i;

    always @(posedge selected) begin
        if (arm === 1'b1 && sampled !== 1'b1) begin
            held = chop === 1'b1 ? -rxin : rxin;
            sample_time = $realtime;
            sample_count++;
            sampled <= #0.4 1'b1;
        end
    end

    always @(arm, sampled, forced) begin
        if (arm === 1'b0 && sampled !== 1'b0 && !forced)
            sampled = 1'b0;
    end

    // unit-weight cdac and a comparator that decides in the high half of clk
    function automatic real top_difference();
        real difference;
        difference = held;
        for (int bank = 0; bank < 10; bank++) begin
            if (dp[bank] === 1'b1)
                difference -= units(bank);
            if (dn[bank] === 1'b1)
                difference += units(bank);
        end
        return difference;
    endfunction

    function automatic int units(input int bank);
        int table_of_units [0:9] = '{1, 2, 4, 8, 16, 16, 32, 64, 128, 240};
        return table_of_units[bank];
    endfunction

    always @(posedge clk) begin
        if (cmp_en === 1'b1) begin
            #5;
            cmp_p = top_difference() > 0.0;
            cmp_n = ~cmp_p;
        end
    end

    // every code: from a sample taken after release, with the expected tags
    realtime release_time = -1.0;
    realtime first_edge = -1.0;
    int codes_seen = 0;

    always @(posedge code_valid) begin
        #1;
        codes_seen++;
        if (rst_n !== 1'b1)
            fail("code_valid in reset");
        else if (codes_seen == 1) begin
            if (sample_time != first_edge)
                fail($sformatf("first code from a sample at %0.3f ns, not from the first edge at %0.3f ns",
                               sample_time, first_edge));
            if (code < $rtoi(FRESH + 511.5) - 1 || code > $rtoi(FRESH + 511.5) + 1)
                fail($sformatf("first code %0d, expected %0d", code, $rtoi(FRESH + 511.5)));
            if (code_q !== 1'b0 || code_chop !== 1'b0)
                fail($sformatf("first code tagged q %b chop %b, expected I0", code_q, code_chop));
            if (code_untimed !== 1'b0)
                fail("first code tagged untimed after a track of about three cycles");
        end else if (codes_seen == 2) begin
            if (code_q !== 1'b1 || code_chop !== 1'b0)
                fail($sformatf("second code tagged q %b chop %b, expected Q0", code_q, code_chop));
        end
    end

    always @(posedge clk_i) begin
        if (rst_n === 1'b1 && first_edge < 0.0)
            first_edge = $realtime;
    end

    initial begin
        // asynchronous reset, with no clock edge and every input unknown
        #5 rst_n = 1'b0;
        #1 check();

        // clocked in reset with sampling edges, the latch first unknown and then set
        clk = 1'b0;
        repeat (4) cycle();
        {chop_en, cmp_p, cmp_n} = 3'b111;
        fork
            repeat (3) begin
                #40 clk_i = 1'b1;
                #60 clk_q = 1'b1;
                #60 {clk_i, clk_q} = 2'b00;
            end
        join_none
        repeat (4) cycle();
        sampled = 1'b1;
        repeat (4) cycle();
        forced = 1'b0;
        repeat (2) cycle();
        if (arm !== 1'b0)
            fail("arm not low in reset");

        // release, then the first I edge 200 ns later with a new input
        {chop_en, cmp_p, cmp_n} = 3'b101;
        #13 rst_n = 1'b1;
        release_time = $realtime;
        fork
            begin
                #100 rxin = FRESH;
                #100 clk_i = 1'b1;
                #1200 clk_q = 1'b1;
                #600 {clk_i, clk_q} = 2'b00;
            end
        join_none
        for (int n = 0; n < 48; n++) begin
            cycle();
            if (n == 1 && arm !== 1'b1)
                fail("arm not high two cycles after release");
        end

        if (codes_seen < 2)
            fail($sformatf("%0d codes after release, expected two", codes_seen));
        $display("reset_failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
