// Choir LO-feedthrough trim loop
`timescale 1ns/1ps

// Trim path from the codes to the comparator's decision. Groups are numbered ia, ib, ic, qa, qb,
// qc; channels and detector sets are 0 for I and 1 for Q. Voltages at the networks are in mV,
// at rfp - rfn and at the detector in V. A phasor's phase is its delay after the lo0 fundamental.
module choir_trim_plant (
    input  logic [5:0] code_i,
    input  logic [5:0] code_q,
    input  logic       den,
    input  logic       selq,
    input  logic       swap,
    input  logic       hold_a,
    input  logic       hold_b,
    input  logic       cmp_clk,
    input  logic       cmp_swap,
    output logic       cmp
);

    localparam real PI = 3.14159265358979;
    localparam real DEG = PI / 180.0;

    // Baseband offset of each group's network with every code bit low, and each bit's step there
    // (the bit's current times the network's resistance)
    real base_mv [0:5];
    real step_mv [0:35];

    // Step of each group's network while den switches the DAC's half-unit cell in
    real half_mv [0:5];

    // Networks to rfp - rfn at fLO, and the full-scale carrier at the networks
    real path_gain [0:1];
    real path_lag_deg [0:1];
    real carrier_v [0:1];

    // Detector sets and comparator
    real axis_deg [0:1];
    real det_gain [0:1];
    real det_offset_direct_mv [0:1];
    real det_offset_swapped_mv [0:1];
    real detector_level_v = 0.7;
    real comparator_offset_mv = 0.0;

    real held_a = 0.7, held_b = 0.7;

    // The bench around the plant sets every parameter at time zero; none has a default here,
    // because two initial blocks at time zero run in no fixed order
    initial cmp = 1'b0;

    // v = base + sum of the steps of the bits that are set, plus the half-unit cell with den high
    function automatic real network_mv(input int group, input logic [5:0] code, input logic half);
        real v;
        v = base_mv[group];
        for (int b = 0; b < 6; b++)
            if (code[b]) v += step_mv[6 * group + b];
        if (half) v += half_mv[group];
        return v;
    endfunction

    // Channel offset as the centre group sees it: groups a and c lead and lag by 45 degrees, and
    // weigh 5 against the centre's 7
    function automatic real channel_re(input int channel, input logic [5:0] code, input logic half);
        return (7.0 * network_mv(3 * channel + 1, code, half) + 5.0 * $cos(45.0 * DEG) *
                (network_mv(3 * channel, code, half) + network_mv(3 * channel + 2, code, half))) /
               (7.0 + 10.0 * $cos(45.0 * DEG));
    endfunction

    function automatic real channel_im(input int channel, input logic [5:0] code, input logic half);
        return 5.0 * $sin(45.0 * DEG) *
               (network_mv(3 * channel, code, half) - network_mv(3 * channel + 2, code, half)) /
               (7.0 + 10.0 * $cos(45.0 * DEG));
    endfunction

    // Leak at rfp - rfn: L = sum over channels of path_gain * exp(-j lag) * offset
    function automatic real leak_re(input logic [5:0] ci, input logic [5:0] cq, input logic half);
        real sum = 0.0;
        for (int c = 0; c < 2; c++)
            sum += 1e-3 * path_gain[c] *
                   (channel_re(c, c == 0 ? ci : cq, half) * $cos(path_lag_deg[c] * DEG) +
                    channel_im(c, c == 0 ? ci : cq, half) * $sin(path_lag_deg[c] * DEG));
        return sum;
    endfunction

    function automatic real leak_im(input logic [5:0] ci, input logic [5:0] cq, input logic half);
        real sum = 0.0;
        for (int c = 0; c < 2; c++)
            sum += 1e-3 * path_gain[c] *
                   (channel_im(c, c == 0 ? ci : cq, half) * $cos(path_lag_deg[c] * DEG) -
                    channel_re(c, c == 0 ? ci : cq, half) * $sin(path_lag_deg[c] * DEG));
        return sum;
    endfunction

    // Leak along a set's axis: |L| cos(delay - axis) = Re(L exp(j axis))
    function automatic real projection(input logic set, input logic [5:0] ci, input logic [5:0] cq,
                                       input logic half);
        return leak_re(ci, cq, half) * $cos(axis_deg[set] * DEG) -
               leak_im(ci, cq, half) * $sin(axis_deg[set] * DEG);
    endfunction

    // Held output: the level, plus half of the gain times the leak, inverted by the swap, plus
    // that order's offset after the mixer. The detector only samples in a trim, with den high.
    function automatic real detector_v(input logic set, input logic swapped,
                                       input logic [5:0] ci, input logic [5:0] cq);
        real leak_part, offset;
        leak_part = det_gain[set] * projection(set, ci, cq, 1'b1);
        offset = 1e-3 * (swapped ? det_offset_swapped_mv[set] : det_offset_direct_mv[set]);
        return detector_level_v + ((swapped ? -leak_part : leak_part) + offset) / 2.0;
    endfunction

    // StrongARM: out high when its input difference exceeds its offset
    function automatic logic decision(input real positive, input real negative);
        return (positive - negative - 1e-3 * comparator_offset_mv) > 0.0;
    endfunction

    always @(posedge hold_a) if (den) held_a = detector_v(selq, swap, code_i, code_q);
    always @(posedge hold_b) if (den) held_b = detector_v(selq, swap, code_i, code_q);

    always @(posedge cmp_clk) #1 cmp = cmp_swap ? decision(held_b, held_a) : decision(held_a, held_b);

    // Carrier at the upper sideband over the leak, at the output, in transmit with den low
    function automatic real lrr_db(input logic [5:0] ci, input logic [5:0] cq);
        real re, im, carrier_re, carrier_im, lag_i, lag_q;
        re = leak_re(ci, cq, 1'b0);
        im = leak_im(ci, cq, 1'b0);
        lag_i = path_lag_deg[0] * DEG;
        lag_q = path_lag_deg[1] * DEG - 90.0 * DEG;
        carrier_re = (carrier_v[0] * path_gain[0] * $cos(lag_i) + carrier_v[1] * path_gain[1] * $cos(lag_q)) / 2.0;
        carrier_im = -(carrier_v[0] * path_gain[0] * $sin(lag_i) + carrier_v[1] * path_gain[1] * $sin(lag_q)) / 2.0;
        return 20.0 * $log10($sqrt(carrier_re ** 2 + carrier_im ** 2) / $sqrt(re ** 2 + im ** 2));
    endfunction

    // Angle from the direction in which a channel's code moves the leak to its set's axis
    function automatic real axis_error_deg(input int channel);
        logic [5:0] low_i, low_q, high_i, high_q;
        real moved, error;
        low_i = channel == 0 ? 6'd0 : 6'd32;
        high_i = channel == 0 ? 6'd63 : 6'd32;
        low_q = channel == 0 ? 6'd32 : 6'd0;
        high_q = channel == 0 ? 6'd32 : 6'd63;
        moved = $atan2(-(leak_im(high_i, high_q, 1'b0) - leak_im(low_i, low_q, 1'b0)),
                       leak_re(high_i, high_q, 1'b0) - leak_re(low_i, low_q, 1'b0)) / DEG;
        error = axis_deg[channel] - moved;
        while (error > 180.0) error -= 360.0;
        while (error <= -180.0) error += 360.0;
        return error;
    endfunction

endmodule

// The trim loop at one corner and seed: the plant from its block runs around the real choir_trim.
// The logic bench defines CHOIR_PLANT_ONLY, since it sets the plant itself and has no fitted file.
`ifndef CHOIR_PLANT_ONLY
module choir_trim_loop;

    `include "lrr_parameters.svh"

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       trim = 1'b0;
    logic       load = 1'b0;
    logic [5:0] code_i_in = '0;
    logic [5:0] code_q_in = '0;
    logic       cmp;
    logic [5:0] code_i, code_q;
    logic       done, den, selq, swap, hold_a, hold_b, cmp_clk, cmp_swap;

    choir_trim logic_dut (.*);
    choir_trim_plant plant (.*);

    always #12.5 clk = ~clk;

    // Load the fitted parameters
    initial begin
        plant.base_mv[0] = base_ia;
        plant.base_mv[1] = base_ib;
        plant.base_mv[2] = base_ic;
        plant.base_mv[3] = base_qa;
        plant.base_mv[4] = base_qb;
        plant.base_mv[5] = base_qc;
        plant.half_mv[0] = half_ia;
        plant.half_mv[1] = half_ib;
        plant.half_mv[2] = half_ic;
        plant.half_mv[3] = half_qa;
        plant.half_mv[4] = half_qb;
        plant.half_mv[5] = half_qc;
        plant.step_mv[0] = step_ia_0;  plant.step_mv[1] = step_ia_1;  plant.step_mv[2] = step_ia_2;
        plant.step_mv[3] = step_ia_3;  plant.step_mv[4] = step_ia_4;  plant.step_mv[5] = step_ia_5;
        plant.step_mv[6] = step_ib_0;  plant.step_mv[7] = step_ib_1;  plant.step_mv[8] = step_ib_2;
        plant.step_mv[9] = step_ib_3;  plant.step_mv[10] = step_ib_4; plant.step_mv[11] = step_ib_5;
        plant.step_mv[12] = step_ic_0; plant.step_mv[13] = step_ic_1; plant.step_mv[14] = step_ic_2;
        plant.step_mv[15] = step_ic_3; plant.step_mv[16] = step_ic_4; plant.step_mv[17] = step_ic_5;
        plant.step_mv[18] = step_qa_0; plant.step_mv[19] = step_qa_1; plant.step_mv[20] = step_qa_2;
        plant.step_mv[21] = step_qa_3; plant.step_mv[22] = step_qa_4; plant.step_mv[23] = step_qa_5;
        plant.step_mv[24] = step_qb_0; plant.step_mv[25] = step_qb_1; plant.step_mv[26] = step_qb_2;
        plant.step_mv[27] = step_qb_3; plant.step_mv[28] = step_qb_4; plant.step_mv[29] = step_qb_5;
        plant.step_mv[30] = step_qc_0; plant.step_mv[31] = step_qc_1; plant.step_mv[32] = step_qc_2;
        plant.step_mv[33] = step_qc_3; plant.step_mv[34] = step_qc_4; plant.step_mv[35] = step_qc_5;
        plant.path_gain[0] = path_i_gain;
        plant.path_gain[1] = path_q_gain;
        plant.path_lag_deg[0] = path_i_lag_deg;
        plant.path_lag_deg[1] = path_q_lag_deg;
        plant.carrier_v[0] = carrier_i_v;
        plant.carrier_v[1] = carrier_q_v;
        plant.axis_deg[0] = axis_i_deg;
        plant.axis_deg[1] = axis_q_deg;
        plant.det_gain[0] = det_i_gain;
        plant.det_gain[1] = det_q_gain;
        plant.det_offset_direct_mv[0] = det_i_offset_direct_mv;
        plant.det_offset_direct_mv[1] = det_q_offset_direct_mv;
        plant.det_offset_swapped_mv[0] = det_i_offset_swapped_mv;
        plant.det_offset_swapped_mv[1] = det_q_offset_swapped_mv;
        plant.detector_level_v = detector_level_v;
        plant.comparator_offset_mv = comparator_offset_mv;
    end

    // Reset, enable, one trim
    initial begin
        real untrimmed;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) en = 1'b1;
        repeat (4) @(posedge clk);
        untrimmed = plant.lrr_db(code_i, code_q);
        $display("model: codes %0d %0d before trim", code_i, code_q);
        $display("axis_error_i_deg = %0.4f", plant.axis_error_deg(0));
        $display("axis_error_q_deg = %0.4f", plant.axis_error_deg(1));

        @(negedge clk) trim = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk) trim = 1'b0;
        wait (done === 1'b1);
        repeat (2) @(posedge clk);
        $display("model: codes %0d %0d after trim, at %0.1f us", code_i, code_q, $realtime / 1000.0);

        $display("LRR from the model with choir_trim, untrimmed then trimmed");
        $display("lrr_untrimmed_db = %0.4f", untrimmed);
        $display("lrr_db = %0.4f", plant.lrr_db(code_i, code_q));
        $finish;
    end

    initial begin
        #1ms;
        $display("ERROR: the trim did not finish");
        $finish;
    end

endmodule
`endif
