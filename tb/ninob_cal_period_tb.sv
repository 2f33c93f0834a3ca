`timescale 1ns / 1ps

// re-calibration period of the bare controller at every interval setting
module ninob_cal_period_tb;

    localparam logic [6:0] BEST = 7'd70;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       idle = 1'b0;
    logic [3:0] interval = 4'd0;
    logic [6:0] trim, code;
    logic       cal, strobe, done, limit;
    int         failures = 0;
    int         checked = 0;

    ninob_cal dut (.*, .load(1'b0), .load_code(7'd0));

    always #50 clk = !clk;

    // an output above the reference at every code over the best
    always @(posedge strobe) cmp <= trim > BEST;

    task automatic next_edge;
        @(posedge clk);
        #2;
    endtask

    // edges from done rising until it falls; interval moves to the second setting after change_at edges
    task automatic period(input logic [3:0] first, input int change_at, input logic [3:0] second, input int expected);
        int edges;

        while (!done) next_edge();
        interval = first;
        edges = 0;
        while (done && edges <= (1 << 23)) begin
            next_edge();
            edges++;
            if (edges == change_at) interval = second;
        end
        checked++;
        if (edges != expected) begin
            failures++;
            $display("failure: interval %0d then %0d after %0d: period %0d cycles, not %0d", first, second, change_at, edges, expected);
        end
        if (code != BEST) begin
            failures++;
            $display("failure: code %0d, not %0d", code, BEST);
        end
    endtask

    initial begin
        #210 rst_n = 1'b1;
        idle = 1'b1;
        for (int setting = 0; setting < 16; setting++) period(setting[3:0], 0, setting[3:0], 1 << (setting + 7));

        // a shorter setting mid-count ends the period at once, a longer one extends it
        period(4'd5, 1000, 4'd0, 1001);
        period(4'd0, 100, 4'd1, 256);
        $display("periods_checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
