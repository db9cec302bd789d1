`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime CLK_HALF = 31.25;
    localparam realtime LEAD = 40.0;
    localparam real VCM = 0.5;
    localparam real LSB = 1.0 / 1024.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic chop_en = 1'b0;
    logic sampled = 1'b0;
    logic cmp_p = 1'b0;
    logic cmp_n = 1'b1;
    logic clk_i = 1'b0;
    logic clk_q = 1'b0;

    wire       arm, sel_q, chop, cmp_en, recharge, share;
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
        .recharge   (recharge),
        .share      (share),
        .dp         (dp),
        .dn         (dn),
        .code       (code),
        .code_valid (code_valid),
        .code_q     (code_q),
        .code_chop  (code_chop)
    );

    // bank weights in LSB of top-plate difference, bank 1 (dp[9], dn[9]) first
    int units    [0:9] = '{240, 128, 64, 32, 16, 16, 8, 4, 2, 1};
    int weight_p [0:9] = '{244, 129, 65, 32, 16, 16, 8, 4, 2, 1};
    int weight_n [0:9] = '{243, 130, 64, 33, 16, 16, 8, 4, 2, 1};

    int failures = 0;
    int codes_checked = 0;
    bit seen [0:1023];

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("fail at %0.3f ns: %s", $realtime, what);
    endtask

    initial begin
        #7.0;
        forever #(CLK_HALF) clk = ~clk;
    end

    // mixer and sample latch
    real rxin = VCM;
    real held = 0.0;
    logic latched = 1'b0;
    wire selected = sel_q ? clk_q : clk_i;
    int rises_i = 0;
    int rises_q = 0;
    realtime rise_time_i = -1.0;
    realtime rise_time_q = -1.0;
    int samples = 0;

    // expected next sample, and the conversion in flight
    bit waiting = 1'b0;
    bit wait_q, wait_chop;
    int wait_rise;
    bit busy = 1'b0;
    bit busy_q, busy_chop, busy_expected, busy_expect_q, busy_expect_chop;
    real busy_difference;

    always @(posedge selected) begin
        if (arm === 1'b1 && latched !== 1'b1) begin
            latched = 1'b1;
            held = (chop === 1'b1) ? VCM - rxin : rxin - VCM;
            record_sample();
            // latch and gate delay, varied per sample
            sampled <= #(0.3 + 0.2 * (samples % 17)) 1'b1;
            samples++;
        end
    end

    always @(arm) begin
        if (arm !== 1'b1) begin
            latched = 1'b0;
            sampled = 1'b0;
        end
    end

    task automatic record_sample;
        bit from_q;
        int rise;
        realtime rise_time;

        from_q = sel_q === 1'b1;
        rise = from_q ? rises_q : rises_i;
        rise_time = from_q ? rise_time_q : rise_time_i;

        busy_expected = 1'b0;
        if (rise_time != $realtime)
            fail($sformatf("sample with no edge of clk_%s", from_q ? "q" : "i"));
        else if (!waiting)
            fail($sformatf("extra sample on clk_%s edge %0d", from_q ? "q" : "i", rise));
        else if (from_q != wait_q || rise != wait_rise)
            fail($sformatf("sample on clk_%s edge %0d, expected clk_%s edge %0d",
                           from_q ? "q" : "i", rise, wait_q ? "q" : "i", wait_rise));
        else begin
            busy_expected = 1'b1;
            busy_expect_q = wait_q;
            busy_expect_chop = wait_chop;
        end
        waiting = 1'b0;

        if (busy)
            fail("sample before the previous code");
        busy = 1'b1;
        busy_q = from_q;
        busy_chop = chop === 1'b1;
        busy_difference = held / LSB;
    endtask

    // cdac, monotonic: a bank's line at vss lowers its own side by the bank weight
    function automatic real top_difference();
        real difference;
        difference = held / LSB;
        for (int bank = 0; bank < 10; bank++) begin
            if (dp[9 - bank] === 1'b1)
                difference -= weight_p[bank];
            if (dn[9 - bank] === 1'b1)
                difference += weight_n[bank];
        end
        return difference;
    endfunction

    always @(dp, dn) begin
        if ((dp & dn) != 10'd0)
            fail($sformatf("both sides of a bank switched, dp %b dn %b", dp, dn));
    end

    // boost refresh: recharge in cycles 10 and 11 and share in 14 and 15 of every 16 since arm rose,
    // both low while arm is low
    int armed_cycles = -1;
    int shares_seen = 0;

    always @(posedge share) shares_seen++;

    always @(posedge clk) begin
        #1;
        if (arm !== 1'b1)
            armed_cycles = -1;
        else
            armed_cycles++;
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            bit want_recharge, want_share;
            want_recharge = armed_cycles >= 0 && (armed_cycles % 16 == 10 || armed_cycles % 16 == 11);
            want_share = armed_cycles >= 0 && (armed_cycles % 16 == 14 || armed_cycles % 16 == 15);
            if (recharge !== want_recharge || share !== want_share)
                fail($sformatf("recharge %b share %b in cycle %0d since arm rose, expected %b %b",
                               recharge, share, armed_cycles, want_recharge, want_share));
        end
    end

    // comparator, evaluated while clk is high and held by the sr latch while it is low
    int decisions = 0;

    always @(posedge clk) begin
        if (cmp_en === 1'b1) begin
            // decided 1 to 18.5 ns into the high half
            #(1.0 + 2.5 * (decisions % 8));
            cmp_p = top_difference() > 0.0;
            cmp_n = ~cmp_p;
            decisions++;
        end
    end

    // a code passes when it is within 0.5 LSB of x/LSB + 511.5 less the weight error of the banks
    // that a replay of the conversion on these weights switches (w - c on the p side, c - w on the n side)
    function automatic real target(input real difference);
        real residue, position;
        residue = difference;
        position = difference + 511.5;
        for (int bank = 0; bank < 10; bank++) begin
            if (residue > 0.0) begin
                residue -= weight_p[bank];
                position -= weight_p[bank] - units[bank];
            end else begin
                residue += weight_n[bank];
                position += weight_n[bank] - units[bank];
            end
        end
        return position;
    endfunction

    // code check
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (code_valid !== 1'b0 && code_valid !== 1'b1)
                fail("code_valid unknown");
            else if (code_valid === 1'b1)
                check_code();
        end
    end

    task automatic check_code;
        real position;

        if (!busy) begin
            fail($sformatf("code %0d with no sample", code));
            return;
        end
        busy = 1'b0;

        if ((^{code, code_q, code_chop}) === 1'bx) begin
            fail($sformatf("unknown code %b or tags %b%b", code, code_q, code_chop));
            return;
        end

        position = target(busy_difference);
        if (code > position + 0.5 || code < position - 0.5)
            fail($sformatf("code %0d for x = %0.4f LSB, expected %0.4f", code, busy_difference, position));
        if (!seen[code]) begin
            seen[code] = 1'b1;
            codes_checked++;
        end

        if (code_q != busy_q || code_chop != busy_chop)
            fail($sformatf("tags q %b chop %b on a sample taken with sel_q %b chop %b",
                           code_q, code_chop, busy_q, busy_chop));
        if (busy_expected && (code_q != busy_expect_q || code_chop != busy_expect_chop))
            fail($sformatf("tags q %b chop %b, expected q %b chop %b",
                           code_q, code_chop, busy_expect_q, busy_expect_chop));
    endtask

    // stand-alone mode holds sel_q and chop at 0
    bit standalone = 1'b0;

    always @(sel_q, chop) begin
        if (standalone)
            fail($sformatf("sel_q %b chop %b in the stand-alone mode", sel_q, chop));
    end

    task automatic enter_standalone;
        if (sel_q !== 1'b0 || chop !== 1'b0)
            fail($sformatf("sel_q %b chop %b at the start of the stand-alone mode", sel_q, chop));
        standalone = 1'b1;
    endtask

    // stimulus
    task automatic expect_sample(input bit from_q, input bit phase, input real difference);
        if (waiting)
            fail($sformatf("no sample on clk_%s edge %0d", wait_q ? "q" : "i", wait_rise));
        waiting = 1'b1;
        wait_q = from_q;
        wait_chop = phase;
        wait_rise = (from_q ? rises_q : rises_i) + 1;
        rxin = VCM + difference * LSB;
    endtask

    task automatic pulse_i(input realtime high);
        rises_i++;
        rise_time_i = $realtime;
        clk_i = 1'b1;
        #(high) clk_i = 1'b0;
    endtask

    task automatic pulse_q(input realtime high);
        rises_q++;
        rise_time_q = $realtime;
        clk_q = 1'b1;
        #(high) clk_q = 1'b0;
    endtask

    // clocks of one tone period: clk_i rises LEAD after its start and clk_q q_delay later
    task automatic clock_period(input realtime q_delay, input realtime high_i, input realtime high_q);
        fork
            #(LEAD) pulse_i(high_i);
            #(LEAD + q_delay) pulse_q(high_q);
        join_none
    endtask

    // high time of the sampling clocks: 20 ns strobe, one clk period, or square
    function automatic realtime high_time(input int shape, input realtime length);
        case (shape)
            0: return 20.0;
            1: return 2.0 * CLK_HALF;
            default: return length / 2.0;
        endcase
    endfunction

    // the length is not a multiple of the clk period, so the edges step through every phase of clk
    localparam realtime SINGLE = 1003.9;
    localparam realtime TONE = 4003.1;
    localparam realtime HALVES = 2002.7;

    // stand-alone period, in which clk_q runs as well and must be ignored
    task automatic single_period(input int n, input real difference);
        expect_sample(1'b0, 1'b0, difference);
        clock_period(SINGLE / 4.0, high_time(n % 3, SINGLE), high_time(n % 3, SINGLE));
        #(SINGLE);
    endtask

    // chopped period, with the Q sample expected once the I sample is held
    task automatic pair_period(input realtime length, input realtime q_delay, input realtime high_i,
                               input realtime high_q, input bit phase, input real first, input real second);
        expect_sample(1'b0, phase, first);
        clock_period(q_delay, high_i, high_q);
        #(LEAD + q_delay / 2.0);
        expect_sample(1'b1, phase, second);
        #(length - LEAD - q_delay / 2.0);
    endtask

    // chopped inputs, spread over +/-500 LSB
    function automatic real spread(input int n);
        real fraction;
        fraction = n * 0.6180339887 + 0.3137;
        fraction = fraction - $floor(fraction);
        return 500.0 * (2.0 * fraction - 1.0);
    endfunction

    task automatic chopped_pair(input int n, input realtime length, input realtime q_delay,
                                input realtime high_i, input realtime high_q);
        pair_period(length, q_delay, high_i, high_q, 1'b0, spread(4 * n), spread(4 * n + 1));
        pair_period(length, q_delay, high_i, high_q, 1'b1, spread(4 * n + 2), spread(4 * n + 3));
    endtask

    // Every fourth quarter-period pair has a square clk_i and a strobed clk_q. Then clk_i is
    // still high when the Q conversion re-arms, so a select that moved with arm would show an edge.
    task automatic quarter_pair(input int n);
        int shape_i, shape_q;
        shape_i = (n % 4 == 3) ? 2 : n % 4;
        shape_q = (n % 4 == 3) ? 0 : n % 4;
        chopped_pair(n, TONE, TONE / 4.0, high_time(shape_i, TONE), high_time(shape_q, TONE));
    endtask

    // the known weights add up to 517 on each side, so the ramp runs a little past full scale
    localparam real RAMP_START = -517.9137;
    localparam real RAMP_STEP = 0.6172;
    localparam int RAMP_COUNT = 1679;

    initial begin
        #100.0 rst_n = 1'b1;
        #300.0;

        // stand-alone ramp
        enter_standalone();
        for (int n = 0; n < RAMP_COUNT; n++)
            single_period(n, RAMP_START + n * RAMP_STEP);
        standalone = 1'b0;

        // chopped, quarter-period clocks
        chop_en = 1'b1;
        for (int n = 0; n < 24; n++)
            quarter_pair(n);

        // chopped, clk_q the complement of clk_i
        for (int n = 24; n < 40; n++)
            chopped_pair(n, HALVES, HALVES / 2.0, HALVES / 2.0, HALVES / 2.0);

        // chop_en falls during I0, and the pair still ends with I1 and Q1
        fork
            #(LEAD + TONE / 8.0) chop_en = 1'b0;
        join_none
        quarter_pair(40);
        enter_standalone();
        for (int n = 0; n < 12; n++)
            single_period(n, spread(200 + n));
        standalone = 1'b0;

        // back to the chopped mode between samples
        chop_en = 1'b1;
        for (int n = 41; n < 45; n++)
            quarter_pair(n);

        #(2 * TONE);
        if (waiting)
            fail($sformatf("no sample on clk_%s edge %0d", wait_q ? "q" : "i", wait_rise));
        if (busy)
            fail("no code for the last sample");
        if (shares_seen < 10)
            fail($sformatf("only %0d refresh events in the whole run", shares_seen));

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $finish;
    end

endmodule
