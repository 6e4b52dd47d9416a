`timescale 1ns / 1fs

// loop broken at the summing node, unity-gain frequency by bisection on the loop gain's magnitude
module ugf_bench;

    parameter real GM        = 0.4e-3;
    parameter real C_D       = 21e-12;
    parameter real DC_GAIN   = 1e5;
    parameter real TAIL      = 40e-6;
    parameter real POLE2_HZ  = 20e6;
    parameter real GAIN      = 0.98;
    parameter real POLE_HZ   = 10e6;
    parameter real BETA      = 0.5;
    parameter real STEP_NS   = 0.5;

    localparam real PI = 3.14159265358979;
    localparam real DRIVE = 1e-6;
    localparam integer SETTLE_PERIODS = 4;
    localparam integer MEASURE_PERIODS = 4;

    real drive;
    real va;
    real out;
    real frequency;

    minab_input_model #(
        .STEP_NS(STEP_NS), .GM(GM), .C_D(C_D), .DC_GAIN(DC_GAIN), .TAIL(TAIL), .POLE2_HZ(POLE2_HZ)
    ) input_stage (.plus(0.0), .minus(drive), .out(va), .hold(1'b0), .line(0.0));

    minab_output_model #(.STEP_NS(STEP_NS), .GAIN(GAIN), .POLE_HZ(POLE_HZ)) output_stage (
        .in(va), .out(out), .drive(1.0), .rest(0.0)
    );

    task automatic loop_gain(input real hertz, output real magnitude);
        real period_ns;
        real phase;
        real in_phase;
        real quadrature;
        integer settle_steps;
        integer measure_steps;

        period_ns = 1e9 / hertz;
        settle_steps = $rtoi(SETTLE_PERIODS * period_ns / STEP_NS);
        measure_steps = $rtoi(MEASURE_PERIODS * period_ns / STEP_NS);
        in_phase = 0.0;
        quadrature = 0.0;

        for (integer step = 0; step < settle_steps + measure_steps; step++) begin
            phase = 2.0 * PI * hertz * step * STEP_NS * 1e-9;
            drive = DRIVE * $sin(phase);
            #(STEP_NS);
            if (step >= settle_steps) begin
                in_phase += out * $sin(phase);
                quadrature += out * $cos(phase);
            end
        end

        magnitude = BETA * 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / measure_steps / DRIVE;
    endtask

    initial begin
        real low;
        real high;
        real magnitude;

        // bracket
        low = 3e5;
        high = 3e7;
        loop_gain(low, magnitude);
        if (magnitude <= 1.0) $fatal(1, "loop gain %g at %g Hz, the crossing lies lower", magnitude, low);
        loop_gain(high, magnitude);
        if (magnitude >= 1.0) $fatal(1, "loop gain %g at %g Hz, the crossing lies higher", magnitude, high);

        // bisection in log frequency to 0.1%
        while (high / low > 1.001) begin
            frequency = $sqrt(low * high);
            loop_gain(frequency, magnitude);
            if (magnitude > 1.0) low = frequency;
            else high = frequency;
        end

        $display("ugf_hz = %g", $sqrt(low * high));
        $finish;
    end

endmodule
