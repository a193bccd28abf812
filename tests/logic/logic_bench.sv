// Trim logic around the trim loop model
`timescale 1ns/1ps

module logic_bench;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       trim = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_i_in = '0;
    logic [5:0] code_q_in = '0;
    logic       cmp;
    logic [5:0] code_i, code_q;
    logic       done, den, selq, swap, hold_a, hold_b, cmp_clk, cmp_swap;

    choir_trim dut (.*);
    choir_trim_plant plant (.*);

    always #12.5 clk = ~clk;

    localparam real LSB_MV = 1.1;

    int passed = 0;
    int failures = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  ok    %s", what);
        end else begin
            failures++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Reset test: from the first reset on, every output is known at every clock edge and change
    logic reset_seen = 1'b0;
    logic [21:0] outputs;
    assign outputs = {code_i, code_q, done, den, selq, swap, hold_a, hold_b, cmp_clk, cmp_swap};

    always @(negedge rst_n) #1 reset_seen = 1'b1;
    always @(clk or outputs) begin
        #0.1;
        if (reset_seen && $isunknown(outputs)) begin
            unknown_outputs++;
            if (unknown_outputs < 5) $display("  unknown output at %0t: %b", $time, outputs);
        end
    end

    // Sequence timing: samples taken with the detector enabled and the code and swap settled
    realtime code_time = 0.0, swap_time = 0.0;
    int timing_errors = 0;
    always @(code_i or code_q) code_time = $realtime;
    always @(swap) swap_time = $realtime;
    always @(posedge hold_a)
        if (!(den === 1'b1 && swap === 1'b0 && $realtime - code_time > 999.0)) timing_errors++;
    always @(posedge hold_b)
        if (!(den === 1'b1 && swap === 1'b1 && hold_a === 1'b1 && $realtime - swap_time > 499.0))
            timing_errors++;
    always @(posedge cmp_clk) if (!(hold_a === 1'b1 && hold_b === 1'b1)) timing_errors++;

    // Plant: equal groups, LSB_MV a code and half of it for the half-unit cell, axes at the
    // path's own direction plus a given error
    task automatic set_plant(input real null_i, input real null_q, input real axis_error_deg,
                             input real comparator_offset_mv);
        for (int g = 0; g < 6; g++) begin
            plant.base_mv[g] = -LSB_MV * (g < 3 ? null_i : null_q);
            plant.half_mv[g] = -LSB_MV / 2.0;
            for (int b = 0; b < 6; b++) plant.step_mv[6 * g + b] = LSB_MV * (1 << b);
        end
        plant.path_gain[0] = 1.0;
        plant.path_gain[1] = 1.0;
        plant.path_lag_deg[0] = 35.0;
        plant.path_lag_deg[1] = 125.0;
        plant.carrier_v[0] = 0.3;
        plant.carrier_v[1] = 0.3;
        plant.axis_deg[0] = 35.0 + axis_error_deg;
        plant.axis_deg[1] = 125.0 + axis_error_deg;
        plant.det_gain[0] = 30.0;
        plant.det_gain[1] = 30.0;
        plant.det_offset_direct_mv[0] = 4.0;
        plant.det_offset_swapped_mv[0] = 4.0;
        plant.det_offset_direct_mv[1] = -3.0;
        plant.det_offset_swapped_mv[1] = -3.0;
        plant.detector_level_v = 0.7;
        plant.comparator_offset_mv = comparator_offset_mv;
    endtask

    // Reference search: the same rule on the same plant, with the half-unit cell in
    function automatic logic [5:0] search(input logic set, input logic [5:0] other);
        logic [5:0] code = '0;
        for (int b = 5; b >= 0; b--) begin
            real a, bb;
            logic above, below;
            code[b] = 1'b1;
            a  = set ? plant.detector_v(1'b1, 1'b0, other, code) : plant.detector_v(1'b0, 1'b0, code, other);
            bb = set ? plant.detector_v(1'b1, 1'b1, other, code) : plant.detector_v(1'b0, 1'b1, code, other);
            above = plant.decision(a, bb);
            below = plant.decision(bb, a);
            if (above && !below) code[b] = 1'b0;
        end
        return code;
    endfunction

    // Three passes of I then Q, the first I search with Q at mid-scale
    task automatic reference(output logic [5:0] ci, output logic [5:0] cq);
        cq = 6'd32;
        repeat (3) begin
            ci = search(1'b0, cq);
            cq = search(1'b1, ci);
        end
    endtask

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic pulse_trim();
        @(negedge clk) trim = 1'b1;
        clocks(4);
        @(negedge clk) trim = 1'b0;
    endtask

    task automatic pulse_load(input logic [5:0] ci, input logic [5:0] cq);
        @(negedge clk) begin
            code_i_in = ci;
            code_q_in = cq;
            load = 1'b1;
        end
        clocks(4);
        @(negedge clk) load = 1'b0;
    endtask

    task automatic wait_done();
        int n = 0;
        while (done !== 1'b1 && n < 6000) begin
            @(posedge clk);
            n++;
        end
        clocks(2);
    endtask

    // A code within margin of its null, the null taken inside the DAC's range
    function automatic bit near(input logic [5:0] code, input real null_code, input real margin);
        real target;
        target = null_code > 63.0 ? 63.0 : (null_code < 0.0 ? 0.0 : null_code);
        return real'(code) <= target + margin + 1e-6 && real'(code) >= target - margin - 1e-6;
    endfunction

    // Passes: each rise of selq starts the Q search of one pass
    int q_searches = 0;
    always @(posedge selq) q_searches++;

    // One trim against the reference. With a small comparator offset and no axis error each code
    // lies within half an LSB of its null, because every trial is judged half an LSB low.
    task automatic run_trim(input real null_i, input real null_q, input real axis_error_deg,
                            input real comparator_offset_mv, input string name);
        logic [5:0] ei, eq;
        real margin;
        set_plant(null_i, null_q, axis_error_deg, comparator_offset_mv);
        reference(ei, eq);
        $display("trim %s: nulls %0.2f %0.2f, axis error %0.1f deg, comparator offset %0.1f mV",
                 name, null_i, null_q, axis_error_deg, comparator_offset_mv);
        pulse_trim();
        q_searches = 0;
        clocks(6);
        check(done === 1'b0 && den === 1'b1, $sformatf("%s: running, done low, den high", name));
        check(code_i === 6'd32 && code_q === 6'd32,
              $sformatf("%s: codes %0d %0d at the start, both 32", name, code_i, code_q));
        wait_done();
        check(done === 1'b1 && den === 1'b0, $sformatf("%s: done high, den low at the end", name));
        check(q_searches == 3, $sformatf("%s: %0d passes", name, q_searches));
        check(code_i === ei && code_q === eq,
              $sformatf("%s: codes %0d %0d, reference %0d %0d", name, code_i, code_q, ei, eq));
        margin = 0.5 + (comparator_offset_mv < 0.0 ? -comparator_offset_mv : comparator_offset_mv) /
                       (plant.det_gain[0] * LSB_MV);
        if (axis_error_deg == 0.0 && comparator_offset_mv < 10.0 && comparator_offset_mv > -10.0)
            check(near(code_i, null_i, margin) && near(code_q, null_q, margin),
                  $sformatf("%s: codes %0d %0d within %0.2f LSB of the nulls or at the range's end",
                            name, code_i, code_q, margin));
        else if (comparator_offset_mv < 10.0 && comparator_offset_mv > -10.0)
            check(plant.lrr_db(code_i, code_q) > plant.lrr_db(6'd32, 6'd32) ||
                  plant.lrr_db(code_i, code_q) > 45.0,
                  $sformatf("%s: LRR %0.1f dB after trim, %0.1f dB before", name,
                            plant.lrr_db(code_i, code_q), plant.lrr_db(6'd32, 6'd32)));
    endtask

    // en falls during a trim: both codes and done return to their values before it
    task automatic abort_check(input string name, input logic [5:0] ci, input logic [5:0] cq,
                               input logic was_done);
        @(negedge clk) en = 1'b0;
        clocks(6);
        check(den === 1'b0 && hold_a === 1'b0 && hold_b === 1'b0 && swap === 1'b0 &&
              cmp_clk === 1'b0 && cmp_swap === 1'b0 && selq === 1'b0,
              $sformatf("%s: idle with den low", name));
        check(code_i === ci && code_q === cq && done === was_done,
              $sformatf("%s: codes %0d %0d and done %b restored", name, code_i, code_q, done));
        @(negedge clk) en = 1'b1;
        clocks(200);
        check(den === 1'b0 && code_i === ci && code_q === cq, $sformatf("%s: no restart", name));
    endtask

    initial begin
        // Reset from power-up, outputs checked from here to the end
        $display("reset");
        set_plant(32.0, 32.0, 0.0, 0.0);
        #5 rst_n = 1'b0;
        clocks(3);
        check(code_i === 6'd32 && code_q === 6'd32 && done === 1'b0 && den === 1'b0,
              "reset: codes 32, done and den low");
        @(negedge clk) rst_n = 1'b1;
        clocks(4);

        // trim and load ignored with en low
        $display("en low");
        pulse_trim();
        pulse_load(6'd5, 6'd60);
        clocks(100);
        check(den === 1'b0 && done === 1'b0 && code_i === 6'd32 && code_q === 6'd32,
              "en low: trim and load ignored");
        @(negedge clk) en = 1'b1;
        clocks(4);

        $display("load");
        pulse_load(6'd11, 6'd50);
        clocks(4);
        check(code_i === 6'd11 && code_q === 6'd50 && done === 1'b1 && den === 1'b0,
              "load: codes 11 50, done high");

        // Leaks of both signs on both axes
        run_trim(45.7, 32.4, 0.0, 1.0, "I above");
        run_trim(12.2, 31.6, 0.0, -1.0, "I below");
        run_trim(32.3, 50.5, 0.0, 1.0, "Q above");
        run_trim(31.8, 3.9, 0.0, -1.0, "Q below");
        run_trim(58.1, 7.3, 0.0, 0.5, "both");
        run_trim(0.6, 63.8, 0.0, -0.5, "range ends");
        run_trim(40.2, 20.9, 12.5, 1.0, "axis error 12.5 deg");
        run_trim(20.9, 40.2, -12.5, -1.0, "axis error -12.5 deg");

        // Codes loaded at the ends of the range: the search must not start from them
        $display("trims after loads at the ends of the range");
        pulse_load(6'd0, 6'd63);
        run_trim(40.2, 20.9, 12.5, 1.0, "after a load of 0 63");
        pulse_load(6'd63, 6'd0);
        run_trim(20.9, 40.2, -12.5, -1.0, "after a load of 63 0");

        // Ties: a comparator offset of several LSB makes both orders agree near the null
        run_trim(20.4, 44.6, 0.0, 120.0, "ties, positive offset");
        run_trim(37.5, 9.5, 0.0, -120.0, "ties, negative offset");
        run_trim(26.2, 29.7, 5.0, 70.0, "ties with an axis error");

        // trim and load during a trim are ignored
        $display("trim and load during a trim");
        begin
            logic [5:0] ei, eq;
            set_plant(29.3, 35.8, 0.0, 1.0);
            reference(ei, eq);
            pulse_trim();
            clocks(300);
            pulse_trim();
            pulse_load(6'd1, 6'd2);
            @(posedge selq);
            pulse_trim();
            pulse_load(6'd3, 6'd4);
            wait_done();
            check(code_i === ei && code_q === eq,
                  $sformatf("busy: codes %0d %0d, reference %0d %0d", code_i, code_q, ei, eq));
        end

        // en falls in the warm-up, in each search of the first two passes and in the last compare
        $display("en falling during a trim");
        set_plant(50.2, 10.7, 0.0, 1.0);
        pulse_load(6'd21, 6'd42);
        clocks(4);
        pulse_trim();
        clocks(20);
        abort_check("en low in the warm-up", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        clocks(400);
        check(selq === 1'b0 && den === 1'b1, "in the I search of pass 1");
        abort_check("en low in I of pass 1", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        @(posedge selq);
        clocks(500);
        abort_check("en low in Q of pass 1", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        @(posedge selq);
        @(negedge selq);
        clocks(200);
        check(selq === 1'b0 && den === 1'b1, "in the I search of pass 2");
        abort_check("en low in I of pass 2", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        @(posedge selq);
        @(posedge selq);
        @(posedge hold_b);
        abort_check("en low during a compare in Q of pass 2", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        repeat (2) @(posedge selq);
        @(negedge selq);
        clocks(200);
        check(selq === 1'b0 && den === 1'b1, "in the I search of pass 3");
        abort_check("en low in I of pass 3", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        repeat (3) @(posedge selq);
        repeat (6) @(posedge hold_b);
        check(selq === 1'b1 && den === 1'b1, "in the last compare of pass 3");
        abort_check("en low in the last compare of pass 3", 6'd21, 6'd42, 1'b1);

        // A trim with en low does nothing, after a trim was aborted
        @(negedge clk) en = 1'b0;
        pulse_trim();
        pulse_load(6'd9, 6'd9);
        clocks(50);
        check(den === 1'b0 && code_i === 6'd21 && code_q === 6'd42, "en low: trim and load ignored again");
        @(negedge clk) en = 1'b1;
        clocks(4);

        // Reset in the middle of a trim returns the codes to 32
        $display("reset during a trim");
        pulse_trim();
        @(posedge selq);
        clocks(300);
        @(negedge clk) rst_n = 1'b0;
        clocks(2);
        check(code_i === 6'd32 && code_q === 6'd32 && done === 1'b0 && den === 1'b0 &&
              hold_a === 1'b0 && hold_b === 1'b0 && cmp_clk === 1'b0 && selq === 1'b0,
              "reset during a trim: codes 32, everything low");
        @(negedge clk) rst_n = 1'b1;
        clocks(100);
        check(den === 1'b0 && done === 1'b0, "reset during a trim: stays idle");

        // A trim right after a reset, aborted: codes 32 and done low come back
        $display("trim aborted right after a reset");
        @(negedge clk) rst_n = 1'b0;
        clocks(2);
        @(negedge clk) rst_n = 1'b1;
        clocks(4);
        pulse_trim();
        clocks(300);
        check(selq === 1'b0 && den === 1'b1 && done === 1'b0, "after a reset: in the I search");
        abort_check("en low in a trim right after a reset", 6'd32, 6'd32, 1'b0);

        // A full trim after the reset still agrees with the reference
        run_trim(17.4, 48.9, 0.0, 1.0, "after reset");

        check(timing_errors == 0, $sformatf("sequence timing: %0d errors", timing_errors));
        check(unknown_outputs == 0, $sformatf("unknown outputs after reset: %0d", unknown_outputs));
        $display("%0d passed, %0d failed", passed, failures);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #20ms;
        failures++;
        $display("  FAIL  time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
