module ta_cal (
    input  logic       clk,
    input  logic       cal_en,
    input  logic [1:0] band,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       done,
    output logic       det_rst,
    output logic       det_sela,
    output logic       det_selb,
    output logic       cmp_clk
);

    // start codes, band 3 in the top nibble
    localparam logic [15:0] START_CODES = {4'd0, 4'd3, 4'd7, 4'd12};

    logic       enable_meta, enable_sync;
    logic [1:0] band_meta, band_sync, band_run;

    logic       running, armed;
    logic [3:0] code_search;
    logic [2:0] phase;
    logic [3:0] lo, hi;
    logic       decision;

    logic [3:0] start_code;
    logic [4:0] sum;
    logic [3:0] mid, step, probe_a, probe_b;
    logic       last;
    logic       rst_window, sela_window, selb_window, cmp_window;
    logic       rst_late, sela_late, selb_late, cmp_late;

    // cal_en low clears the logic at once, with or without a clock; its release passes two flops
    always_ff @(posedge clk or negedge cal_en) begin
        if (!cal_en) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            band_meta   <= 2'd0;
            band_sync   <= 2'd0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
            band_meta   <= band;
            band_sync   <= band_meta;
        end
    end

    // until the first probe the code is the start code of the band pins, which are static
    assign start_code = START_CODES[band*4 +: 4];
    assign code       = armed ? code_search : start_code;
    assign sum        = {1'b0, lo} + {1'b0, hi};
    assign mid        = sum[4:1];

    // probe pair
    always_comb begin
        step = 4'd2;
        if (mid < step)
            step = mid;
        if (4'd15 - mid < step)
            step = 4'd15 - mid;
        last = (hi - lo == 4'd1);
        if (last) begin
            probe_a = lo;
            probe_b = hi;
        end else begin
            probe_a = mid - step;
            probe_b = mid + step;
        end
    end

    // Near a tie the comparator can still be deciding at the edge that samples cmp, so cmp enters this one
    // flop only and the search acts on the flop a clock later. The comparator latch keeps its decision after
    // cmp_clk falls, which is the edge that matters here.
    always_ff @(posedge clk or negedge enable_sync) begin
        if (!enable_sync)
            decision <= 1'b0;
        else
            decision <= cmp;
    end

    // search, restarted by a new band
    always_ff @(posedge clk or negedge enable_sync) begin
        if (!enable_sync) begin
            band_run <= 2'd0;
            running  <= 1'b1;
            armed    <= 1'b0;
            phase    <= 3'd0;
            lo       <= 4'd0;
            hi       <= 4'd15;
            code_search <= 4'd0;
            done     <= 1'b0;
            rst_window  <= 1'b0;
            sela_window <= 1'b0;
            selb_window <= 1'b0;
            cmp_window  <= 1'b0;
        end else if (armed && band_sync != band_run) begin
            running  <= 1'b1;
            armed    <= 1'b0;
            phase    <= 3'd0;
            lo       <= 4'd0;
            hi       <= 4'd15;
            done     <= 1'b0;
            rst_window  <= 1'b0;
            sela_window <= 1'b0;
            selb_window <= 1'b0;
            cmp_window  <= 1'b0;
        end else if (running) begin
            case (phase)
                3'd0: begin
                    if (!armed) begin
                        armed    <= 1'b1;
                        band_run <= band_sync;
                    end
                    code_search <= probe_a;
                    rst_window  <= 1'b1;
                    sela_window <= 1'b1;
                end
                3'd1: rst_window <= 1'b0;
                3'd2: begin
                    code_search <= probe_b;
                    rst_window  <= 1'b1;
                    sela_window <= 1'b0;
                    selb_window <= 1'b1;
                end
                3'd3: rst_window <= 1'b0;
                3'd4: begin
                    selb_window <= 1'b0;
                    cmp_window  <= 1'b1;
                end
                3'd5: cmp_window <= 1'b0;
                default: begin
                    if (last) begin
                        code_search <= decision ? lo : hi;
                        done    <= 1'b1;
                        running <= 1'b0;
                    end else if (decision) begin
                        hi <= mid;
                    end else begin
                        lo <= mid;
                    end
                end
            endcase
            phase <= (phase == 3'd6) ? 3'd0 : phase + 3'd1;
        end
    end

    // Reset and hold switches close half a clock late and open on time, so hold A is open before the reset
    // and hold B close, whatever the skew of their drivers. The comparator clock rises half a clock after
    // hold B opens, because a decision taken while B still tracks favours B.
    always_ff @(negedge clk or negedge enable_sync) begin
        if (!enable_sync) begin
            rst_late  <= 1'b0;
            sela_late <= 1'b0;
            selb_late <= 1'b0;
            cmp_late  <= 1'b0;
        end else begin
            rst_late  <= rst_window;
            sela_late <= sela_window;
            selb_late <= selb_window;
            cmp_late  <= cmp_window;
        end
    end

    assign det_rst  = rst_window & rst_late;
    assign det_sela = sela_window & sela_late;
    assign det_selb = selb_window & selb_late;
    assign cmp_clk  = cmp_window & cmp_late;

endmodule
