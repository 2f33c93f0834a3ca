`timescale 1ns / 1ps

// buffer, trim dac, switch network and latch as real numbers
// every figure is read at time zero from the files named by +model_params= and +dac_offsets=
module ninob_buffer_model #(
    parameter real STEP_NS = 0.25
) (
    input  logic [6:0] trim,
    input  logic       cal,
    input  logic       strobe,
    input  logic       done,
    input  real        input_offset,
    output real        out,
    output logic       cmp
);

    localparam real PI = 3.141592653589793;
    localparam real STEP = STEP_NS * 1e-9;

    real vref;
    real loop_gain, ugb_hz, second_pole_hz;
    real slew_rise, slew_fall;
    real stage1_gain, stage1_pole_hz, stage2_gain, stage2_pole_hz;
    real stage1_balance, stage1_low, stage1_high;
    real output_low, output_high;
    real decision_offset;
    real latch_threshold_up, latch_threshold_down;
    real centre_step;
    real recovery_low, recovery_low_time, recovery_high, recovery_high_time;
    real dac_offset [0:127];

    // states: first-stage node, miller integrator (the capacitor's charge), output,
    // and the offset that an excursion to a rail leaves behind
    real first_stage;
    real miller;
    real recovery, recovery_time;
    logic held;
    real error, drive, target, share, node;

    function automatic real clamp(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // one pole, stepped exactly
    function automatic real follow(input real state, input real goal, input real pole_hz);
        return goal + (state - goal) * $exp(-2.0 * PI * pole_hz * STEP);
    endfunction

    task automatic read_parameters;
        string file, line, name;
        real value;
        int fd, code, count;

        if (!$value$plusargs("model_params=%s", file)) $fatal(1, "no +model_params= file");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        count = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "unread line in %s: %s", file, line);
            count++;
            // icarus cannot take a case on strings
            if (name == "vref") vref = value;
            else if (name == "loop_gain") loop_gain = value;
            else if (name == "ugb_hz") ugb_hz = value;
            else if (name == "second_pole_hz") second_pole_hz = value;
            else if (name == "slew_rise_v_per_s") slew_rise = value;
            else if (name == "slew_fall_v_per_s") slew_fall = value;
            else if (name == "stage1_gain") stage1_gain = value;
            else if (name == "stage1_pole_hz") stage1_pole_hz = value;
            else if (name == "stage2_gain") stage2_gain = value;
            else if (name == "stage2_pole_hz") stage2_pole_hz = value;
            else if (name == "stage1_balance_v") stage1_balance = value;
            else if (name == "stage1_low_v") stage1_low = value;
            else if (name == "stage1_high_v") stage1_high = value;
            else if (name == "output_low_v") output_low = value;
            else if (name == "output_high_v") output_high = value;
            else if (name == "decision_offset_v") decision_offset = value;
            else if (name == "centre_step_v") centre_step = value;
            else if (name == "latch_threshold_up_v") latch_threshold_up = value;
            else if (name == "latch_threshold_down_v") latch_threshold_down = value;
            else if (name == "recovery_low_v") recovery_low = value;
            else if (name == "recovery_low_s") recovery_low_time = value;
            else if (name == "recovery_high_v") recovery_high = value;
            else if (name == "recovery_high_s") recovery_high_time = value;
            else count--;
        end
        $fclose(fd);
        if (count != 23) $fatal(1, "%s holds %0d of the 23 model parameters", file, count);

        if (!$value$plusargs("dac_offsets=%s", file)) $fatal(1, "no +dac_offsets= file");
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "cannot open %s", file);
        count = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%d %f", code, value) != 2 || code < 0 || code > 127)
                $fatal(1, "unread line in %s: %s", file, line);
            dac_offset[code] = value;
            count++;
        end
        $fclose(fd);
        if (count != 128) $fatal(1, "%s holds %0d of the 128 codes", file, count);
    endtask

    // the table holds the settled output at each code with done high. until done the dac's centre
    // unit also draws from trim_down, which lowers the output by half a step.
    function automatic real dac;
        return dac_offset[trim] + (done ? 0.0 : centre_step);
    endfunction

    // start settled in the closed loop
    task automatic settle;
        out = vref + input_offset + dac();
        miller = out;
        first_stage = stage1_balance - (out - vref) / stage2_gain;
        recovery = 0.0;
        recovery_time = 1e-6;
        held = cal;
    endtask

    initial begin
        read_parameters();
        cmp = 1'b0;
        settle();
    end

    always #(STEP_NS) begin
        if (!cal && held) close_loop();
        held = cal;
        recovery = recovery * $exp(-STEP / recovery_time);
        if (!cal) begin
            // closed loop, miller capacitor in
            // the table holds the settled output at each code, so the dac enters as an input offset
            error = vref + input_offset + dac() + recovery - out;
            drive = clamp(2.0 * PI * ugb_hz * error, -slew_fall, slew_rise);
            miller = miller + STEP * (drive - 2.0 * PI * ugb_hz / loop_gain * (miller - vref));
            miller = clamp(miller, output_low, output_high);
            out = clamp(follow(out, miller, second_pole_hz), output_low, output_high);
            first_stage = stage1_balance - (out - vref) / stage2_gain;
        end else begin
            // calibration phase: inputs tied to vref, loop open, miller capacitor out
            // the capacitor keeps its charge, so miller holds until the loop closes again
            error = input_offset + dac() + recovery - decision_offset;
            target = stage1_balance - stage1_gain * error;
            first_stage = clamp(follow(first_stage, target, stage1_pole_hz), stage1_low, stage1_high);
            target = clamp(vref + stage2_gain * (stage1_balance - first_stage), output_low, output_high);
            out = follow(out, target, stage2_pole_hz);
        end
    end

    // closing the loop puts the miller capacitor's floating plate, which followed the first-stage node
    // while cal was high, back onto out. the node takes that step shared with its own capacitance,
    // in the ratio cc / (cc + cn1) = 1 / (1 + ugb / (a1 p1)), and within its range, and the second
    // stage then moves out until the node is back at its balance. the held charge loses the rest,
    // and the first stage slews it back through the integrator.
    // the step loop calls this before its first closed step, so that it sees the node as cal left it
    task automatic close_loop;
        share = 1.0 / (1.0 + ugb_hz / (stage1_gain * stage1_pole_hz));
        node = clamp(first_stage + share * (out - first_stage - miller + stage1_balance), stage1_low, stage1_high);
        miller = clamp(out + (stage1_balance - node) / share, output_low, output_high);

        // when out leaves the low rail the second stage's sink comes out of triode and kicks nbias,
        // which the bias block restores slowly. the loop sees it as an offset tail, scaled here by how
        // far out had run and decaying with its own time constant, and likewise from the high rail.
        if (out < vref) begin
            recovery = recovery_low * (vref - out) / (vref - output_low);
            recovery_time = recovery_low_time;
        end else begin
            recovery = recovery_high * (out - vref) / (output_high - vref);
            recovery_time = recovery_high_time;
        end
    endtask

    // strongarm latch on out against vref, which keeps its last decision on a difference too small
    // to turn it over within the strobe cycle
    always @(posedge strobe)
        if (out - vref > latch_threshold_up) cmp <= 1'b1;
        else if (vref - out > latch_threshold_down) cmp <= 1'b0;

endmodule

// buffer model under the search controller
module ninob_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       idle,
    input  logic [3:0] interval,
    input  logic       load,
    input  logic [6:0] load_code,
    input  real        input_offset,
    output real        out,
    output logic [6:0] trim,
    output logic [6:0] code,
    output logic       limit,
    output logic       cal,
    output logic       strobe,
    output logic       done
);

    logic cmp;

    ninob_buffer_model buffer (.*);

    ninob_cal controller (.*);

endmodule
