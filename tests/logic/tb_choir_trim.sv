// Testbench of the trim sequencer
`timescale 1ns/1ps

module tb_choir_trim;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       trim = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_i_in = '0;
    logic [5:0] code_q_in = '0;
    logic       cmp = 1'b0;
    logic [5:0] code_i, code_q;
    logic       done, den, selq, swap, hold_a, hold_b, cmp_clk, cmp_swap;

    choir_trim dut (.*);

    always #12.5 clk = ~clk;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("  ok    %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Detector and comparator model. Leak in LSB along each axis, with a coupling between
    // the axes that the second pass removes, a detector offset that the swap cancels and a
    // comparator offset that makes the two orders agree on small differences.
    real target_i = 32.0, target_q = 32.0;
    real coupling = 0.0;
    real gain = 10.0;         // mV of (A - B) / 2 per LSB
    real detector_offset = 0.0;
    real comparator_offset = 0.0;
    real sample_a, sample_b;
    int  timing_errors = 0;

    function automatic real projection(input logic q, input logic [5:0] ci, input logic [5:0] cq);
        real leak_i, leak_q;
        leak_i = real'(ci) - target_i;
        leak_q = real'(cq) - target_q;
        return q ? leak_q - coupling * leak_i : leak_i + coupling * leak_q;
    endfunction

    // Track how long the code and the swap have been steady
    realtime code_time = 0.0, swap_time = 0.0;

    always @(code_i or code_q) code_time = $realtime;
    always @(swap) swap_time = $realtime;

    always @(posedge hold_a) begin
        if (!(den === 1'b1 && swap === 1'b0 && hold_b === 1'b0 && $realtime - code_time > 999.0)) begin
            timing_errors++;
            $display("  hold_a at %0t: den %b swap %b, code steady %0.1f ns", $time, den, swap,
                     $realtime - code_time);
        end
        sample_a = gain * projection(selq, code_i, code_q) + detector_offset;
    end

    always @(posedge hold_b) begin
        if (!(den === 1'b1 && swap === 1'b1 && hold_a === 1'b1 && $realtime - swap_time > 499.0)) begin
            timing_errors++;
            $display("  hold_b at %0t: den %b swap %b, swap steady %0.1f ns", $time, den, swap,
                     $realtime - swap_time);
        end
        sample_b = -gain * projection(selq, code_i, code_q) + detector_offset;
    end

    always @(posedge cmp_clk) begin
        real difference;
        if (!(hold_a === 1'b1 && hold_b === 1'b1)) begin
            timing_errors++;
            $display("  cmp_clk at %0t without both holds", $time);
        end
        difference = cmp_swap ? sample_b - sample_a : sample_a - sample_b;
        #1 cmp = (difference + comparator_offset) > 0.0;
    end

    // Check every output for unknowns once reset has been applied
    logic reset_seen = 1'b0;
    always @(negedge clk) begin
        if (reset_seen && (^{code_i, code_q, done, den, selq, swap, hold_a, hold_b, cmp_clk, cmp_swap}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs < 5)
                $display("  unknown output at %0t: %b %b %b%b%b%b%b%b%b%b", $time, code_i, code_q, done, den,
                         selq, swap, hold_a, hold_b, cmp_clk, cmp_swap);
        end
    end

    // Reference search: the same rule on the same model, two passes of I then Q
    function automatic logic [5:0] decide_code(input logic q, input logic [5:0] other);
        logic [5:0] code = '0;
        for (int b = 5; b >= 0; b--) begin
            real a, bb;
            logic r1, r2;
            code[b] = 1'b1;
            a  =  gain * (q ? projection(1'b1, other, code) : projection(1'b0, code, other)) + detector_offset;
            bb = -gain * (q ? projection(1'b1, other, code) : projection(1'b0, code, other)) + detector_offset;
            r1 = (a - bb + comparator_offset) > 0.0;
            r2 = (bb - a + comparator_offset) > 0.0;
            if (r1 && !r2) code[b] = 1'b0;
        end
        return code;
    endfunction

    task automatic expected_codes(input logic [5:0] start_q, output logic [5:0] ei, output logic [5:0] eq);
        ei = decide_code(1'b0, start_q);
        eq = decide_code(1'b1, ei);
        ei = decide_code(1'b0, eq);
        eq = decide_code(1'b1, ei);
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
        while (done !== 1'b1 && n < 5000) begin
            @(posedge clk);
            n++;
        end
        clocks(2);
    endtask

    task automatic run_trim(input real ti, input real tq, input real cr, input real det_off,
                            input real cmp_off, input string name);
        logic [5:0] ei, eq;
        target_i = ti;
        target_q = tq;
        coupling = cr;
        detector_offset = det_off;
        comparator_offset = cmp_off;
        expected_codes(code_q, ei, eq);
        $display("trim %s: targets %0.2f %0.2f", name, ti, tq);
        pulse_trim();
        clocks(6);
        check(done === 1'b0 && den === 1'b1, $sformatf("%s: trim running, done low, den high", name));
        wait_done();
        check(den === 1'b0, $sformatf("%s: den low at the end", name));
        check(code_i === ei && code_q === eq,
              $sformatf("%s: codes %0d %0d, reference %0d %0d", name, code_i, code_q, ei, eq));
        if (cmp_off < gain && cmp_off > -gain && cr == 0.0) begin
            check(real'(code_i) <= ti + 0.001 && real'(code_i) > ti - 1.0,
                  $sformatf("%s: code_i %0d within 1 LSB below %0.2f", name, code_i, ti));
            check(real'(code_q) <= tq + 0.001 && real'(code_q) > tq - 1.0,
                  $sformatf("%s: code_q %0d within 1 LSB below %0.2f", name, code_q, tq));
        end else if (cmp_off < gain && cmp_off > -gain) begin
            // The coupling adds its share of the other axis' error, which is up to 2 LSB after pass 1
            real tolerance;
            tolerance = 1.0 + 2.0 * (cr < 0.0 ? -cr : cr);
            check(real'(code_i) - ti <= tolerance && ti - real'(code_i) <= tolerance &&
                  real'(code_q) - tq <= tolerance && tq - real'(code_q) <= tolerance,
                  $sformatf("%s: codes %0d %0d within %0.2f LSB of %0.2f %0.2f", name, code_i, code_q,
                            tolerance, ti, tq));
        end
    endtask

    // Wait for the n-th rising selq (1: Q of pass 1, 2: Q of pass 2), or the n-th rising hold_a
    task automatic wait_selq_rise(input int n);
        repeat (n) @(posedge selq);
    endtask

    task automatic abort_check(input string name, input logic [5:0] ci, input logic [5:0] cq,
                               input logic was_done);
        @(negedge clk) en = 1'b0;
        clocks(6);
        check(den === 1'b0 && hold_a === 1'b0 && hold_b === 1'b0 && swap === 1'b0 &&
              cmp_clk === 1'b0 && selq === 1'b0,
              $sformatf("%s: idle with den low after en fell", name));
        check(code_i === ci && code_q === cq,
              $sformatf("%s: codes %0d %0d restored to %0d %0d", name, code_i, code_q, ci, cq));
        check(done === was_done, $sformatf("%s: done back to %b", name, was_done));
        @(negedge clk) en = 1'b1;
        clocks(200);
        check(den === 1'b0 && code_i === ci && code_q === cq,
              $sformatf("%s: nothing restarts when en returns", name));
    endtask

    initial begin
        $display("reset");
        clocks(3);
        reset_seen = 1'b1;
        check(code_i === 6'd32 && code_q === 6'd32 && done === 1'b0 && den === 1'b0,
              "reset: codes 32, done low, den low");
        @(negedge clk) rst_n = 1'b1;
        clocks(4);
        check((^{code_i, code_q, done, den, selq, swap, hold_a, hold_b, cmp_clk, cmp_swap}) !== 1'bx,
              "reset: no unknown output");

        // Trim and load are ignored while en is low
        $display("en low");
        pulse_trim();
        pulse_load(6'd5, 6'd60);
        clocks(100);
        check(den === 1'b0 && done === 1'b0 && code_i === 6'd32 && code_q === 6'd32,
              "en low: trim and load ignored");

        @(negedge clk) en = 1'b1;
        clocks(4);

        // Load
        $display("load");
        pulse_load(6'd11, 6'd50);
        clocks(4);
        check(code_i === 6'd11 && code_q === 6'd50 && done === 1'b1 && den === 1'b0,
              "load: codes 11 50, done high");

        // Targets on both sides of mid-scale, offsets of both signs
        run_trim(45.7, 18.2, 0.0, 0.0, 0.5, "a");
        run_trim(12.0, 51.0, 0.0, 30.0, -0.5, "b");
        run_trim(32.0, 31.5, 0.0, -40.0, 0.5, "c");
        run_trim(0.4, 63.0, 0.0, 5.0, 0.5, "d");
        run_trim(63.9, 0.0, 0.0, 0.0, -0.5, "e");
        run_trim(24.6, 40.3, 0.25, 12.0, 0.5, "f coupled");
        run_trim(40.3, 24.6, -0.25, -12.0, -0.5, "g coupled");

        // Ties: a comparator offset of 2.5 LSB makes both orders agree near the target
        run_trim(20.0, 44.0, 0.0, 0.0, 25.0, "h ties");
        run_trim(37.5, 9.5, 0.0, 8.0, -25.0, "i ties, negative offset");

        // Trim and load during a trim are ignored
        $display("trim and load during a trim");
        begin
            logic [5:0] ei, eq;
            target_i = 29.3;
            target_q = 35.8;
            coupling = 0.0;
            detector_offset = 0.0;
            comparator_offset = 0.5;
            expected_codes(code_q, ei, eq);
            pulse_trim();
            clocks(300);
            pulse_trim();
            pulse_load(6'd1, 6'd2);
            wait_selq_rise(1);
            pulse_trim();
            pulse_load(6'd3, 6'd4);
            wait_done();
            check(code_i === ei && code_q === eq,
                  $sformatf("ignored: codes %0d %0d, reference %0d %0d", code_i, code_q, ei, eq));
        end

        // en falling aborts at several points of the search
        $display("abort");
        pulse_load(6'd21, 6'd42);
        clocks(4);
        target_i = 50.2;
        target_q = 10.7;
        comparator_offset = 0.5;
        pulse_trim();
        clocks(20);
        abort_check("abort in warm-up", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        clocks(400);
        check(selq === 1'b0 && den === 1'b1, "abort: in the I search of pass 1");
        abort_check("abort in I of pass 1", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        wait_selq_rise(1);
        clocks(500);
        abort_check("abort in Q of pass 1", 6'd21, 6'd42, 1'b1);

        pulse_trim();
        wait_selq_rise(2);
        clocks(300);
        check(selq === 1'b1 && den === 1'b1, "abort: in the Q search of pass 2");
        abort_check("abort in Q of pass 2", 6'd21, 6'd42, 1'b1);

        // Abort of a trim started with done low, right after reset
        @(negedge clk) rst_n = 1'b0;
        clocks(2);
        @(negedge clk) rst_n = 1'b1;
        clocks(4);
        pulse_trim();
        wait_selq_rise(1);
        @(posedge hold_b);
        abort_check("abort during a compare after reset", 6'd32, 6'd32, 1'b0);

        // Reset returns the codes to 32, also in the middle of a trim
        $display("reset during a trim");
        pulse_load(6'd7, 6'd57);
        clocks(4);
        pulse_trim();
        clocks(700);
        @(negedge clk) rst_n = 1'b0;
        clocks(2);
        check(code_i === 6'd32 && code_q === 6'd32 && done === 1'b0 && den === 1'b0 &&
              hold_a === 1'b0 && hold_b === 1'b0,
              "reset during a trim: codes 32, done and den low");
        @(negedge clk) rst_n = 1'b1;
        clocks(10);

        check(timing_errors == 0, $sformatf("sequence timing: %0d errors", timing_errors));
        check(unknown_outputs == 0, $sformatf("unknown outputs after reset: %0d", unknown_outputs));

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Stop a hung run
    initial begin
        #5ms;
        $display("  FAIL  time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
