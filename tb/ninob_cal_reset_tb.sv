`timescale 1ns / 1ps

// four-state reset test of the search controller
module ninob_cal_reset_tb;

    localparam int DONE_CYCLES = 2 + 100 + 7 * 13 + 10;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       idle = 1'b0;
    logic [3:0] interval = 4'd0;
    logic       load = 1'b0;
    logic [6:0] load_code = 7'd90;
    logic [6:0] trim, code;
    logic       cal, strobe, done, limit;
    logic [17:0] unknown = '0;
    logic       released = 1'b0;
    int         decisions = 0;

    ninob_cal dut (.*);

    always #50 clk = !clk;

    // the latch output is unknown until its first strobe, then a fixed pattern
    initial cmp = 1'bx;
    always @(posedge strobe) begin
        decisions++;
        #20 cmp = (decisions * 5 + 3) % 7 < 3;
    end

    // every output bit that is x or z at any clock edge after release
    always @(posedge clk)
        if (released) begin
            for (int bit_index = 0; bit_index < 7; bit_index++) begin
                unknown[bit_index] |= $isunknown(trim[bit_index]);
                unknown[7 + bit_index] |= $isunknown(code[bit_index]);
            end
            unknown[14] |= $isunknown(limit);
            unknown[15] |= $isunknown(cal);
            unknown[16] |= $isunknown(strobe);
            unknown[17] |= $isunknown(done);
        end

    // asynchronous reset off the clock edges, outputs unwatched while it is low
    task automatic pulse_reset(input int delay, input int width);
        released = 1'b0;
        #(delay) rst_n = 1'b0;
        #(width) rst_n = 1'b1;
        released = 1'b1;
    endtask

    task automatic run_to_done;
        int cycles = 0;
        while (done !== 1'b1 && cycles < 2 * DONE_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        repeat (30) @(posedge clk);
    endtask

    initial begin
        // reset unknown at power-up, then low, released between edges
        rst_n = 1'bx;
        #120 rst_n = 1'b0;
        #230 rst_n = 1'b1;
        released = 1'b1;
        run_to_done();

        // a second reset inside the search
        pulse_reset(33, 170);
        repeat (120) @(posedge clk);
        pulse_reset(41, 260);
        run_to_done();

        // a re-calibration, reset inside it, then a load and an abort
        idle = 1'b1;
        repeat (150) @(posedge clk);
        pulse_reset(27, 190);
        run_to_done();
        #20 load = 1'b1;
        @(posedge clk);
        #20 load = 1'b0;
        run_to_done();
        repeat (120) @(posedge clk);
        #20 idle = 1'b0;
        repeat (20) @(posedge clk);

        $display("decisions = %0d", decisions);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
