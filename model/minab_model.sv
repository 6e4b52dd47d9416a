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
    input  real  plus,
    input  real  minus,
    output real  out,
    input  logic hold,
    input  real  line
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

        // the loop-hold gate ties the stage's output to the line
        if (hold === 1'b1) begin
            integrated = line;
            out = line;
        end
    end

endmodule

module minab_output_model #(
    parameter real STEP_NS   = 0.1,
    parameter real GAIN      = 0.98,
    parameter real POLE_HZ   = 10e6,
    parameter real CLIP_LOW  = -1.3,
    parameter real CLIP_HIGH = 1.3,
    parameter real LOAD_TAU  = 43.7e-9
) (
    input  real in,
    output real out,
    input  real drive,
    input  real rest
);

    localparam real PI = 3.14159265358979;

    real follow;
    real relax;
    real linear;
    real driven;
    real released;

    initial begin
        linear = 0.0;
        out = 0.0;
        follow = 1.0 - $exp(-2.0 * PI * POLE_HZ * STEP_NS * 1e-9);
        relax = $exp(-STEP_NS * 1e-9 / LOAD_TAU);
    end

    // the stage's own loops as one pole, then the rails
    always #(STEP_NS) begin
        linear = linear + (GAIN * in - linear) * follow;
        driven = linear;
        if (driven > CLIP_HIGH) driven = CLIP_HIGH;
        if (driven < CLIP_LOW) driven = CLIP_LOW;

        // the load alone relaxes the line to rest, and the stage drives in proportion to its bias
        released = rest + (out - rest) * relax;
        out = drive * driven + (1.0 - drive) * released;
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
    parameter real STEP_NS    = 0.1,
    parameter real GM         = 0.4e-3,
    parameter real C_D        = 21e-12,
    parameter real DC_GAIN    = 1e5,
    parameter real TAIL       = 40e-6,
    parameter real POLE2_HZ   = 20e6,
    parameter real GAIN       = 0.98,
    parameter real POLE_HZ    = 10e6,
    parameter real CLIP_LOW   = -1.3,
    parameter real CLIP_HIGH  = 1.3,
    parameter real R_IN       = 5e3,
    parameter real R_F        = 5e3,
    parameter real IQ_CODE16  = 376e-6,
    parameter real EXPONENT   = 1.06,
    parameter real CURVATURE  = -0.42,
    parameter real R_LOAD     = 300.0,
    parameter real C_LOAD     = 150e-12,
    parameter real WAKE_TAU   = 0.3e-6,
    parameter real WAKE_DELAY = 1.3e-6,
    parameter real HOLD_TIME  = 0.2e-6
) (
    input  real        vin,
    input  logic [4:0] code,
    output real        out,
    output real        iq,
    input  logic       pd
);

    localparam real STEP = STEP_NS * 1e-9;

    real sum;
    real va;
    real rest;
    real law;
    real awake;
    real since;
    real late;
    logic hold;

    // feedback divider
    always @(vin or out) sum = (vin * R_F + out * R_IN) / (R_IN + R_F);

    // sleep and wake
    // PD high clamps the output devices off at once. Once it falls, READY releases them after WAKE_DELAY,
    // the bias settles as 1 - exp(-t / WAKE_TAU), and the loop hold stays closed for HOLD_TIME more.
    initial begin
        awake = 1.0;
        since = WAKE_DELAY + HOLD_TIME;
        hold = 1'b0;
    end

    always #(STEP_NS) begin
        // where the load to mid supply and the feedback resistors to the input leave a released line
        rest = vin * R_LOAD / (R_LOAD + R_IN + R_F);

        if (pd !== 1'b0) begin
            awake = 0.0;
            since = 0.0;
        end else if (since < WAKE_DELAY + HOLD_TIME) begin
            since = since + STEP;
            late = since - WAKE_DELAY;
            if (late > STEP) late = STEP;
            if (late > 0.0) awake = 1.0 - (1.0 - awake) * $exp(-late / WAKE_TAU);
        end else if (awake < 1.0) begin
            awake = 1.0 - (1.0 - awake) * $exp(-STEP / WAKE_TAU);
        end
        hold = since < WAKE_DELAY + HOLD_TIME;
    end

    // let the input stage run a little past the output's rails, so the output clips first
    minab_input_model #(
        .STEP_NS(STEP_NS), .GM(GM), .C_D(C_D), .DC_GAIN(DC_GAIN), .TAIL(TAIL), .POLE2_HZ(POLE2_HZ),
        .OUT_LOW(CLIP_LOW / GAIN - 0.1), .OUT_HIGH(CLIP_HIGH / GAIN + 0.1)
    ) input_stage (.plus(0.0), .minus(sum), .out(va), .hold(hold), .line(out));

    minab_output_model #(
        .STEP_NS(STEP_NS), .GAIN(GAIN), .POLE_HZ(POLE_HZ), .CLIP_LOW(CLIP_LOW), .CLIP_HIGH(CLIP_HIGH),
        .LOAD_TAU(C_LOAD * R_LOAD * (R_IN + R_F) / (R_LOAD + R_IN + R_F))
    ) output_stage (.in(va), .out(out), .drive(awake), .rest(rest));

    minab_quiescent_model #(.IQ_CODE16(IQ_CODE16), .EXPONENT(EXPONENT), .CURVATURE(CURVATURE)) quiescent (.code(code), .iq(law));

    assign iq = awake * law;

endmodule
