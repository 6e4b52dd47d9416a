`timescale 1ns / 1fs

// closed loop through the transistor bench's input steps, output written for the model bench, voltages about mid supply
module step_bench;

    parameter real GM          = 0.4e-3;
    parameter real C_D         = 21e-12;
    parameter real DC_GAIN     = 1e5;
    parameter real TAIL        = 40e-6;
    parameter real POLE2_HZ    = 20e6;
    parameter real GAIN        = 0.98;
    parameter real POLE_HZ     = 10e6;
    parameter real CLIP_LOW    = -1.3;
    parameter real CLIP_HIGH   = 1.3;
    parameter real STEP_NS     = 0.5;
    parameter real FIRST_NS    = 100.0;
    parameter real SPACING_NS  = 2000.0;
    parameter real RAMP_NS     = 10.0;
    parameter real HEIGHT      = 1.0;

    localparam real SAMPLE_NS = 2.0;

    real vin;
    real out;
    real iq;
    string file_name;

    // the bench's 50 ohm source sits ahead of the 5 kohm input resistor
    minab_model #(
        .STEP_NS(STEP_NS), .GM(GM), .C_D(C_D), .DC_GAIN(DC_GAIN), .TAIL(TAIL), .POLE2_HZ(POLE2_HZ),
        .GAIN(GAIN), .POLE_HZ(POLE_HZ), .CLIP_LOW(CLIP_LOW), .CLIP_HIGH(CLIP_HIGH), .R_IN(5050.0)
    ) model (.vin(vin), .code(5'd16), .out(out), .iq(iq), .pd(1'b0));

    // half a step down, then a whole step up and a whole step down, as the transistor bench
    function automatic real ramp(input real time_ns, input real start_ns, input real from, input real to);
        if (time_ns <= start_ns) return from;
        if (time_ns >= start_ns + RAMP_NS) return to;
        return from + (to - from) * (time_ns - start_ns) / RAMP_NS;
    endfunction

    function automatic real source(input real time_ns);
        if (time_ns < FIRST_NS + SPACING_NS) return ramp(time_ns, FIRST_NS, 0.0, -HEIGHT / 2);
        if (time_ns < FIRST_NS + 2 * SPACING_NS) return ramp(time_ns, FIRST_NS + SPACING_NS, -HEIGHT / 2, HEIGHT / 2);
        return ramp(time_ns, FIRST_NS + 2 * SPACING_NS, HEIGHT / 2, -HEIGHT / 2);
    endfunction

    initial begin
        integer handle;
        integer samples;

        if (!$value$plusargs("out=%s", file_name)) $fatal(1, "no +out= file");
        handle = $fopen(file_name, "w");
        if (handle == 0) $fatal(1, "cannot write %s", file_name);

        samples = $rtoi((FIRST_NS + 3 * SPACING_NS) / SAMPLE_NS);
        for (integer sample = 0; sample <= samples; sample++) begin
            vin = source(sample * SAMPLE_NS);
            #(SAMPLE_NS);
            $fdisplay(handle, "%e %e", (sample + 1) * SAMPLE_NS * 1e-9, out);
        end
        $fclose(handle);
        $finish;
    end

endmodule
