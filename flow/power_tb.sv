`timescale 1ns / 1ps

module power_tb;

    localparam real HALF_PERIOD = 50.0;
    localparam real RELEASE_NS = 1030.0;
    localparam real AFTER_DONE_NS = 2000.0;
    localparam real TIMEOUT_NS = 45000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [6:0] trim;
    logic [6:0] code;
    logic       limit;
    logic       cal;
    logic       strobe;
    logic       done;

    logic [15:0] pattern = 16'hace1;
    string       window;
    string       vcd;
    realtime     released;

    ninob_cal dut (.*, .idle(1'b0), .interval(4'd0), .load(1'b0), .load_code(7'd0));

    always #(HALF_PERIOD) clk = !clk;

    // latch decision after each strobe, from a fixed 16-bit LFSR
    always @(posedge strobe) begin
        #10 cmp = pattern[0];
        pattern = {pattern[0] ^ pattern[2] ^ pattern[3] ^ pattern[5], pattern[15:1]};
    end

    initial begin
        if (!$value$plusargs("window=%s", window)) window = "cal";
        if (!$value$plusargs("vcd=%s", vcd)) vcd = {window, ".vcd"};

        #(RELEASE_NS) rst_n = 1'b1;
        released = $realtime;
        if (window == "cal") begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end

        @(posedge done);
        $display("done %.3f us after reset release, trim %0d", ($realtime - released) / 1000.0, trim);
        if (window == "cal") $finish;

        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(AFTER_DONE_NS) $finish;
    end

    initial begin
        #(TIMEOUT_NS) $fatal(1, "done did not rise");
    end

endmodule
