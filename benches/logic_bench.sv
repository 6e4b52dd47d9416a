`timescale 1ns / 1ps

module logic_bench;

    // quiescent-current law of the model at typical, from the model bench (tt, output stage extracted)
    parameter real IQ_CODE16 = 375.6e-6;
    parameter real EXPONENT  = 1.064;
    parameter real CURVATURE = -0.422;

    // 19.8 uA comparison copy against the 1:20 sense device
    localparam real TARGET = 20 * 19.8e-6;
    localparam real PERIOD = 1000.0;
    localparam real SETTLE = 1500.0;
    localparam real SEARCH_LIMIT = 40000.0;
    localparam real SLEEP_FALL = 5.0;
    localparam real WAKE_RISE = 1500.0;
    localparam logic [4:0] START_CODE = 5'd16;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       en = 1'b0;
    logic       pd = 1'b0;
    logic       detector = 1'b1;
    logic       awake;
    logic       ready;
    logic       cmp = 1'b0;
    logic [4:0] code;
    logic       done;
    real        scale = 1.0;
    real        iq;
    realtime    ready_rise = 0;
    integer     failures = 0;
    integer     cases = 0;

    minab_trim trim (.clk(clk), .en(en), .ready(ready), .cmp(cmp), .code(code), .done(done));

    minab_quiescent_model #(.IQ_CODE16(IQ_CODE16), .EXPONENT(EXPONENT), .CURVATURE(CURVATURE)) quiescent (
        .code(code), .iq(iq)
    );

    // PD drops READY within nanoseconds, and READY returns 1.5 us after PD falls, the late end of the circuit's wake
    // the delays are inertial, so a PD pulse shorter than the wake still holds READY low until PD has been low 1.5 us
    assign #(WAKE_RISE, SLEEP_FALL) awake = (pd === 1'b0);
    assign ready = detector & awake;

    // the comparator says low once the output stage has settled on a new code
    // READY low clamps both output devices off, so the comparator then sees no current and says high
    always @(iq or scale or ready) cmp <= #(SETTLE) (ready !== 1'b1 || scale * iq < TARGET);

    always @(posedge ready) ready_rise = $realtime;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    task automatic check(input logic condition, input string message);
        cases++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f us: %s", $realtime / 1000, message);
        end
    endtask

    function automatic real law(input real value);
        real ratio;
        ratio = $ln((23.0 + 16.0) / (23.0 + value));
        return IQ_CODE16 * $exp(EXPONENT * ratio + CURVATURE * ratio * ratio);
    endfunction

    // a process scale that puts the target half a code below the given code
    function automatic real scale_for(input integer wanted);
        if (wanted == 31) return 1.02 * TARGET / law(31.0);
        return TARGET / law(wanted + 0.5);
    endfunction

    task automatic restart();
        en = 1'b0;
        #(2 * PERIOD);
        check(code === START_CODE && done === 1'b0, $sformatf("EN low gives code %0d done %b, not the start code", code, done));
    endtask

    // the output stage needs the whole wait to settle once the clamps release
    task automatic check_after_ready(input string what);
        real since;
        since = $realtime - ready_rise;
        check(done === 1'b1 && since >= 29 * PERIOD,
              $sformatf("%s DONE came %0.1f us after READY's last rise", what, since / 1000));
    endtask

    task automatic wait_done(input real limit, output real taken);
        real start;
        start = $realtime;
        fork
            wait (done === 1'b1);
            #(limit);
        join_any
        disable fork;
        taken = $realtime - start;
    endtask

    initial begin
        real taken;
        logic [4:0] held;

        #1;
        clock_on = 1'b1;
        #(3 * PERIOD);

        // every code
        for (integer wanted = 0; wanted < 32; wanted++) begin
            restart();
            scale = scale_for(wanted);
            en = 1'b1;
            wait_done(2 * SEARCH_LIMIT, taken);
            check(done === 1'b1, $sformatf("no DONE for code %0d", wanted));
            check(taken <= SEARCH_LIMIT, $sformatf("search for code %0d took %0.1f us", wanted, taken / 1000));
            check(code === wanted[4:0], $sformatf("search ended on code %0d, wanted %0d", code, wanted));
        end

        // enable glitch during the search restarts it
        restart();
        scale = scale_for(7);
        en = 1'b1;
        #(15 * PERIOD + 200);
        en = 1'b0;
        #100;
        check(code === START_CODE && done === 1'b0, "EN glitch left the search running");
        en = 1'b1;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd7, $sformatf("after an EN glitch the search ended on code %0d, wanted 7", code));
        check(taken >= 28 * PERIOD && taken <= SEARCH_LIMIT,
              $sformatf("after an EN glitch DONE came %0.1f us later", taken / 1000));

        // a short enable pulse while idle never raises DONE
        restart();
        en = 1'b1;
        #300;
        en = 1'b0;
        #(40 * PERIOD);
        check(done === 1'b0 && code === START_CODE, "a 300 ns EN pulse raised DONE or moved the code");

        // READY dip shorter than a clock period during the search restarts it
        restart();
        scale = scale_for(24);
        en = 1'b1;
        #(20 * PERIOD + 300);
        detector = 1'b0;
        #300;
        detector = 1'b1;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd24, $sformatf("after a READY dip the search ended on code %0d, wanted 24", code));
        check_after_ready("after a READY dip during the search");

        // READY dip during the wait before the first decision restarts the wait
        restart();
        scale = scale_for(19);
        en = 1'b1;
        #(6 * PERIOD + 300);
        detector = 1'b0;
        #300;
        detector = 1'b1;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd19, $sformatf("after a READY dip in the wait the search ended on code %0d, wanted 19", code));
        check_after_ready("after a READY dip in the wait");

        // READY low at enable holds the search until it rises
        restart();
        scale = scale_for(3);
        detector = 1'b0;
        en = 1'b1;
        #(50 * PERIOD);
        check(done === 1'b0 && code === START_CODE, "the search ran without READY");
        detector = 1'b1;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd3, $sformatf("with READY late the search ended on code %0d, wanted 3", code));
        check_after_ready("with READY late");

        // the code holds once the clock stops after DONE, whatever the comparator says
        held = code;
        clock_on = 1'b0;
        scale = scale_for(29);
        #(100 * PERIOD);
        check(code === held && done === 1'b1, "the code moved after DONE with the clock stopped");
        clock_on = 1'b1;
        #(100 * PERIOD);
        check(code === held && done === 1'b1, "the code moved after DONE with the clock running");

        // a READY dip after DONE leaves the code and DONE alone
        held = code;
        scale = scale_for(12);
        detector = 1'b0;
        #(5 * PERIOD);
        check(code === held && done === 1'b1, "READY low after DONE moved the code or dropped DONE");
        detector = 1'b1;
        #(40 * PERIOD);
        check(code === held && done === 1'b1, "a READY dip after DONE moved the code or dropped DONE");

        // EN low and high again after DONE drops DONE at once and searches again
        en = 1'b0;
        #100;
        check(code === START_CODE && done === 1'b0, "EN low after DONE did not drop DONE at once");
        en = 1'b1;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd12, $sformatf("a second search after DONE ended on code %0d, wanted 12", code));
        check(taken >= 28 * PERIOD && taken <= SEARCH_LIMIT,
              $sformatf("a second search after DONE took %0.1f us", taken / 1000));

        // EN low after DONE resets at once, without a clock
        clock_on = 1'b0;
        en = 1'b0;
        #100;
        check(code === START_CODE && done === 1'b0, "EN low after DONE did not reset without a clock");

        // PD during the search restarts it once PD falls
        clock_on = 1'b1;
        restart();
        scale = scale_for(21);
        en = 1'b1;
        #(20 * PERIOD + 300);
        pd = 1'b1;
        #20;
        check(ready === 1'b0, "PD high left READY high");
        #(10 * PERIOD);
        check(code === START_CODE && done === 1'b0, $sformatf("PD during the search left code %0d done %b", code, done));
        pd = 1'b0;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd21, $sformatf("after PD during the search the search ended on code %0d, wanted 21", code));
        check_after_ready("after PD during the search");

        // the same with the clock stopped through the sleep
        restart();
        scale = scale_for(9);
        en = 1'b1;
        #(14 * PERIOD + 300);
        clock_on = 1'b0;
        pd = 1'b1;
        #(20 * PERIOD);
        check(done === 1'b0, "PD during the search with the clock stopped raised DONE");
        clock_on = 1'b1;
        pd = 1'b0;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd9, $sformatf("after a sleep without a clock the search ended on code %0d, wanted 9", code));
        check_after_ready("after a sleep without a clock during the search");

        // a PD pulse shorter than a clock period still holds READY low for the wake and restarts the search
        restart();
        scale = scale_for(14);
        en = 1'b1;
        #(24 * PERIOD + 300);
        pd = 1'b1;
        #300;
        pd = 1'b0;
        #(PERIOD);
        check(ready === 1'b0, "READY rose within 1 us of a short PD pulse");
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd14, $sformatf("after a short PD pulse the search ended on code %0d, wanted 14", code));
        check_after_ready("after a short PD pulse during the search");

        // a sleep after DONE with the clock stopped keeps the code and DONE, through the wake and the clock's restart
        held = code;
        clock_on = 1'b0;
        scale = scale_for(2);
        pd = 1'b1;
        #(50 * PERIOD);
        check(code === held && done === 1'b1, "a sleep after DONE moved the code or dropped DONE");
        #(50 * PERIOD);
        check(code === held && done === 1'b1, "100 us of sleep after DONE moved the code or dropped DONE");
        pd = 1'b0;
        #(10 * PERIOD);
        check(ready === 1'b1, "READY did not return within 10 us of PD's fall");
        check(code === held && done === 1'b1, "the wake after DONE without a clock moved the code or dropped DONE");
        clock_on = 1'b1;
        #(40 * PERIOD);
        check(code === held && done === 1'b1, "the clock's restart after a sleep moved the code or dropped DONE");

        // a sleep after DONE with the clock running and restarting at the wake
        held = code;
        pd = 1'b1;
        #(10 * PERIOD);
        clock_on = 1'b0;
        #(90 * PERIOD);
        clock_on = 1'b1;
        pd = 1'b0;
        #(40 * PERIOD);
        check(code === held && done === 1'b1, "a sleep with the clock restarting at the wake moved the code or dropped DONE");

        // EN low during a sleep resets at once, and a whole search follows once EN is high again and PD falls
        clock_on = 1'b0;
        pd = 1'b1;
        #(5 * PERIOD);
        en = 1'b0;
        #100;
        check(code === START_CODE && done === 1'b0, "EN low during a sleep did not reset the code and DONE");
        scale = scale_for(27);
        clock_on = 1'b1;
        #(5 * PERIOD);
        en = 1'b1;
        #(40 * PERIOD);
        check(code === START_CODE && done === 1'b0, "the search ran during a sleep");
        pd = 1'b0;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd27, $sformatf("after EN low during a sleep the search ended on code %0d, wanted 27", code));
        check_after_ready("after EN low during a sleep");

        // PD high before EN holds the search until PD falls
        restart();
        scale = scale_for(5);
        pd = 1'b1;
        #(3 * PERIOD);
        en = 1'b1;
        #(50 * PERIOD);
        check(done === 1'b0 && code === START_CODE, "the search ran with PD high from before EN");
        pd = 1'b0;
        wait_done(2 * SEARCH_LIMIT, taken);
        check(code === 5'd5, $sformatf("with PD high before EN the search ended on code %0d, wanted 5", code));
        check_after_ready("with PD high before EN");

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
