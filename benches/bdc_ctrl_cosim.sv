// The controller's ports as vectors for ngspice's d_cosim. Icarus passes no port wider than
// 31 bits through d_cosim, so the 95 outputs leave as four ports, listed MSB first in order.
// With HOST_TRIM defined, a bench host stands in for the SoC: the result of a conversion
// made with CAL high is written to B_OS, in place of the B_OS pins.
`timescale 1ns / 1ps

module bdc_ctrl_cosim (
    input  wire [19:0] in,
    output wire [30:0] out_high,
    output wire [30:0] out_middle,
    output wire [30:0] out_low,
    output wire [1:0]  out_last
);

    wire [94:0] out;

    assign out_high   = out[94:64];
    assign out_middle = out[63:33];
    assign out_low    = out[32:2];
    assign out_last   = out[1:0];

    logic [9:0] offset_code;

`ifdef HOST_TRIM
    logic [9:0] written;

    always_ff @(negedge in[19] or negedge in[18])
        if (!in[18])                written <= 10'd512;
        else if (out[84] && in[16]) written <= out[94:85];

    assign offset_code = written;
`else
    assign offset_code = in[10:1];
`endif

    bdc_ctrl controller (
        .clk     (in[19]),
        .rst_n   (in[18]),
        .pd      (in[17]),
        .cal     (in[16]),
        .msel    (in[15:11]),
        .b_os    (offset_code),
        .cmp     (in[0]),
        .data    (out[94:85]),
        .done    (out[84]),
        .bias_en (out[83]),
        .pre     (out[82]),
        .share   (out[81]),
        .ota_en  (out[80]),
        .trig    (out[79]),
        .purge   (out[78]),
        .zrst    (out[77]),
        .conn    (out[76]),
        .cal_sw  (out[75]),
        .cmp_clk (out[74]),
        .sel     (out[73:43]),
        .m       (out[42:12]),
        .bits    (out[10:0])
    );

    assign out[11] = 1'b0;

endmodule
