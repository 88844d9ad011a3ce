`timescale 1ns / 1ps

module ta_cal_tb;

    localparam real    PERIOD         = 20.0;
    localparam integer DONE_CLOCKS    = 37;
    localparam integer RESTART_CLOCKS = 38;
    localparam integer COMPARE_LIMIT  = 5;
    localparam real    STOP_TIME      = 300.0;

    localparam integer MODEL = 0, STUCK_LOW = 1, STUCK_HIGH = 2, NOISE = 3;
    localparam integer DRAWS = 100;

    reg        clk = 1'b0;
    reg        clock_on = 1'b1;
    reg        cal_en;
    reg  [1:0] band = 2'd0;
    reg        cmp = 1'b0;
    wire [3:0] code;
    wire       done, det_rst, det_sela, det_selb, cmp_clk;

    ta_cal dut (
        .clk      (clk),
        .cal_en   (cal_en),
        .band     (band),
        .cmp      (cmp),
        .code     (code),
        .done     (done),
        .det_rst  (det_rst),
        .det_sela (det_sela),
        .det_selb (det_selb),
        .cmp_clk  (cmp_clk)
    );

    // shadow copies that see cmp at 0 and at 1 while the bench holds it unknown
    reg  meta_window = 1'b0;
    wire cmp_low  = meta_window ? 1'b0 : cmp;
    wire cmp_high = meta_window ? 1'b1 : cmp;
    wire [3:0] low_code, high_code;
    wire [4:0] low_controls, high_controls;

    ta_cal low_copy (
        .clk      (clk),
        .cal_en   (cal_en),
        .band     (band),
        .cmp      (cmp_low),
        .code     (low_code),
        .done     (low_controls[4]),
        .det_rst  (low_controls[3]),
        .det_sela (low_controls[2]),
        .det_selb (low_controls[1]),
        .cmp_clk  (low_controls[0])
    );

    ta_cal high_copy (
        .clk      (clk),
        .cal_en   (cal_en),
        .band     (band),
        .cmp      (cmp_high),
        .code     (high_code),
        .done     (high_controls[4]),
        .det_rst  (high_controls[3]),
        .det_sela (high_controls[2]),
        .det_selb (high_controls[1]),
        .cmp_clk  (high_controls[0])
    );

    always begin
        #(PERIOD / 2);
        if (clock_on)
            clk = ~clk;
    end

    integer passed = 0, failed = 0;

    task fail(input string what);
        begin
            $display("fail: %0s at %0.1f ns", what, $realtime);
            failed = failed + 1;
        end
    endtask

    task outcome(input string name, input string reason);
        begin
            if (reason == "") begin
                passed = passed + 1;
            end else begin
                $display("miss: %0s: %0s", name, reason);
                failed = failed + 1;
            end
        end
    endtask

    function integer start_code(input integer b);
        case (b)
            0: start_code = 12;
            1: start_code = 7;
            2: start_code = 3;
            default: start_code = 0;
        endcase
    endfunction

    function integer clamp(input integer c);
        clamp = c < 0 ? 0 : (c > 15 ? 15 : c);
    endfunction

    function integer probe_step(input integer k);
        probe_step = k < 2 ? k : (15 - k < 2 ? 15 - k : 2);
    endfunction

    // swing per side at the output against code, one curve per band
    real height [0:3];
    real width  [0:3];
    real peak   [0:3];
    integer tone = 1;

    initial begin
        height[0] = 0.30; width[0] = 5.2;
        height[1] = 0.35; width[1] = 6.1;
        height[2] = 0.40; width[2] = 7.0;
        height[3] = 0.45; width[3] = 7.9;
    end

    function real swing(input integer b, input integer c);
        real x;
        begin
            x = (c - peak[b]) / width[b];
            swing = tone ? height[b] / $sqrt(1.0 + x * x) : 0.0;
        end
    endfunction

    // held level between a code at the peak and its neighbour
    function real code_step(input integer b);
        code_step = height[b] * (1.0 - 1.0 / $sqrt(1.0 + 1.0 / (width[b] * width[b])));
    endfunction

    function integer best_code(input integer b);
        integer c;
        begin
            best_code = 0;
            for (c = 1; c < 16; c = c + 1)
                if (swing(b, c) > swing(b, best_code))
                    best_code = c;
        end
    endfunction

    // detector holds, tracked between clock edges
    real    hold_a = 0.0, hold_b = 0.0;
    integer code_a = 0, code_b = 0;
    reg     unknown_seen = 1'b0;

    initial begin
        #0.5;
        forever begin
            if (det_sela === 1'b1) begin
                hold_a = swing(band, code);
                code_a = code;
            end
            if (det_selb === 1'b1) begin
                hold_b = swing(band, code);
                code_b = code;
            end
            if ((^{code, done, det_rst, det_sela, det_selb, cmp_clk}) === 1'bx)
                unknown_seen = 1'b1;
            #1;
        end
    end

    // switch order
    realtime sela_rose = -1.0e9, sela_fell = -1.0e9, selb_fell = -1.0e9;
    realtime rst_rose, selb_rose, cmp_rose;

    always @(negedge det_sela)
        sela_fell = $realtime;

    always @(negedge det_selb)
        selb_fell = $realtime;

    always @(posedge det_sela) begin
        sela_rose = $realtime;
        #0.001;
        if (det_selb !== 1'b0 || sela_rose - selb_fell < PERIOD / 4)
            fail("hold a closes within a quarter clock of hold b opening");
    end

    always @(posedge det_selb) begin
        selb_rose = $realtime;
        #0.001;
        if (det_sela !== 1'b0 || selb_rose - sela_fell < PERIOD / 4)
            fail("hold b closes within a quarter clock of hold a opening");
    end

    // the reset before hold a closes with it, the one before hold b only once a holds
    always @(posedge det_rst) begin
        rst_rose = $realtime;
        #0.001;
        if (!(det_sela === 1'b1 && sela_rose == rst_rose) &&
            (det_sela !== 1'b0 || rst_rose - sela_fell < PERIOD / 4))
            fail("reset closes while hold a tracks");
    end

    always @(code) begin
        #0.001;
        if (det_sela === 1'b1 || det_selb === 1'b1)
            fail("code moved while a hold tracks");
    end

    // A register bit sampled the unknown cmp when the shadow copies disagree on it or when it is unknown itself.
    // The copies are needed because Icarus takes if (cmp) as false while cmp is unknown, which hides such bits.
    // Each of them settles to a random level of its own, deposited by a force and release.
    integer meta_seed = 1, settled_bits = 0;
    reg [7:0] state;

    task settle(inout reg [7:0] value, input reg [7:0] if_low, input reg [7:0] if_high);
        integer i;
        begin
            for (i = 0; i < 8; i = i + 1) begin
                if (value[i] !== 1'b0 && value[i] !== 1'b1 || if_low[i] !== if_high[i]) begin
                    value[i] = $dist_uniform(meta_seed, 0, 1);
                    settled_bits = settled_bits + 1;
                end
            end
        end
    endtask

    `define SETTLE(name) \
        state = dut.name; \
        settle(state, low_copy.name, high_copy.name); \
        force dut.name = state; \
        release dut.name;

    // define NO_DECISION_FLOP to run the bench on logic that samples cmp in the search registers
    task settle_state;
        begin
`ifndef NO_DECISION_FLOP
            `SETTLE(decision)
`endif
            `SETTLE(lo)
            `SETTLE(hi)
            `SETTLE(code_search)
            `SETTLE(phase)
            `SETTLE(done)
            `SETTLE(running)
            `SETTLE(armed)
            `SETTLE(band_run)
            `SETTLE(rst_window)
            `SETTLE(sela_window)
            `SETTLE(selb_window)
            `SETTLE(cmp_window)
        end
    endtask

    // comparator with offset, its latch holding between decisions
    integer compares = 0;
    integer mode = MODEL;
    real    offset = 0.0;
    integer seed = 1;
    integer meta_compare = 0, meta_a, meta_b;

    always @(posedge cmp_clk) begin
        cmp_rose = $realtime;
        compares = compares + 1;
        #0.001;
        if (det_sela !== 1'b0 || det_selb !== 1'b0 || det_rst !== 1'b0)
            fail("compare while a switch is closed");
        if (cmp_rose - selb_fell < PERIOD / 4)
            fail("compare within a quarter clock of hold b opening");
        if (code_b - code_a != 1 &&
            code_b - code_a != 2 * probe_step((code_a + code_b) / 2))
            fail("probe pair");
        #1.999;
        if (compares == meta_compare) begin
            meta_a = code_a;
            meta_b = code_b;
            cmp = 1'bx;
            meta_window = 1'b1;
            @(negedge cmp_clk);
            #0.1;
            settle_state;
            meta_window = 1'b0;
            #1.9;
            cmp = $dist_uniform(meta_seed, 0, 1);
        end else begin
            case (mode)
                STUCK_LOW:  cmp = 1'b0;
                STUCK_HIGH: cmp = 1'b1;
                NOISE:      cmp = $random(seed);
                default:    cmp = hold_a + offset > hold_b;
            endcase
        end
    end

    // case steps
    integer got;
    string  reason;

    task idle(input integer b);
        begin
            cal_en = 1'b0;
            band = b;
            #1;
            if (code !== start_code(b) || done !== 1'b0)
                fail("reset code or done");
            if (det_rst !== 1'b0 || det_sela !== 1'b0 || det_selb !== 1'b0 || cmp_clk !== 1'b0)
                fail("reset switches");
            repeat (2) @(posedge clk);
            #1;
        end
    endtask

    task start;
        begin
            compares = 0;
            unknown_seen = 1'b0;
            cal_en = 1'b1;
        end
    endtask

    // wait for done, counting clocks from the caller's last change
    task finish(input integer limit, input integer compare_limit);
        integer n;
        begin
            n = 0;
            while (done !== 1'b1 && n < limit + 8) begin
                @(posedge clk);
                #1;
                n = n + 1;
            end
            got = code;
            reason = "";
            if (done !== 1'b1)
                reason = "no done";
            else if ((^code) === 1'bx)
                reason = "unknown code";
            else if (n > limit)
                reason = $sformatf("done after %0d clocks", n);
            else if (compares > compare_limit)
                reason = $sformatf("%0d comparisons", compares);
            if (reason == "") begin
                repeat (3) @(posedge clk);
                #1;
                if (code !== got || done !== 1'b1)
                    reason = "result not held";
            end
            if (reason == "" && unknown_seen)
                reason = "unknown output";
        end
    endtask

    // a new band reaches the search after two synchroniser clocks and clears done on the third
    task restart(input integer compare_limit);
        begin
            compares = 0;
            repeat (3) @(posedge clk);
            #1;
            if (done !== 1'b0)
                reason = "done kept after a band change";
            else
                finish(RESTART_CLOCKS - 3, compare_limit);
        end
    endtask

    task expect_code(input integer want, input integer other);
        begin
            if (reason == "" && got != want && got != other)
                reason = $sformatf("got %0d want %0d", got, want);
        end
    endtask

    // with an offset, a code may lose at most the offset against the best one
    task expect_loss(input integer b);
        integer best;
        real    loss, allowed;
        begin
            best = best_code(b);
            loss = swing(b, best) - swing(b, got);
            allowed = offset < 0.0 ? -offset : offset;
            if (reason == "" && loss > allowed + 1.0e-12)
                reason = $sformatf("got %0d best %0d", got, best);
        end
    endtask

    task check_cleared(input integer b);
        begin
            if (code !== start_code(b) || done !== 1'b0 || det_rst !== 1'b0 ||
                det_sela !== 1'b0 || det_selb !== 1'b0 || cmp_clk !== 1'b0)
                if (reason == "")
                    reason = "not cleared by cal_en";
        end
    endtask

    reg [3:0] frozen_code;
    reg [4:0] frozen_controls;
    reg       frozen_ok;

    task freeze;
        begin
            frozen_code = code;
            frozen_controls = {done, det_rst, det_sela, det_selb, cmp_clk};
        end
    endtask

    task check_frozen;
        begin
            if (code !== frozen_code || {done, det_rst, det_sela, det_selb, cmp_clk} !== frozen_controls)
                frozen_ok = 1'b0;
        end
    endtask

    function integer nearest(input real p);
        nearest = clamp($rtoi($floor(p + 0.5)));
    endfunction

    // end of an ideal search whose comparison n gives the answer stated
    function integer search_end(input integer b, input integer n, input integer answer);
        integer low, high, middle, probe_low, probe_high, count, decision;
        begin
            low = 0;
            high = 15;
            count = 0;
            search_end = -1;
            while (search_end < 0) begin
                count = count + 1;
                middle = (low + high) / 2;
                if (high - low == 1) begin
                    probe_low = low;
                    probe_high = high;
                end else begin
                    probe_low = middle - probe_step(middle);
                    probe_high = middle + probe_step(middle);
                end
                decision = count == n ? answer : swing(b, probe_low) + offset > swing(b, probe_high);
                if (high - low == 1)
                    search_end = decision ? low : high;
                else if (decision)
                    high = middle;
                else
                    low = middle;
            end
        end
    endfunction

    // Metastable comparator, modelled as clock-domain-crossing benches do. cmp is unknown from its answer time
    // until after the edge where cmp_clk falls, then every register bit that sampled it settles at random,
    // each on its own, and the comparator's late answer is random too. Not modelled are a flop still
    // unresolved at the next edge (settling is taken as shorter than one clock), an intermediate level that
    // two gates read differently, and how often a tie this close occurs.
    integer meta_ends_high, meta_ends_low, meta_other, meta_unknown, meta_failed;

    task metastable(input integer n, input real position);
        integer draw, draw_band, when_high, when_low;
        string  ends;
        begin
            meta_ends_high = 0;
            meta_ends_low = 0;
            meta_other = 0;
            meta_unknown = 0;
            meta_failed = 0;
            settled_bits = 0;
            meta_seed = 1000 * n;
            for (draw = 0; draw < DRAWS; draw = draw + 1) begin
                draw_band = draw % 4;
                peak[draw_band] = position;
                idle(draw_band);
                meta_compare = n;
                start;
                finish(DONE_CLOCKS, COMPARE_LIMIT);
                meta_compare = 0;
                when_high = search_end(draw_band, n, 1);
                when_low = search_end(draw_band, n, 0);
                if (reason == "" && got == when_high)
                    meta_ends_high = meta_ends_high + 1;
                else if (reason == "" && got == when_low)
                    meta_ends_low = meta_ends_low + 1;
                else if (reason == "")
                    meta_other = meta_other + 1;
                else if (reason == "unknown code" || reason == "unknown output")
                    meta_unknown = meta_unknown + 1;
                else
                    meta_failed = meta_failed + 1;
                expect_code(when_high, when_low);
                outcome($sformatf("band %0d metastable comparison %0d draw %0d", draw_band, n, draw), reason);
            end
            if (when_high == when_low)
                ends = $sformatf("%0d end on %0d", meta_ends_high, when_high);
            else
                ends = $sformatf("%0d end on %0d, %0d on %0d", meta_ends_high, when_high, meta_ends_low, when_low);
            $display("metastable: comparison %0d of codes %0d and %0d, peak %0.2f, %0d draws: %0s, %0d on another code, %0d unknown, %0d other failures, %0d bits settled",
                     n, meta_a, meta_b, position, DRAWS, ends, meta_other, meta_unknown, meta_failed, settled_bits);
        end
    endtask

    integer b, i, k, s, n, want, other, first, second, sign, level;
    real    duration;

    initial begin
        // cal_en is written in the nonblocking region, where every flop already waits on its edge,
        // because a blocking write at time zero races their event controls
        cal_en <= 1'b0;
        #1;

        // peak swept over the array in every band, ideal comparator
        mode = MODEL;
        offset = 0.0;
        for (b = 0; b < 4; b = b + 1) begin
            for (i = -20; i <= 320; i = i + 1) begin
                peak[b] = i / 20.0;
                idle(b);
                start;
                finish(DONE_CLOCKS, COMPARE_LIMIT);
                want = clamp((i + 10) / 20);
                other = (i % 20 == 10) ? clamp((i - 10) / 20) : want;
                expect_code(want, other);
                outcome($sformatf("band %0d p %0.2f", b, i / 20.0), reason);
            end
        end

        // comparator offset of a third of one code's step, either sign
        for (b = 0; b < 4; b = b + 1) begin
            for (sign = -1; sign <= 1; sign = sign + 2) begin
                offset = sign * code_step(b) / 3.0;
                for (i = -20; i <= 320; i = i + 1) begin
                    peak[b] = i / 20.0;
                    idle(b);
                    start;
                    finish(DONE_CLOCKS, COMPARE_LIMIT);
                    expect_loss(b);
                    outcome($sformatf("band %0d p %0.2f offset %0.2f mV", b, i / 20.0, offset * 1.0e3), reason);
                end
            end
        end
        offset = 0.0;

        // comparator stuck at either level
        for (b = 0; b < 4; b = b + 1) begin
            peak[b] = 7.0;
            mode = STUCK_LOW;
            cmp = 1'b0;
            idle(b);
            start;
            finish(DONE_CLOCKS, COMPARE_LIMIT);
            expect_code(15, 15);
            outcome($sformatf("band %0d comparator stuck low", b), reason);
            mode = STUCK_HIGH;
            cmp = 1'b1;
            idle(b);
            start;
            finish(DONE_CLOCKS, COMPARE_LIMIT);
            expect_code(0, 0);
            outcome($sformatf("band %0d comparator stuck high", b), reason);
        end
        mode = MODEL;
        cmp = 1'b0;

        // no tone, so the holds are equal and the offset or noise decides
        tone = 0;
        for (b = 0; b < 4; b = b + 1) begin
            for (sign = -1; sign <= 1; sign = sign + 1) begin
                offset = sign * code_step(b) / 3.0;
                idle(b);
                start;
                finish(DONE_CLOCKS, COMPARE_LIMIT);
                want = sign > 0 ? 0 : 15;
                expect_code(want, want);
                outcome($sformatf("band %0d no tone offset %0.2f mV", b, offset * 1.0e3), reason);
            end
            mode = NOISE;
            for (s = 1; s <= 4; s = s + 1) begin
                seed = 17 * s + b;
                idle(b);
                start;
                finish(DONE_CLOCKS, COMPARE_LIMIT);
                outcome($sformatf("band %0d no tone noise seed %0d", b, s), reason);
            end
            mode = MODEL;
        end
        tone = 1;
        offset = 0.0;

        peak[0] = 9.3;
        peak[1] = 5.6;
        peak[2] = 3.2;
        peak[3] = 1.4;

        // band change after done
        for (first = 0; first < 4; first = first + 1) begin
            second = (first + 2) % 4;
            idle(first);
            start;
            finish(DONE_CLOCKS, COMPARE_LIMIT);
            band = second;
            restart(COMPARE_LIMIT);
            expect_code(nearest(peak[second]), nearest(peak[second]));
            outcome($sformatf("band %0d to %0d after done", first, second), reason);
        end

        // band change at every clock of a calibration, every pair of bands
        for (first = 0; first < 4; first = first + 1) begin
            for (second = 0; second < 4; second = second + 1) begin
                if (second != first) begin
                    for (k = 0; k <= DONE_CLOCKS + 1; k = k + 1) begin
                        idle(first);
                        start;
                        repeat (k) @(posedge clk);
                        #3;
                        band = second;
                        restart(COMPARE_LIMIT + 1);
                        expect_code(nearest(peak[second]), nearest(peak[second]));
                        outcome($sformatf("band %0d to %0d after %0d clocks", first, second, k), reason);
                    end
                end
            end
        end

        // band pins passing a third value across one edge, as with skewed bits
        for (k = 0; k <= DONE_CLOCKS + 1; k = k + 1) begin
            idle(1);
            start;
            repeat (k) @(posedge clk);
            #(PERIOD - 2);
            band = 3;
            #4;
            band = 2;
            restart(COMPARE_LIMIT + 1);
            expect_code(nearest(peak[2]), nearest(peak[2]));
            outcome($sformatf("band 1 to 2 through 3 after %0d clocks", k), reason);
        end

        // cal_en dropped at every clock of a calibration and raised again
        for (n = 0; n < 3; n = n + 1) begin
            duration = n == 0 ? 1.0 : n * PERIOD;
            for (k = 0; k <= DONE_CLOCKS + 2; k = k + 1) begin
                b = (k + n) % 4;
                idle(b);
                start;
                repeat (k) @(posedge clk);
                #3;
                cal_en = 1'b0;
                #1;
                reason = "";
                check_cleared(b);
                #(duration - 1.0);
                if (reason == "") begin
                    start;
                    finish(DONE_CLOCKS, COMPARE_LIMIT);
                end
                expect_code(nearest(peak[b]), nearest(peak[b]));
                outcome($sformatf("band %0d cal_en low %0.0f ns after %0d clocks", b, duration, k), reason);
            end
        end

        // clock stopped at every clock of a calibration, high and low, then restarted
        for (level = 1; level >= 0; level = level - 1) begin
            for (k = 0; k <= DONE_CLOCKS + 2; k = k + 1) begin
                b = k % 4;
                idle(b);
                start;
                frozen_ok = 1'b1;
                fork
                    begin
                        repeat (k) @(posedge clk);
                        #(level ? PERIOD / 4 : 3 * PERIOD / 4);
                        clock_on = 1'b0;
                        #1;
                        freeze;
                        #(STOP_TIME);
                        check_frozen;
                        clock_on = 1'b1;
                    end
                    finish(DONE_CLOCKS, COMPARE_LIMIT);
                join
                if (!frozen_ok && reason == "")
                    reason = "outputs moved with the clock stopped";
                expect_code(nearest(peak[b]), nearest(peak[b]));
                outcome($sformatf("band %0d clock stopped %0s after %0d clocks", b, level ? "high" : "low", k), reason);
            end
        end

        // cal_en dropped and raised while the clock is stopped
        for (k = 0; k <= DONE_CLOCKS + 2; k = k + 1) begin
            b = (k + 1) % 4;
            idle(b);
            start;
            repeat (k) @(posedge clk);
            #(PERIOD / 4);
            clock_on = 1'b0;
            #(PERIOD);
            cal_en = 1'b0;
            #1;
            reason = "";
            check_cleared(b);
            #(STOP_TIME);
            check_cleared(b);
            cal_en = 1'b1;
            #(STOP_TIME);
            check_cleared(b);
            compares = 0;
            unknown_seen = 1'b0;
            clock_on = 1'b1;
            if (reason == "")
                finish(DONE_CLOCKS, COMPARE_LIMIT);
            expect_code(nearest(peak[b]), nearest(peak[b]));
            outcome($sformatf("band %0d cal_en cycled with the clock stopped after %0d clocks", b, k), reason);
        end

        // metastable decision in the last comparison, of codes 7 and 8, and in a middle one, of 7 and 11
        metastable(5, 7.5);
        metastable(3, 9.0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #50_000_000;
        $display("watchdog");
        $fatal(1);
    end

endmodule
