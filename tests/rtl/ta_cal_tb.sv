`timescale 1ns / 1ps

module ta_cal_tb;

    localparam real    PERIOD         = 20.0;
    localparam integer DONE_CLOCKS    = 32;
    localparam integer RESTART_CLOCKS = 33;
    localparam integer COMPARE_LIMIT  = 5;
    localparam real    STOP_TIME      = 300.0;

    localparam integer MODEL = 0, STUCK_LOW = 1, STUCK_HIGH = 2, NOISE = 3;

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

    // comparator with offset, its latch holding between decisions
    integer compares = 0;
    integer mode = MODEL;
    real    offset = 0.0;
    integer seed = 1;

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
        case (mode)
            STUCK_LOW:  cmp = 1'b0;
            STUCK_HIGH: cmp = 1'b1;
            NOISE:      cmp = $random(seed);
            default:    cmp = hold_a + offset > hold_b;
        endcase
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
                    for (k = 0; k <= 33; k = k + 1) begin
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
        for (k = 0; k <= 33; k = k + 1) begin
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
            for (k = 0; k <= 34; k = k + 1) begin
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
            for (k = 0; k <= 34; k = k + 1) begin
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
        for (k = 0; k <= 34; k = k + 1) begin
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

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #50_000_000;
        $display("watchdog");
        $fatal(1);
    end

endmodule
