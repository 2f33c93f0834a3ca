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
    logic [6:0] trim, code;
    logic       cal, strobe, done, limit;
    logic       idle = 1'b0;
    logic [3:0] interval = 4'd0;
    logic       load = 1'b0;
    logic [6:0] load_code = 7'd0;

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
    logic power_up = 1'b1;
    logic breaking = 1'b0;

    ninob_model dut (.*);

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
    // and the code moves only at the edge that ends a decision or starts a re-calibration. the miller
    // gate follows cal. breaking marks the edges where a directed test aborts or loads.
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
            if (!done && last_done) begin
                cal_fall_cycle = cycle;
                decisions = 0;
            end
            if (cal && !last_cal) begin
                if (cycle != cal_fall_cycle + 5) fail($sformatf("cal rose at cycle %0d, not %0d", cycle, cal_fall_cycle + 5));
                cal_rise_cycle = cycle;
            end
            if (!cal && last_cal) begin
                if (cycle == cal_rise_cycle + 8) decisions++;
                else if (!breaking) fail($sformatf("cal fell at cycle %0d, not %0d", cycle, cal_rise_cycle + 8));
                if (strobe) fail("strobe still high after cal fell");
                cal_fall_cycle = cycle;
            end
            if (strobe && !last_strobe && (!cal || cycle != cal_rise_cycle + 7))
                fail($sformatf("strobe rose at cycle %0d, not %0d", cycle, cal_rise_cycle + 7));
            if (trim != last_trim && !(last_cal && !cal) && !(last_done && !done) && !breaking)
                fail($sformatf("trim moved at cycle %0d outside a decision's end", cycle));
            if (done && !last_done && power_up && decisions != 7)
                fail($sformatf("done after %0d decisions", decisions));
            if (done && trim != code) fail($sformatf("trim %0d and code %0d differ with done high", trim, code));
            if (limit != (code == 7'd0 || code == 7'd127)) fail($sformatf("limit %b at code %0d", limit, code));
        end
        last_cal = cal;
        last_strobe = strobe;
        last_done = done;
        last_trim = trim;
    end

    task automatic check_reset;
        if (trim !== RESET_CODE || code !== RESET_CODE || limit !== 1'b0 || cal !== 1'b0 || strobe !== 1'b0 || done !== 1'b0)
            fail($sformatf("reset left trim %0d code %0d limit %b cal %b strobe %b done %b", trim, code, limit, cal, strobe, done));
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

    // re-calibration: output traced every 1 ns from the latest cal fall
    real  trace [$];
    logic tracing = 1'b0;

    always @(negedge cal) trace.delete();
    always #1 if (tracing) trace.push_back(out);

    // tasks act 2 ns after an edge, after the sequence checker
    task automatic next_edge;
        @(posedge clk);
        #2;
    endtask

    function automatic int clamp_code(input int value);
        return value < 0 ? 0 : (value > 127 ? 127 : value);
    endfunction

    // mean of out over 1 us from 1 us after done rises, and the time from the traced cal fall
    // until out stays within 0.5 mV of it
    task automatic settling(input logic excursion, output real settled, output real settling_us);
        int last;

        tracing = 1'b1;
        #1000;
        settled = 0.0;
        repeat (1000) begin
            #1;
            settled += out;
        end
        settled /= 1000.0;
        tracing = 1'b0;
        last = -1;
        foreach (trace[index])
            if (trace[index] - settled > 0.5e-3 || settled - trace[index] > 0.5e-3) last = index;
        if (excursion && last < 0) fail("out never left 0.5 mV of its settled value after cal fell");
        settling_us = (last + 1) * 1e-3;
    endtask

    // one edge with load high in the power-up wait; done rises 10 cycles after the wait
    task automatic load_in_wait(input logic [6:0] value);
        power_up = 1'b0;
        load_code = value;
        start();
        repeat (20) next_edge();
        #40;
        breaking = 1'b1;
        load = 1'b1;
        next_edge();
        load = 1'b0;
        if (trim != value || code != value || done) fail($sformatf("load of %0d in the wait left trim %0d code %0d done %b", value, trim, code, done));
        next_edge();
        breaking = 1'b0;
        while (!done && cycle < DONE_CYCLES) next_edge();
        if (cycle != 2 + 100 + 10) fail($sformatf("done %0d cycles after release with a code loaded, not 112", cycle));
    endtask

    // edges from done rising until it falls, with idle high
    task automatic wait_recalibration(input int period);
        int edges;

        edges = 0;
        while (done && edges <= period) begin
            next_edge();
            edges++;
        end
        if (edges != period) fail($sformatf("re-calibration started %0d cycles after done, not %0d", edges, period));
    endtask

    // a re-calibration from a loaded code: edges with done low, decisions and the settling after the last
    task automatic recalibrate_from(input logic [6:0] value, output int result, output int length,
                                    output int made, output real settling_us);
        real settled;

        idle = 1'b1;
        load_in_wait(value);
        tracing = 1'b1;
        wait_recalibration(1 << (interval + 7));
        length = 0;
        while (!done && length < 200) begin
            next_edge();
            length++;
        end
        made = decisions;
        result = code;
        settling(1'b1, settled, settling_us);
        idle = 1'b0;
        if (!((length == 49 && made == 3) || (length == 140 && made == 10)))
            fail($sformatf("re-calibration from %0d took %0d cycles and %0d decisions", value, length, made));
    endtask

    // idle sampled low at the given edge after done falls, in a re-calibration from value that falls back
    task automatic abort_at(input logic [6:0] value, input int abort_edge, output real recovery_us);
        int edges;
        logic [6:0] kept;
        real settled;

        idle = 1'b1;
        load_in_wait(value);
        wait_recalibration(128);
        for (edges = 1; edges < abort_edge; edges++) next_edge();
        kept = code;
        tracing = 1'b1;
        #40;
        breaking = 1'b1;
        idle = 1'b0;
        next_edge();
        if (cal || strobe || done || trim != kept || code != kept)
            fail($sformatf("abort at edge %0d left cal %b strobe %b done %b trim %0d code %0d, not %0d",
                           abort_edge, cal, strobe, done, trim, code, kept));
        breaking = 1'b0;
        for (edges = 1; edges < 10; edges++) next_edge();
        if (done) fail($sformatf("done %0d cycles after an abort, not 10", edges));
        next_edge();
        if (!done || trim != kept) fail($sformatf("abort at edge %0d: done %b trim %0d after 10 cycles", abort_edge, done, trim));
        if (abort_edge == 39 && kept != value) fail("code moved at the window's last edge ahead of the abort");
        if (abort_edge == 52 && kept != value - 4) fail($sformatf("fall-back kept code %0d, not the edge %0d", kept, value - 4));
        settling(abort_edge == 21 || abort_edge == 26 || abort_edge == 52, settled, recovery_us);

        // a busy link postpones the next re-calibration, which starts at the first edge with idle high
        for (edges = 0; edges < 140; edges++) begin
            next_edge();
            if (!done) fail("re-calibration started with idle low");
        end
        #40 idle = 1'b1;
        next_edge();
        if (done) fail("re-calibration did not start at the first edge with idle high");
    endtask

    // load at an edge with done low after it and done rising 10 cycles after the last load edge
    task automatic load_now(input logic [6:0] value, input int held);
        #40;
        breaking = 1'b1;
        load_code = value;
        load = 1'b1;
        repeat (held) next_edge();
        load = 1'b0;
        if (cal || strobe || done || trim != value || code != value)
            fail($sformatf("load of %0d left cal %b strobe %b done %b trim %0d code %0d", value, cal, strobe, done, trim, code));
        breaking = 1'b0;
        repeat (9) begin
            next_edge();
            if (done || cal) fail("done or cal rose within 10 cycles of a load");
        end
        next_edge();
        if (!done || trim != value) fail($sformatf("load of %0d: done %b trim %0d after 10 cycles", value, done, trim));
    endtask

    task automatic load_sequences;
        int edges;

        // in the power-up search, with cal high in the third decision
        power_up = 1'b0;
        idle = 1'b0;
        start();
        for (edges = 1; edges < 102 + 2 * 13 + 8; edges++) next_edge();
        load_now(7'd40, 1);

        // after done, then held for five cycles
        repeat (5) next_edge();
        load_now(7'd90, 1);
        repeat (5) next_edge();
        load_now(7'd0, 5);
        if (!limit) fail("limit low at code 0");

        // in a re-calibration, at the edge where idle falls
        idle = 1'b1;
        wait_recalibration(128);
        repeat (20) next_edge();
        idle = 1'b0;
        load_now(7'd127, 1);
        if (!limit) fail("limit low at code 127");

        // at the edge where a re-calibration would start
        idle = 1'b1;
        for (edges = 1; edges < 128; edges++) next_edge();
        load_now(7'd70, 1);
        idle = 1'b0;
    endtask

    // model figures and checks of the re-calibration at input offset zero and at both ends of the range
    task automatic recalibrations;
        int best, result, length, made, distance, worst_distance, worst_length;
        real settling_us, worst_settling, recovery_us, abort_recovery;
        real offsets [0:4];
        int starts [0:4][$];
        int abort_edges [0:6];

        worst_distance = 0;
        worst_settling = 0.0;
        worst_length = 0;

        // period at the three shortest settings
        input_offset = 0.0;
        best = best_code(0.0);
        for (int setting = 1; setting <= 2; setting++) begin
            interval = setting[3:0];
            recalibrate_from(7'(clamp_code(best + 2)), result, length, made, settling_us);
        end
        interval = 4'd0;

        // starts 5 below to 5 above the best, then near each end of the range, inside it and beyond it
        offsets[0] = 0.0;
        offsets[1] = -sweep.dac_offset[2];
        offsets[2] = -sweep.dac_offset[125];
        offsets[3] = 30e-3;
        offsets[4] = -30e-3;
        for (int start = -5; start <= 5; start++) starts[0].push_back(clamp_code(best + start));
        for (int start = 0; start <= 4; start++) begin
            starts[1].push_back(start);
            starts[2].push_back(123 + start);
            starts[3].push_back(start);
            starts[4].push_back(123 + start);
        end
        for (int group = 0; group < 5; group++) begin
            input_offset = offsets[group];
            best = best_code(input_offset);
            for (int index = 0; index < starts[group].size(); index++) begin
                recalibrate_from(7'(starts[group][index]), result, length, made, settling_us);
                distance = result > best ? result - best : best - result;
                if (distance > 1) fail($sformatf("re-calibration from %0d gave %0d, best %0d", starts[group][index], result, best));
                if (distance > worst_distance) worst_distance = distance;
                if (settling_us > worst_settling) worst_settling = settling_us;
                if (length > worst_length) worst_length = length;
                if (group >= 3 && (starts[group][index] <= 4 || starts[group][index] >= 124) && length != 49)
                    fail($sformatf("re-calibration beyond the range fell back from %0d", starts[group][index]));
                if (group == 0 && starts[group][index] == best + 5) begin
                    $display("model_recal_from_above_code = %0d", result);
                    $display("model_recal_best_code = %0d", best);
                end
                if (group == 0 && starts[group][index] == best - 5) $display("model_recal_from_below_code = %0d", result);
            end
        end

        // abort in each phase of a re-calibration from best + 9, which falls back after the window
        input_offset = 0.0;
        best = best_code(0.0);
        abort_recovery = 0.0;
        abort_edges = '{2, 15, 21, 26, 39, 52, 133};
        foreach (abort_edges[index]) begin
            abort_at(7'(best + 9), abort_edges[index], recovery_us);
            if (abort_edges[index] == 52) abort_recovery = recovery_us;
        end

        load_sequences();
        power_up = 1'b1;
        input_offset = 0.0;

        $display("model_recal_code_distance = %0d", worst_distance);
        $display("model_recal_cycles_max = %0d", worst_length);
        $display("model_recal_settling_us = %.3f", worst_settling);
        $display("model_abort_recovery_us = %.3f", abort_recovery);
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
        recalibrations();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
