`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime CLK_HALF = 31.25;
    localparam realtime CLK_PERIOD = 2.0 * CLK_HALF;
    localparam realtime LEAD = 40.0;
    localparam real VCM = 0.5;
    localparam real LSB = 1.0 / 1024.0;
    localparam real COUNT_MAX = 2147483647.0;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic chop_en = 1'b0;
    logic sampled = 1'b0;
    logic cmp_p = 1'b0;
    logic cmp_n = 1'b1;
    logic clk_i = 1'b0;
    logic clk_q = 1'b0;

    // The sequencer's pins see each clock up to 5 ns after the mixer does, so its toggle can
    // reach the synchroniser a cycle after the sample latch's output.
    logic    pin_i = 1'b0;
    logic    pin_q = 1'b0;
    realtime pin_delay = 0.2;

    always @(clk_i) pin_i <= #(pin_delay) clk_i;
    always @(clk_q) pin_q <= #(pin_delay) clk_q;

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
        .clk_i        (pin_i),
        .clk_q        (pin_q),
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

    // bank weights in LSB of top-plate difference, bank 1 (dp[9], dn[9]) first
    int units    [0:9] = '{240, 128, 64, 32, 16, 16, 8, 4, 2, 1};
    int weight_p [0:9] = '{244, 129, 65, 32, 16, 16, 8, 4, 2, 1};
    int weight_n [0:9] = '{243, 130, 64, 33, 16, 16, 8, 4, 2, 1};

    int failures = 0;
    int codes_checked = 0;
    bit seen [0:1023];

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("fail at %0.3f ns: %s", $realtime, what);
    endtask

    initial begin
        #7.0;
        forever #(CLK_HALF) clk = ~clk;
    end

    // time as the sequencer's counters see it: warps skip whole clk cycles of a wait
    realtime warp = 0.0;

    function automatic real cycles_now();
        return ($realtime + warp) / CLK_PERIOD;
    endfunction

    // tone edges as counted by the sequencer, for the window each edge should find
    bit  reference_valid = 1'b0;
    real last_i = 0.0;
    real period_seen = 0.0;
    real spacing_seen = 0.0;
    real window_i = 0.0;
    real window_q = 0.0;
    real margin_i = 32.0;
    real margin_q = 32.0;

    function automatic real lead(input real period);
        return 32.0 + $floor(period / 8388608.0);
    endfunction

    function automatic real saturated(input real count);
        return count > COUNT_MAX ? COUNT_MAX : count;
    endfunction

    // What the sequencer should have learnt, kept from the edges and from arm and the select as
    // it sees them: an edge of the awaited kind while arm is low, a new mode or a reset relearns.
    bit learnt_i = 1'b0;
    bit learnt_period = 1'b0;
    bit learnt_spacing = 1'b0;
    bit mode_chopped = 1'b0;

    task automatic relearn(input bit with_i);
        learnt_i = with_i;
        learnt_period = 1'b0;
        learnt_spacing = 1'b0;
    endtask

    function automatic bit timed();
        return learnt_period && (learnt_spacing || !mode_chopped);
    endfunction

    always @(posedge clk) begin
        if (rst_n === 1'b1 && arm === 1'b1 && sel_q === 1'b0 && chop === 1'b0 && chop_en !== mode_chopped) begin
            mode_chopped = chop_en;
            relearn(1'b0);
        end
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
    real busy_track;
    real busy_delay;
    string busy_window;
    bit trace = $test$plusargs("trace");
    bit code_done = 1'b0;
    bit free_run = 1'b0;

    // latch and gate delay, varied per sample
    realtime latch_delay = 0.3;

    always @(posedge selected) begin
        if (arm === 1'b1 && latched !== 1'b1) begin
            latched = 1'b1;
            held = (chop === 1'b1) ? VCM - rxin : rxin - VCM;
            latch_delay = 0.3 + 0.2 * (samples % 17);
            record_sample();
            sampled <= #(latch_delay) 1'b1;
            samples++;
        end
    end

    always @(arm) begin
        if (arm !== 1'b1) begin
            latched = 1'b0;
            sampled = 1'b0;
        end
    end

    // arm's rise, the end of each conversion, and the window that the next track should have
    localparam int WINDOW_AT_ONCE = 0;
    localparam int WINDOW_TIMED = 1;

    realtime arm_rise = -1.0;
    realtime conversion_end = -1.0;
    realtime release_time = -1.0;
    realtime missed_time = -1.0;
    int next_window = WINDOW_AT_ONCE;

    always @(posedge arm) arm_rise = $realtime;

    always @(posedge code_valid) begin
        conversion_end = $realtime;
        next_window = timed() ? WINDOW_TIMED : WINDOW_AT_ONCE;
    end

    // window figures
    int timed_tracks = 0;
    int window_tracks = 0;
    int steady_tracks = 0;
    int at_once_tracks = 0;
    real offset_low = 1.0e9;
    real offset_high = -1.0e9;
    real steady_low = 1.0e9;
    real steady_high = -1.0e9;

    task automatic record_sample;
        bit from_q;
        int rise;
        realtime rise_time, opened, slack;
        real window, margin, immediate, expected;

        from_q = sel_q === 1'b1;
        rise = from_q ? rises_q : rises_i;
        rise_time = from_q ? rise_time_q : rise_time_i;

        busy_expected = 1'b0;
        if (rise_time != $realtime)
            fail($sformatf("sample with no edge of clk_%s", from_q ? "q" : "i"));
        else if (free_run) begin
            busy_expected = 1'b1;
            busy_expect_q = 1'b0;
            busy_expect_chop = 1'b0;
        end else if (!waiting)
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

        // an edge just after arm rises is sampled while the code of the last sample is still out
        if (busy && code_valid === 1'b1 && !code_done)
            check_code();
        if (busy)
            fail("sample before the previous code");
        busy = 1'b1;
        busy_delay = latch_delay / CLK_PERIOD;
        busy_q = from_q;
        busy_chop = chop === 1'b1;
        busy_difference = held / LSB;
        busy_track = ($realtime - arm_rise) / CLK_PERIOD;
        busy_window = free_run ? "free" : next_window == WINDOW_AT_ONCE ? "at once" : "timed";
        if (free_run)
            return;

        // Arm rises with the code, on the first cycle after reset, or within four cycles of a
        // missed edge (two to three for the synchroniser and one for arm).
        opened = conversion_end;
        slack = 0.001;
        if (release_time > opened) begin
            opened = release_time;
            slack = CLK_PERIOD;
        end
        if (missed_time > opened) begin
            opened = missed_time;
            slack = 4.0 * CLK_PERIOD;
        end
        if (next_window == WINDOW_AT_ONCE) begin
            at_once_tracks++;
            if (arm_rise < opened - 0.001 || arm_rise > opened + slack)
                fail($sformatf("untimed track began %0.3f ns after its cause, not at once", arm_rise - opened));
            return;
        end

        // A timed track lasts M plus the change of the interval since it was counted, or less
        // where the conversion ended later. The synchroniser rounds the reference I edge up by
        // under a cycle and the counted interval by under a cycle either way, and the pins add
        // 5 ns at most, so the track lies 2.1 cycles below to 1.1 above.
        window = from_q ? window_q : window_i;
        margin = from_q ? margin_q : margin_i;
        immediate = ($realtime - opened) / CLK_PERIOD;
        expected = window < immediate ? window : immediate;
        timed_tracks++;
        busy_window = $sformatf("timed, expected %0.2f", expected);
        if (busy_track < expected - 2.5 || busy_track > expected + 1.5)
            fail($sformatf("track of %0.2f cycles on clk_%s, expected %0.2f (window %0.2f, at once %0.2f)",
                           busy_track, from_q ? "q" : "i", expected, window, immediate));

        if (window < immediate) begin
            window_tracks++;
            offset_low = busy_track - window < offset_low ? busy_track - window : offset_low;
            offset_high = busy_track - window > offset_high ? busy_track - window : offset_high;
            if (window - margin <= 1.0 && window - margin >= -1.0) begin
                steady_tracks++;
                steady_low = busy_track - margin < steady_low ? busy_track - margin : steady_low;
                steady_high = busy_track - margin > steady_high ? busy_track - margin : steady_high;
            end
        end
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
    always @(posedge code_valid) code_done = 1'b0;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (code_valid !== 1'b0 && code_valid !== 1'b1)
                fail("code_valid unknown");
            else if (code_valid === 1'b1 && !code_done)
                check_code();
        end
    end

    // Tracks of 2 to L cycles must be untagged and all others tagged. Within a cycle of either
    // limit both are accepted, since the synchroniser rounds the track to whole cycles, and the
    // lower margin grows by the latch delay, because the sequencer counts to the latch output.
    bit untagged_only = 1'b0;
    int untimed_codes = 0;

    task automatic check_code;
        real position;
        int long_track;

        code_done = 1'b1;
        if (!busy) begin
            fail($sformatf("code %0d with no sample", code));
            return;
        end
        busy = 1'b0;

        if ((^{code, code_q, code_chop, code_untimed}) === 1'bx) begin
            fail($sformatf("unknown code %b or tags %b%b%b", code, code_q, code_chop, code_untimed));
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

        if (trace)
            $display("%0.1f ns: code %0d q %b chop %b untimed %b after a track of %0.2f cycles (%s)",
                     $realtime, code, code_q, code_chop, code_untimed, busy_track, busy_window);

        long_track = dut.LONG_TRACK;
        if (code_untimed)
            untimed_codes++;
        if (code_untimed && busy_track >= 3.0 && busy_track <= long_track - 1.0)
            fail($sformatf("code tagged untimed after a track of %0.2f cycles", busy_track));
        if (!code_untimed && (busy_track < 1.0 - busy_delay || busy_track > long_track + 1.0))
            fail($sformatf("code not tagged untimed after a track of %0.2f cycles", busy_track));
        if (untagged_only && code_untimed)
            fail($sformatf("code tagged untimed at a steady rate, track %0.2f cycles", busy_track));
    endtask

    // an edge of the awaited kind while arm is low; while waiting, the sequencer arms at once
    task automatic missed(input bit with_i);
        relearn(with_i);
        if (!busy) begin
            next_window = WINDOW_AT_ONCE;
            missed_time = $realtime;
        end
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

    task automatic finish;
        $display("timed tracks: %0d, of which %0d opened by the window; untimed tracks armed at once: %0d",
                 timed_tracks, window_tracks, at_once_tracks);
        $display("window tracks less M plus the interval's change: %0.2f to %0.2f cycles",
                 offset_low, offset_high);
        $display("steady window tracks (interval within a cycle of the one counted): %0d, less M %0.2f to %0.2f cycles",
                 steady_tracks, steady_low, steady_high);
        $display("codes tagged untimed: %0d", untimed_codes);
        $display("failures = %0d", failures);
        $display("codes_checked = %0d", codes_checked);
        $finish;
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

    // each rising edge also updates what the sequencer has counted and learnt
    int pulses_i = 0;
    int pulses_q = 0;

    task automatic pulse_i(input realtime high);
        real now, interval;
        int pulse;
        pin_delay = 0.2 + 0.3 * ((rises_i + rises_q) % 17);
        if (clk_i === 1'b1) begin
            clk_i = 1'b0;
            #1.0;
        end
        rises_i++;
        rise_time_i = $realtime;
        if (rst_n === 1'b1) begin
            now = cycles_now();
            if (reference_valid) begin
                interval = now - last_i;
                margin_i = lead(period_seen);
                window_i = margin_i + interval - period_seen;
                period_seen = saturated(interval);
            end
            last_i = now;
            reference_valid = 1'b1;
            if (arm !== 1'b1 && sel_q === 1'b0)
                missed(1'b1);
            else begin
                learnt_period = learnt_i;
                learnt_i = 1'b1;
            end
        end
        clk_i = 1'b1;
        pulses_i++;
        pulse = pulses_i;
        fork
            #(high) if (pulse == pulses_i) clk_i = 1'b0;
        join_none
    endtask

    task automatic pulse_q(input realtime high);
        real now, spacing;
        int pulse;
        pin_delay = 0.2 + 0.3 * ((rises_i + rises_q) % 17);
        if (clk_q === 1'b1) begin
            clk_q = 1'b0;
            #1.0;
        end
        rises_q++;
        rise_time_q = $realtime;
        if (rst_n === 1'b1 && reference_valid) begin
            now = cycles_now();
            spacing = now - last_i;
            margin_q = lead(period_seen);
            window_q = margin_q + spacing - spacing_seen;
            spacing_seen = saturated(spacing);
        end
        if (rst_n === 1'b1) begin
            if (arm !== 1'b1 && sel_q === 1'b1)
                missed(1'b0);
            else if (learnt_i)
                learnt_spacing = 1'b1;
        end
        clk_q = 1'b1;
        pulses_q++;
        pulse = pulses_q;
        fork
            #(high) if (pulse == pulses_q) clk_q = 1'b0;
        join_none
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
            1: return CLK_PERIOD;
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

    // Window tones. Edges are placed in counted time from the last I edge, periods and spacings
    // in clk cycles; the tone keeps the order of samples and the input of each.
    real tone_start;
    bit next_q = 1'b0;
    bit next_chop = 1'b0;
    bit tone_chopped = 1'b0;
    bit synthesised = 1'b0;
    int tone_sample = 0;
    bit warping = 1'b0;

    localparam real WARP_KEEP = 4000.0;

    // A synthesiser clocked from clk puts its edges a fixed delay after a clk edge, so its
    // periods are whole cycles and wander by one about the ideal.
    function automatic real place(input real ideal);
        if (!synthesised)
            return ideal;
        return $floor(ideal - 7.0 / CLK_PERIOD + 0.5) + (7.0 + 9.0) / CLK_PERIOD;
    endfunction

    // A warp adds whole cycles to the count since the last I edge while arm is low and the window
    // far off, so a long wait costs a few thousand simulated cycles.
    task automatic advance_to(input real when);
        real jump, count;
        if (warping && when - cycles_now() > WARP_KEEP + 100.0) begin
            #(40.0 * CLK_PERIOD);
            @(negedge clk);
            #1.0;
            // the wait would run for real, so the run ends here
            if (arm !== 1'b0 || dut.step != 4'd0) begin
                fail("arm high or a conversion in flight at a warp");
                finish();
            end else begin
                jump = $floor(when - cycles_now() - WARP_KEEP);
                count = saturated(dut.elapsed + jump);
                dut.elapsed = $rtoi(count);
                warp += jump * CLK_PERIOD;
            end
        end
        if (when < cycles_now())
            fail($sformatf("bench error: an edge placed %0.2f cycles in the past", cycles_now() - when));
        else
            #((when - cycles_now()) * CLK_PERIOD);
    endtask

    task automatic expect_next(input bit from_q);
        if (from_q != next_q)
            fail($sformatf("bench error: clk_%s edge sampled out of order", from_q ? "q" : "i"));
        expect_sample(from_q, next_chop, spread(1000 + tone_sample));
        tone_sample++;
        if (tone_chopped) begin
            if (from_q)
                next_chop = ~next_chop;
            next_q = ~next_q;
        end
    endtask

    // one tone period; an edge that is not sampled is left without an expectation
    task automatic tone_period(input real length, input real spacing, input bit sample_i, input bit sample_q,
                               input realtime high_i, input realtime high_q);
        tone_start += length;
        advance_to(place(tone_start));
        if (sample_i)
            expect_next(1'b0);
        pulse_i(high_i);
        advance_to(place(tone_start + spacing));
        if (sample_q && tone_chopped)
            expect_next(1'b1);
        pulse_q(high_q);
    endtask

    task automatic tone(input int periods, input real length, input real spacing, input realtime high_i,
                        input realtime high_q);
        for (int n = 0; n < periods; n++)
            tone_period(length, spacing, 1'b1, 1'b1, high_i, high_q);
    endtask

    // period changing by rate of itself each period
    task automatic drifting_tone(input int periods, input real length, input real spacing, input real rate);
        for (int n = 0; n < periods; n++) begin
            length *= 1.0 + rate;
            spacing *= 1.0 + rate;
            tone_period(length, spacing, 1'b1, 1'b1, 20.0, 20.0);
        end
    endtask

    // the counters as if the tone had run at this period and spacing; only at a wait
    task automatic preload(input real length, input real spacing);
        #(40.0 * CLK_PERIOD);
        @(negedge clk);
        #1.0;
        if (arm !== 1'b0 || dut.step != 4'd0 || !timed())
            fail("preload outside a timed wait");
        dut.period = $rtoi(length);
        dut.spacing = $rtoi(spacing);
        period_seen = $rtoi(length);
        spacing_seen = $rtoi(spacing);
    endtask

    task automatic set_mode(input bit chopped_mode);
        chop_en = chopped_mode;
        tone_chopped = chopped_mode;
    endtask

    // reset with edges during it, usually while the sequencer waits for a window
    task automatic reset_pulse(input bit in_wait);
        #(40.0 * CLK_PERIOD);
        if (in_wait && (arm !== 1'b0 || busy))
            fail("reset test began outside a wait");
        rst_n = 1'b0;
        waiting = 1'b0;
        relearn(1'b0);
        mode_chopped = 1'b0;
        reference_valid = 1'b0;
        next_q = 1'b0;
        next_chop = 1'b0;
        #100.0 pulse_i(20.0);
        #100.0 pulse_q(20.0);
        #300.0 rst_n = 1'b1;
        release_time = $realtime;
        next_window = WINDOW_AT_ONCE;
        #(CLK_PERIOD + 1.0);
        if (arm !== 1'b1)
            fail("arm not high on the first cycle after reset");
    endtask

    // stand-alone edges faster than a conversion: any edge may be sampled or missed
    task automatic fast_edges;
        real length;
        free_run = 1'b1;
        for (int n = 0; n < 240; n++) begin
            length = 13.8 + 2.1 * ((n * 0.381966) - $floor(n * 0.381966));
            rxin = VCM + spread(3000 + n) * LSB;
            #(length * CLK_PERIOD);
            pulse_i(20.0);
        end
        #(40.0 * CLK_PERIOD);
        free_run = 1'b0;
    endtask

    // the known weights add up to 517 on each side, so the ramp runs a little past full scale
    localparam real RAMP_START = -517.9137;
    localparam real RAMP_STEP = 0.6172;
    localparam int RAMP_COUNT = 1679;

    localparam real SHORT = 2900.3;
    localparam real LONG = 9000.7;
    localparam real NEAR_FULL = 2147418109.0;
    localparam real SLOWEST = 1.6e9;
    localparam real DRIFT = 2.0e-7;

    // the edge into reset clears the toggles on clk_i and clk_q, which see no clock before release
    initial begin
        #1.0 rst_n = 1'b0;
        #99.0 rst_n = 1'b1;
        release_time = $realtime;
        #300.0;

        // stand-alone ramp
        untagged_only = 1'b1;
        enter_standalone();
        for (int n = 0; n < RAMP_COUNT; n++)
            single_period(n, RAMP_START + n * RAMP_STEP);
        standalone = 1'b0;

        // Chopped, clk_q the complement of clk_i. These come before the quarter-period clocks,
        // since a step from 64 to 32 cycles would put an I edge at the opening of its window.
        chop_en = 1'b1;
        for (int n = 24; n < 40; n++)
            chopped_pair(n, HALVES, HALVES / 2.0, HALVES / 2.0, HALVES / 2.0);

        // chopped, quarter-period clocks
        for (int n = 0; n < 24; n++)
            quarter_pair(n);

        // chop_en falls during I0, and the pair still ends with I1 and Q1
        fork
            #(LEAD + TONE / 8.0) chop_en = 1'b0;
        join_none
        quarter_pair(40);
        // and back to the chopped mode between samples, during the last conversion
        enter_standalone();
        for (int n = 0; n < 12; n++) begin
            if (n == 11) begin
                fork
                    #(LEAD + SINGLE / 2.0) chop_en = 1'b1;
                join_none
            end
            single_period(n, spread(200 + n));
        end
        standalone = 1'b0;
        for (int n = 41; n < 45; n++)
            quarter_pair(n);
        untagged_only = 1'b0;

        // chopped tones from 100 cycles to 2^20, each a step up from the one before
        tone_start = last_i;
        tone_chopped = 1'b1;
        tone(4, 100.3, 100.3 / 4.0, 50.0 * CLK_PERIOD, 50.0 * CLK_PERIOD);
        tone(4, 401.7, 401.7 / 4.0, 10.0, 10.0);
        synthesised = 1'b1;
        tone(6, 1000.37, 1000.37 / 4.0, 20.0, CLK_PERIOD);
        synthesised = 1'b0;
        tone(4, 1500.2, 1500.2 / 4.0, CLK_PERIOD, CLK_PERIOD);
        tone(4, 6007.9, 6007.9 / 4.0, 3000.0 * CLK_PERIOD, 3000.0 * CLK_PERIOD);
        tone(4, 24011.3, 24011.3 / 4.0, 10.0, 10.0);
        tone(3, 1048576.0, 262144.0, 524288.0 * CLK_PERIOD, 524288.0 * CLK_PERIOD);

        // A step down: the first I edge comes long before its window and is missed, and the
        // sequencer arms at once for the next.
        tone_period(300000.0, SHORT / 4.0, 1'b0, 1'b0, 10.0, 10.0);
        tone(4, SHORT, SHORT / 4.0, 10.0, 10.0);

        // a step up, then down again
        tone(4, LONG, LONG / 4.0, 20.0, 20.0);
        tone_period(SHORT, SHORT / 4.0, 1'b0, 1'b0, 20.0, 20.0);
        tone(4, SHORT, SHORT / 4.0, 20.0, 20.0);

        // a Q edge 300 cycles early is missed, and the I edge after it finds the select on clk_q
        tone_period(SHORT, SHORT / 4.0 - 300.0, 1'b1, 1'b0, 20.0, 20.0);
        tone_period(SHORT, SHORT / 4.0, 1'b0, 1'b1, 20.0, 20.0);
        tone(4, SHORT, SHORT / 4.0, 20.0, 20.0);

        // an I edge 300 cycles early, the tone keeping its new phase
        tone_period(SHORT - 300.0, SHORT / 4.0, 1'b0, 1'b0, 20.0, 20.0);
        tone(5, SHORT, SHORT / 4.0, 20.0, 20.0);

        // reset while waiting for a Q edge; the Q edge after it is not sampled
        tone_start += SHORT;
        advance_to(tone_start);
        expect_next(1'b0);
        pulse_i(20.0);
        advance_to(tone_start + SHORT / 8.0);
        reset_pulse(1'b1);
        advance_to(tone_start + SHORT / 4.0);
        pulse_q(20.0);
        tone(6, SHORT, SHORT / 4.0, 20.0, 20.0);

        // to the stand-alone mode while waiting for I0, then longer periods
        set_mode(1'b0);
        tone_period(SHORT, SHORT / 4.0, 1'b1, 1'b0, 20.0, 20.0);
        enter_standalone();
        tone(3, SHORT, SHORT / 4.0, 20.0, 20.0);
        tone(3, 4100.6, 1025.0, 10.0, 10.0);
        tone(4, 65536.2, 16384.0, 32768.0 * CLK_PERIOD, 10.0);
        standalone = 1'b0;

        // back to the chopped mode at the same period, then a step down
        set_mode(1'b1);
        tone(4, 65536.2, 16384.0, 10.0, 10.0);
        tone_period(20000.0, SHORT / 4.0, 1'b0, 1'b0, 20.0, 20.0);
        tone(4, SHORT, SHORT / 4.0, 20.0, 20.0);

        // edges faster than the conversion, then a reset to begin again
        set_mode(1'b0);
        tone_period(SHORT, SHORT / 4.0, 1'b1, 1'b0, 20.0, 20.0);
        tone_period(SHORT, SHORT / 4.0, 1'b1, 1'b0, 20.0, 20.0);
        fast_edges();
        reset_pulse(1'b0);
        set_mode(1'b1);
        tone_start = cycles_now() - SHORT + 100.0;
        tone(5, SHORT, SHORT / 4.0, 20.0, 20.0);

        // Periods near 2^31 cycles: the counters are preloaded while waiting for I0 and each wait
        // is warped, and tracks are checked against the window as before.
        // Each preload comes after a Q sample and sets a period longer than the Q spacing before it.
        warping = 1'b1;

        // 0.2 ppm a period at 2^28 cycles, both ways
        preload(268435456.0, 67108864.0);
        drifting_tone(4, 268435456.0, 67108864.0, DRIFT);
        preload(268435456.0, 67108864.0);
        drifting_tone(4, 268435456.0, 67108864.0, -DRIFT);

        // 0.2 ppm a period at 10 mHz, growing
        preload(SLOWEST, SLOWEST / 4.0);
        drifting_tone(4, SLOWEST, SLOWEST / 4.0, DRIFT);

        preload(NEAR_FULL, $floor(NEAR_FULL / 4.0));
        tone(4, NEAR_FULL, $floor(NEAR_FULL / 4.0), 20.0, 20.0);

        // beyond the count's range, so the period saturates
        preload(COUNT_MAX - 1000.0, $floor(NEAR_FULL / 4.0));
        tone(4, COUNT_MAX + 500.4, $floor(NEAR_FULL / 4.0), 20.0, 20.0);

        // and shrinking, where the first I edge comes before its window; the tone then steps down
        preload(SLOWEST, SLOWEST / 4.0);
        tone_start += SLOWEST * (1.0 - DRIFT);
        advance_to(tone_start);
        pulse_i(20.0);
        warping = 1'b0;
        tone(4, SHORT, SHORT / 4.0, 20.0, 20.0);

        #(4 * TONE);
        if (waiting)
            fail($sformatf("no sample on clk_%s edge %0d", wait_q ? "q" : "i", wait_rise));
        if (busy)
            fail("no code for the last sample");
        finish();
    end

endmodule
