`timescale 1ns / 1ps

// Note that d_cosim takes each vector from its top bit down, so an instance lists
// [cmp ready en clk] and [done code4 code3 code2 code1 code0].
// Give the adc_bridge equal in_low and in_high. A level between them reaches the
// logic as unknown, and 0 to x to 1 is two rising clock edges.
module minab_trim_cosim (
    input  logic [3:0] in,
    output logic [5:0] out
);

    minab_trim trim (
        .clk   (in[0]),
        .en    (in[1]),
        .ready (in[2]),
        .cmp   (in[3]),
        .code  (out[4:0]),
        .done  (out[5])
    );

endmodule
