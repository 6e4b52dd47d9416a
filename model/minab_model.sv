`timescale 1ns / 1fs

// Every state is advanced by the exact solution of its first-order equation over one step,
// so a step longer than a time constant stays stable and only the waveform detail suffers.
module minab_input_model #(
    parameter real STEP_NS     = 0.1,
    parameter real GM          = 0.4e-3,
    parameter real C_D         = 21e-12,
    parameter real DC_GAIN     = 1e5,
    parameter real TAIL        = 40e-6,
    parameter real POLE2_HZ    = 20e6,
    parameter real OUT_LOW     = -1.2,
    parameter real OUT_HIGH    = 1.2
) (
    input  real plus,
    input  real minus,
    output real out
);

    localparam real PI = 3.14159265358979;
    localparam real STEP = STEP_NS * 1e-9;

    // the pair steers at most its tail into C_D, which sets the slew rate
    real current;
    real integrated;
    real leak;
    real decay;
    real follow;

    initial begin
        integrated = 0.0;
        out = 0.0;
        leak = GM / DC_GAIN;
        decay = $exp(-leak * STEP / C_D);
        follow = 1.0 - $exp(-2.0 * PI * POLE2_HZ * STEP);
    end

    // C_D dx/dt = i - (gm / A0) x, then the second pole
    always #(STEP_NS) begin
        current = GM * (plus - minus);
        if (current > TAIL) current = TAIL;
        if (current < -TAIL) current = -TAIL;

        integrated = integrated * decay + current / leak * (1.0 - decay);
        if (integrated > OUT_HIGH) integrated = OUT_HIGH;
        if (integrated < OUT_LOW) integrated = OUT_LOW;

        out = out + (integrated - out) * follow;
    end

endmodule

module minab_output_model #(
    parameter real STEP_NS   = 0.1,
    parameter real GAIN      = 0.98,
    parameter real POLE_HZ   = 10e6,
    parameter real CLIP_LOW  = -1.3,
    parameter real CLIP_HIGH = 1.3
) (
    input  real in,
    output real out
);

    localparam real PI = 3.14159265358979;

    real follow;
    real linear;

    initial begin
        linear = 0.0;
        out = 0.0;
        follow = 1.0 - $exp(-2.0 * PI * POLE_HZ * STEP_NS * 1e-9);
    end

    // the stage's own loops as one pole, then the rails
    always #(STEP_NS) begin
        linear = linear + (GAIN * in - linear) * follow;
        out = linear;
        if (out > CLIP_HIGH) out = CLIP_HIGH;
        if (out < CLIP_LOW) out = CLIP_LOW;
    end

endmodule

// The stage sets I32 = (W/L)32/(W/L)11 (2 I6 - I9) where the follower M12 runs at M10's density (code 13),
// and the array moves M32's overdrive about that point by equation 4 of the reference, through
// (1 - sqrt(K')) with K' the follower's density over M10's. The fit below carries that scaling about code 16:
// I_Q = I_16 (K_16 / K)^n exp(b ln^2(K_16 / K)), with K = (23 + code) / 38.75 from the array's finger counts
module minab_quiescent_model #(
    parameter real IQ_CODE16 = 376e-6,
    parameter real EXPONENT  = 1.06,
    parameter real CURVATURE = -0.42
) (
    input  logic [4:0] code,
    output real        iq
);

    function automatic real ratio(input logic [4:0] value);
        return $ln((23.0 + 16.0) / (23.0 + value));
    endfunction

    assign iq = IQ_CODE16 * $exp(EXPONENT * ratio(code) + CURVATURE * ratio(code) * ratio(code));

endmodule

// inverting unity gain about REF, voltages about mid supply
module minab_model #(
    parameter real STEP_NS   = 0.1,
    parameter real GM        = 0.4e-3,
    parameter real C_D       = 21e-12,
    parameter real DC_GAIN   = 1e5,
    parameter real TAIL      = 40e-6,
    parameter real POLE2_HZ  = 20e6,
    parameter real GAIN      = 0.98,
    parameter real POLE_HZ   = 10e6,
    parameter real CLIP_LOW  = -1.3,
    parameter real CLIP_HIGH = 1.3,
    parameter real R_IN      = 5e3,
    parameter real R_F       = 5e3,
    parameter real IQ_CODE16 = 376e-6,
    parameter real EXPONENT  = 1.06,
    parameter real CURVATURE = -0.42
) (
    input  real        vin,
    input  logic [4:0] code,
    output real        out,
    output real        iq
);

    real sum;
    real va;

    // feedback divider
    always @(vin or out) sum = (vin * R_F + out * R_IN) / (R_IN + R_F);

    // let the input stage run a little past the output's rails, so the output clips first
    minab_input_model #(
        .STEP_NS(STEP_NS), .GM(GM), .C_D(C_D), .DC_GAIN(DC_GAIN), .TAIL(TAIL), .POLE2_HZ(POLE2_HZ),
        .OUT_LOW(CLIP_LOW / GAIN - 0.1), .OUT_HIGH(CLIP_HIGH / GAIN + 0.1)
    ) input_stage (.plus(0.0), .minus(sum), .out(va));

    minab_output_model #(
        .STEP_NS(STEP_NS), .GAIN(GAIN), .POLE_HZ(POLE_HZ), .CLIP_LOW(CLIP_LOW), .CLIP_HIGH(CLIP_HIGH)
    ) output_stage (.in(va), .out(out));

    minab_quiescent_model #(.IQ_CODE16(IQ_CODE16), .EXPONENT(EXPONENT), .CURVATURE(CURVATURE)) quiescent (.code(code), .iq(iq));

endmodule
