module minab_trim (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done
);

    localparam logic [4:0] START_CODE  = 5'd16;
    localparam logic [2:0] WAIT_LAST   = 3'd7;
    localparam logic [1:0] DECIDE_STEP = 2'd3;

    logic [1:0] en_sync;
    logic [1:0] ready_sync;
    logic [1:0] cmp_sync;
    logic       ready_clear;
    logic       run;
    logic       waiting;
    logic [2:0] count;
    logic [4:0] trial;

    // synchronisers
    // EN clears all three at once; its own pair releases the search reset on a clock edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_sync  <= '0;
            cmp_sync <= '0;
        end else begin
            en_sync  <= {en_sync[0], 1'b1};
            cmp_sync <= {cmp_sync[0], cmp};
        end
    end

    // READY clears its pair at once, so a dip shorter than a clock period still restarts the search.
    // The clamp that READY drives in the output stage spoils any decision taken during the dip.
    assign ready_clear = en & ready;

    always_ff @(posedge clk or negedge ready_clear) begin
        if (!ready_clear)
            ready_sync <= '0;
        else
            ready_sync <= {ready_sync[0], 1'b1};
    end

    assign run = en_sync[1];

    // successive approximation
    // CMP high means the current is below target, so K is too high and the trial bit is dropped.
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            code    <= START_CODE;
            trial   <= START_CODE;
            waiting <= 1'b1;
            count   <= '0;
            done    <= 1'b0;
        end else if (!done) begin
            if (!ready_sync[1]) begin
                code    <= START_CODE;
                trial   <= START_CODE;
                waiting <= 1'b1;
                count   <= '0;
            end else if (waiting) begin
                count <= count + 3'd1;
                if (count == WAIT_LAST) begin
                    waiting <= 1'b0;
                    count   <= '0;
                end
            end else begin
                count <= {1'b0, count[1:0] + 2'd1};
                if (count[1:0] == DECIDE_STEP) begin
                    code  <= (cmp_sync[1] ? code & ~trial : code) | (trial >> 1);
                    trial <= trial >> 1;
                    done  <= trial[0];
                end
            end
        end
    end

endmodule
