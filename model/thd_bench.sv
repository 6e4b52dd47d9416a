`timescale 1ns / 1fs

// closed loop at 5 kHz, output written for meas/thd.py, voltages about mid supply
module thd_bench;

    parameter real GM        = 0.4e-3;
    parameter real C_D       = 21e-12;
    parameter real DC_GAIN   = 1e5;
    parameter real TAIL      = 40e-6;
    parameter real POLE2_HZ  = 20e6;
    parameter real GAIN      = 0.98;
    parameter real POLE_HZ   = 10e6;
    parameter real CLIP_LOW  = -1.3;
    parameter real CLIP_HIGH = 1.3;
    parameter real STEP_NS   = 2.0;

    localparam real PI = 3.14159265358979;
    localparam real FREQUENCY = 5e3;
    localparam integer PERIODS = 3;
    localparam real SAMPLE_NS = 100.0;

    real vin;
    real out;
    real iq;
    real amplitude;
    string file_name;

    minab_model #(
        .STEP_NS(STEP_NS), .GM(GM), .C_D(C_D), .DC_GAIN(DC_GAIN), .TAIL(TAIL), .POLE2_HZ(POLE2_HZ),
        .GAIN(GAIN), .POLE_HZ(POLE_HZ), .CLIP_LOW(CLIP_LOW), .CLIP_HIGH(CLIP_HIGH)
    ) model (.vin(vin), .code(5'd16), .out(out), .iq(iq), .pd(1'b0));

    initial begin
        integer handle;
        integer samples;

        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude= (peak volts)");
        if (!$value$plusargs("out=%s", file_name)) $fatal(1, "no +out= file");
        handle = $fopen(file_name, "w");
        if (handle == 0) $fatal(1, "cannot write %s", file_name);

        samples = $rtoi(PERIODS / FREQUENCY * 1e9 / SAMPLE_NS);
        for (integer sample = 0; sample <= samples; sample++) begin
            vin = amplitude * $sin(2.0 * PI * FREQUENCY * sample * SAMPLE_NS * 1e-9);
            #(SAMPLE_NS);
            $fdisplay(handle, "%.17g %.17g", sample * SAMPLE_NS * 1e-9, out);
        end
        $fclose(handle);
        $finish;
    end

endmodule
