`timescale 1ns / 1ps

// the trim logic against the model's current law at one corner, over process scales from
// SCALE_LOW to SCALE_HIGH that need every code and run past both ends of the range
module trim_bench;

    parameter real IQ_CODE16  = 376e-6;
    parameter real EXPONENT   = 1.06;
    parameter real CURVATURE  = -0.42;
    parameter real SCALE_LOW  = 0.6;
    parameter real SCALE_HIGH = 1.6;
    parameter integer STEPS   = 101;

    // 19.8 uA comparison copy against the 1:20 sense device
    localparam real TARGET = 20 * 19.8e-6;
    localparam real PERIOD = 1000.0;
    localparam real SETTLE = 1500.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;
    real        scale = 1.0;
    real        iq;

    minab_trim trim (.clk(clk), .en(en), .ready(1'b1), .cmp(cmp), .code(code), .done(done));

    minab_quiescent_model #(.IQ_CODE16(IQ_CODE16), .EXPONENT(EXPONENT), .CURVATURE(CURVATURE)) quiescent (
        .code(code), .iq(iq)
    );

    always @(iq or scale) cmp <= #(SETTLE) (scale * iq < TARGET);

    always #(PERIOD / 2) clk = ~clk;

    initial begin
        real start;

        for (integer step = 0; step < STEPS; step++) begin
            en = 1'b0;
            scale = SCALE_LOW * $pow(SCALE_HIGH / SCALE_LOW, step / (STEPS - 1.0));
            #(3 * PERIOD);
            start = scale * iq;
            en = 1'b1;
            wait (done === 1'b1);
            #(PERIOD);
            $display("start_ua %.2f code %0d trimmed_ua %.2f", start * 1e6, code, scale * iq * 1e6);
        end
        $finish;
    end

endmodule
