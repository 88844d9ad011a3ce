`timescale 1ns / 1ps

module ta_cal_reset_lane #(
    parameter NAME       = "running",
    parameter STOPPED    = 0,
    parameter LEVEL      = 0,
    parameter BAND       = 0,
    parameter real LOW   = 45.0,
    parameter real START = 0.0
);

    localparam real    PERIOD = 20.0;
    localparam integer PEAK   = 6;

    reg        clk, cal_en, cmp;
    reg  [1:0] band;
    reg        clock_on = 1'b0;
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

    integer samples = 0, unknowns = 0, failures = 0;
    reg [5:0] unknown_seen = 6'd0;
    reg [2:0] failure_seen = 3'd0;

    function integer start_code(input integer b);
        case (b)
            0: start_code = 12;
            1: start_code = 7;
            2: start_code = 3;
            default: start_code = 0;
        endcase
    endfunction

    task fail(input integer which, input string what);
        begin
            if (!failure_seen[which]) begin
                $display("fail: %0s, %0s at %0.1f ns", NAME, what, $realtime);
                failure_seen[which] = 1'b1;
                failures = failures + 1;
            end
        end
    endtask

    // every input is unknown before time zero, and the nonblocking writes give the flops a definite
    // edge at time zero, which a blocking write would race against their event controls
    initial begin
        cal_en <= 1'b0;
        clk <= 1'b0;
        band <= BAND;
        cmp <= 1'b0;
        if (STOPPED && LEVEL) begin
            #1;
            clk = 1'b1;
        end
        #(LOW - (STOPPED && LEVEL ? 1.0 : 0.0));
        cal_en = 1'b1;
    end

    initial begin
        if (STOPPED)
            #(START);
        clock_on = 1'b1;
        forever begin
            #(PERIOD / 2);
            clk = ~clk;
        end
    end

    // comparator for a peak at code 6
    integer code_a = 0, code_b = 0;

    always @(posedge clk) begin
        if (det_sela === 1'b1)
            code_a = code;
        if (det_selb === 1'b1)
            code_b = code;
    end

    always @(posedge cmp_clk)
        cmp <= #2 (code_a - PEAK) * (code_a - PEAK) < (code_b - PEAK) * (code_b - PEAK);

    // every output is sampled between the clock edges
    reg [5:0] known;

    initial begin
        #0.5;
        forever begin
            samples = samples + 1;
            known = {^code !== 1'bx, done !== 1'bx && done !== 1'bz, det_rst !== 1'bx && det_rst !== 1'bz,
                     det_sela !== 1'bx && det_sela !== 1'bz, det_selb !== 1'bx && det_selb !== 1'bz,
                     cmp_clk !== 1'bx && cmp_clk !== 1'bz};
            report_unknown(5, "code");
            report_unknown(4, "done");
            report_unknown(3, "det_rst");
            report_unknown(2, "det_sela");
            report_unknown(1, "det_selb");
            report_unknown(0, "cmp_clk");
            if (!clock_on || cal_en === 1'b0)
                if (code !== start_code(BAND) || {done, det_rst, det_sela, det_selb, cmp_clk} !== 5'd0)
                    fail(0, "outputs not at their reset values");
            #1;
        end
    end

    task report_unknown(input integer bit_index, input string output_name);
        begin
            if (!known[bit_index] && !unknown_seen[bit_index]) begin
                $display("unknown: %0s, %0s at %0.1f ns", NAME, output_name, $realtime);
                unknown_seen[bit_index] = 1'b1;
                unknowns = unknowns + 1;
            end
        end
    endtask

    task finish;
        begin
            if (done !== 1'b1)
                fail(1, "no done");
            else if (code !== PEAK)
                fail(2, $sformatf("code %0d after done, want %0d", code, PEAK));
        end
    endtask

endmodule

module ta_cal_reset_tb;

    localparam real END = 1200.0;

    // cal_en low for two clocks with the clock running, then longer with it stopped low and high
    ta_cal_reset_lane #(.NAME("running"), .BAND(0), .LOW(45.0)) running ();
    ta_cal_reset_lane #(.NAME("stopped low"), .STOPPED(1), .LEVEL(0), .BAND(2), .LOW(200.0), .START(300.0))
        stopped_low ();
    ta_cal_reset_lane #(.NAME("stopped high"), .STOPPED(1), .LEVEL(1), .BAND(3), .LOW(200.0), .START(300.0))
        stopped_high ();

    integer samples, unknowns, failures;

    initial begin
        #(END);
        running.finish;
        stopped_low.finish;
        stopped_high.finish;
        samples = running.samples + stopped_low.samples + stopped_high.samples;
        unknowns = running.unknowns + stopped_low.unknowns + stopped_high.unknowns;
        failures = running.failures + stopped_low.failures + stopped_high.failures;
        $display("reset: %0d samples, %0d unknown, %0d failed", samples, unknowns, failures);
        $finish;
    end

endmodule
