`timescale 1ns / 1ps

module reset_test;

    logic       clk;
    logic       en;
    logic       ready;
    logic       cmp;
    logic [4:0] code;
    logic       done;
    integer     unknown = 0;
    integer     checks = 0;

    minab_trim trim (.clk(clk), .en(en), .ready(ready), .cmp(cmp), .code(code), .done(done));

    task automatic count(input string when);
        checks++;
        for (integer bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(code[bit_index])) begin
                unknown++;
                $display("unknown CODE[%0d] = %b %s", bit_index, code[bit_index], when);
            end
        if ($isunknown(done)) begin
            unknown++;
            $display("unknown DONE = %b %s", done, when);
        end
    endtask

    initial begin
        // every register starts unknown, and the inputs settle after time zero
        #1;
        en = 1'b0;
        clk = 1'b0;
        #10;
        count("after EN low, no clock, READY and CMP unknown");

        ready = 1'b0;
        cmp = 1'bx;
        repeat (3) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        count("after EN low with three clock edges and CMP unknown");

        // enable with READY low, the search waits and holds its reset values
        en = 1'b1;
        repeat (5) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        count("after EN high with READY low");

        // a READY that floats to unknown and back to low
        ready = 1'bz;
        #500 clk = 1'b1;
        #500 clk = 1'b0;
        ready = 1'b0;
        en = 1'b0;
        #10;
        count("after EN low again");

        // a sleep during a search on an unknown comparator, PD holding READY low with the clock stopped
        en = 1'b1;
        ready = 1'b1;
        repeat (20) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        ready = 1'b0;
        #500;
        en = 1'b0;
        #10;
        count("after EN low during a sleep, no clock");

        repeat (3) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        count("after the clock restarts during the sleep");

        en = 1'b1;
        repeat (5) begin
            #500 clk = 1'b1;
            #500 clk = 1'b0;
        end
        count("after EN high again during the sleep");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
