`timescale 1ns / 1ps

// search controller around the buffer model, self-checking
module ninob_search_tb;

    // offsets over and beyond the trim range of about +-26 mV
    localparam int OFFSETS = 241;
    localparam real OFFSET_SPAN = 80e-3;

    // a tenth of a code either way, read at the strobe as amp_modes reads it
    localparam real TENTH_CODE = 40e-6;
    localparam real STROBE_NS = 700.0;

    // reset synchroniser, wait, seven decisions, settle
    localparam int DONE_CYCLES = 2 + 100 + 7 * 13 + 10;
    localparam logic [6:0] RESET_CODE = 7'd64;
    localparam int RESTART_EVERY = 10;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        input_offset = 0.0;
    real        out;
    logic [6:0] trim;
    logic       cal, strobe, done;

    // second buffer for the settling and excursion runs
    logic [6:0] sweep_trim = RESET_CODE;
    logic       sweep_cal = 1'b0;
    real        sweep_out;
    logic       sweep_cmp;

    real vdd = 1.8;
    int  wave = 0;
    real reset_release = 0.0;
    int  failures = 0;
    logic watching = 1'b0;

    ninob_model dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .input_offset (input_offset),
        .out          (out),
        .trim         (trim),
        .cal          (cal),
        .strobe       (strobe),
        .done         (done)
    );

    ninob_buffer_model sweep (
        .trim         (sweep_trim),
        .cal          (sweep_cal),
        .strobe       (1'b0),
        .done         (1'b1),
        .input_offset (input_offset),
        .out          (sweep_out),
        .cmp          (sweep_cmp)
    );

    always #50 clk = !clk;

    task automatic fail(input string what);
        failures++;
        $display("failure at %.3f mV offset: %s", input_offset * 1e3, what);
    endtask

    // nothing may move once done is up
    always @(cal or strobe or trim or done)
        if (watching) fail($sformatf("outputs moved after done (cal %b strobe %b trim %0d done %b)", cal, strobe, trim, done));

    // decision sequence, sampled just after each clock edge
    // every trial code settles for 5 closed cycles, cal then stays high for 8 with strobe in the last,
    // and the code moves only at the edge that ends a decision. the miller gate follows cal.
    int         cycle, cal_rise_cycle, cal_fall_cycle, decisions;
    logic       last_cal, last_strobe, last_done;
    logic [6:0] last_trim;

    always @(posedge clk) begin
        #1;
        if (!rst_n) begin
            cycle = 0;
            decisions = 0;
            cal_rise_cycle = 0;
            cal_fall_cycle = 2 + 100;
        end else begin
            cycle++;
            if (cal && !last_cal) begin
                if (cycle != cal_fall_cycle + 5) fail($sformatf("cal rose at cycle %0d, not %0d", cycle, cal_fall_cycle + 5));
                cal_rise_cycle = cycle;
            end
            if (!cal && last_cal) begin
                if (cycle != cal_rise_cycle + 8) fail($sformatf("cal fell at cycle %0d, not %0d", cycle, cal_rise_cycle + 8));
                if (strobe) fail("strobe still high after cal fell");
                cal_fall_cycle = cycle;
                decisions++;
            end
            if (strobe && !last_strobe && (!cal || cycle != cal_rise_cycle + 7))
                fail($sformatf("strobe rose at cycle %0d, not %0d", cycle, cal_rise_cycle + 7));
            if (trim != last_trim && !(last_cal && !cal))
                fail($sformatf("trim moved at cycle %0d outside a decision's end", cycle));
            if (done && !last_done && decisions != 7)
                fail($sformatf("done after %0d decisions", decisions));
        end
        last_cal = cal;
        last_strobe = strobe;
        last_done = done;
        last_trim = trim;
    end

    task automatic check_reset;
        if (trim !== RESET_CODE || cal !== 1'b0 || strobe !== 1'b0 || done !== 1'b0)
            fail($sformatf("reset left trim %0d cal %b strobe %b done %b", trim, cal, strobe, done));
    endtask

    // the reset is asynchronous, so the outputs must clear at once, and again at the next edge
    task automatic start;
        watching = 1'b0;
        if (rst_n) begin
            rst_n = 1'b0;
            #1 check_reset();
        end
        repeat (3) @(posedge clk);
        #1 check_reset();
        #9 rst_n = 1'b1;
        reset_release = $realtime;
    endtask

    // search to done; offset after trim as the transistor bench takes it,
    // the mean of out over 1 us from 1 us after done
    task automatic calibrate(output int code, output real offset, output real done_us);
        real total;
        int cycles;

        start();
        cycles = 0;
        while (!done && cycles < 2 * DONE_CYCLES) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        if (cycles != DONE_CYCLES) fail($sformatf("done after %0d cycles, not %0d", cycles, DONE_CYCLES));
        done_us = ($realtime - 1.0 - reset_release) * 1e-3;
        watching = 1'b1;
        #1000;
        total = 0.0;
        repeat (1000) #1 total += out;
        offset = total / 1000.0 - dut.buffer.vref;
        code = trim;
        watching = 1'b0;
    endtask

    // the same search, reset again after some cycles, must end on the same code
    task automatic restart(input int cycles, input int expected);
        int code;
        real offset, done_us;

        start();
        repeat (cycles) @(posedge clk);
        #37;
        calibrate(code, offset, done_us);
        if (code != expected) fail($sformatf("reset after %0d cycles gave code %0d, not %0d", cycles, code, expected));
    endtask

    // code whose settled output in the table lies nearest the reference
    function automatic int best_code(input real offset);
        real error, best_error;

        best_code = 0;
        best_error = 1.0;
        for (int code = 0; code < 128; code++) begin
            error = offset + sweep.dac_offset[code];
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best_code = code;
            end
        end
    endfunction

    // one decision's closed phase after the output has run to a rail, against the table's settled output
    task automatic settle_from(input logic [6:0] rail_code, output real settle_ns);
        real fall, final_out, last_outside;

        sweep_trim = RESET_CODE;
        sweep_cal = 1'b0;
        sweep.settle();
        final_out = sweep.vref + input_offset + sweep.dac_offset[RESET_CODE];
        #2000;

        sweep_trim = rail_code;
        sweep_cal = 1'b1;
        #600;
        sweep_trim = RESET_CODE;
        sweep_cal = 1'b0;
        fall = $realtime;
        last_outside = fall;
        repeat (2500) begin
            #1;
            if (sweep_out - final_out > 0.2e-3 || final_out - sweep_out > 0.2e-3) last_outside = $realtime;
        end
        settle_ns = last_outside - fall;
    endtask

    // output at the strobe after cal rises on a settled closed loop at the reset code
    task automatic excursion(input real remaining, output real excursion_v);
        sweep_trim = RESET_CODE;
        sweep_cal = 1'b0;
        input_offset = remaining - sweep.dac_offset[RESET_CODE];
        sweep.settle();
        #1000;
        sweep_cal = 1'b1;
        #(STROBE_NS);
        excursion_v = sweep_out - sweep.vref;
        sweep_cal = 1'b0;
        #1000;
    endtask

    // waveform of the nominal calibration every 10 ns, on the transistor bench's time axis
    always #10
        if (wave != 0 && rst_n)
            $fdisplay(wave, "%.4e %.7f %0d %.3f", ($realtime - reset_release) * 1e-9 + 4e-6, out, trim, done ? vdd : 0.0);

    initial begin
        int code, best, distance, worst_distance, restarts, trimmable;
        real offset, done_us, settle_low, settle_high, shift_offset;
        real residual, worst_residual, excursion_up, excursion_down;
        string file;

        void'($value$plusargs("vdd=%f", vdd));

        // the nominal circuit, as in the transistor calibration
        if ($value$plusargs("wave=%s", file)) begin
            wave = $fopen(file, "w");
            $fdisplay(wave, "# time_s vout_v code done_v");
        end
        calibrate(code, offset, done_us);
        if (wave != 0) $fclose(wave);
        wave = 0;
        $display("model_offset_after_trim_mv = %.4f", offset * 1e3);
        $display("model_code = %0d", code);
        $display("model_cal_done_us = %.3f", done_us);

        // the copy with a threshold shift, at the input offset that its transistor run showed
        if ($value$plusargs("shift_offset=%f", shift_offset)) begin
            input_offset = shift_offset;
            calibrate(code, offset, done_us);
            $display("model_shift_code = %0d", code);
            $display("model_shift_offset_after_trim_mv = %.4f", offset * 1e3);
            input_offset = 0.0;
        end

        settle_from(7'd0, settle_low);
        settle_from(7'd127, settle_high);
        $display("model_settle_from_low_ns = %.1f", settle_low);
        $display("model_settle_from_high_ns = %.1f", settle_high);

        excursion(TENTH_CODE, excursion_up);
        excursion(-TENTH_CODE, excursion_down);
        $display("model_decision_up_mv = %.4f", excursion_up * 1e3);
        $display("model_decision_down_mv = %.4f", excursion_down * 1e3);
        $display("model_decision_min_mv = %.4f", (excursion_up < -excursion_down ? excursion_up : -excursion_down) * 1e3);

        // searched code against the code nearest zero in the table, and the offset that it leaves
        // wherever the table reaches zero. one code of distance can hide a large step, which the
        // residual shows as an offset after trim.
        worst_distance = 0;
        worst_residual = 0.0;
        trimmable = 0;
        restarts = 0;
        for (int point = 0; point < OFFSETS; point++) begin
            input_offset = OFFSET_SPAN * (real'(point) / (OFFSETS - 1) - 0.5);
            calibrate(code, offset, done_us);
            best = best_code(input_offset);
            distance = code > best ? code - best : best - code;
            if (distance > 1) fail($sformatf("searched code %0d, best %0d", code, best));
            if (distance > worst_distance) worst_distance = distance;

            if (input_offset + sweep.dac_offset[0] <= 0.0 && input_offset + sweep.dac_offset[127] >= 0.0) begin
                residual = input_offset + sweep.dac_offset[code];
                if (residual < 0.0) residual = -residual;
                if (residual > worst_residual) worst_residual = residual;
                trimmable++;
            end

            if (point % RESTART_EVERY == RESTART_EVERY / 2) begin
                restart((point * 37 + 11) % DONE_CYCLES, code);
                restarts++;
            end
        end
        $display("offsets_searched = %0d", OFFSETS);
        $display("offsets_in_range = %0d", trimmable);
        $display("restarts = %0d", restarts);
        $display("code_distance = %0d", worst_distance);
        $display("residual_max_mv = %.4f", worst_residual * 1e3);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
