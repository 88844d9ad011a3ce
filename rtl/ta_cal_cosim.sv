`timescale 1ns / 1ps

module ta_cal_cosim (
    input  logic [4:0] in,
    output logic [8:0] out
);

    ta_cal cal (
        .clk      (in[0]),
        .cal_en   (in[1]),
        .band     (in[3:2]),
        .cmp      (in[4]),
        .code     (out[3:0]),
        .done     (out[4]),
        .det_rst  (out[5]),
        .det_sela (out[6]),
        .det_selb (out[7]),
        .cmp_clk  (out[8])
    );

endmodule
