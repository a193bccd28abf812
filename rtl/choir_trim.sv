// Choir LO-feedthrough trim sequencer
`timescale 1ns/1ps

module choir_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       trim,
    input  logic       load,
    input  logic [5:0] code_i_in,
    input  logic [5:0] code_q_in,
    input  logic       cmp,
    output logic [5:0] code_i,
    output logic [5:0] code_q,
    output logic       done,
    output logic       den,
    output logic       selq,
    output logic       swap,
    output logic       hold_a,
    output logic       hold_b,
    output logic       cmp_clk,
    output logic       cmp_swap
);

    // Decision timing in 40 MHz clocks, counted from the edge that puts out the trial code
    localparam int SETTLE   = 40;             // 1 us with swap low and both holds tracking
    localparam int WARMUP   = 40;             // extra settle before the first decision
    localparam int HOLD_A   = SETTLE - 1;
    localparam int SWAP_ON  = HOLD_A + 1;
    localparam int HOLD_B   = SWAP_ON + 20;   // 0.5 us after the swap
    localparam int CLK1_ON  = HOLD_B + 1;
    localparam int CLK1_OFF = CLK1_ON + 2;
    localparam int CLK2_ON  = CLK1_OFF + 2;
    localparam int CLK2_OFF = CLK2_ON + 2;
    localparam int DECIDE   = CLK2_OFF + 1;

    localparam logic [5:0] MID = 6'd32;
    localparam logic [1:0] LAST_PASS = 2'd2;

    // Synchronise the asynchronous controls
    logic [1:0] en_sync, trim_sync, load_sync;
    logic       trim_last, load_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync   <= '0;
            trim_sync <= '0;
            load_sync <= '0;
            trim_last <= 1'b0;
            load_last <= 1'b0;
        end else begin
            en_sync   <= {en_sync[0], en};
            trim_sync <= {trim_sync[0], trim};
            load_sync <= {load_sync[0], load};
            trim_last <= trim_sync[1];
            load_last <= load_sync[1];
        end
    end

    logic en_s, trim_rise, load_rise;
    assign en_s      = en_sync[1];
    assign trim_rise = trim_sync[1] && !trim_last;
    assign load_rise = load_sync[1] && !load_last;

    // Search state
    logic       busy;
    logic [1:0] pass;
    logic [2:0] bit_index;
    logic [6:0] step;
    logic       above, below;
    logic [5:0] saved_i, saved_q;
    logic       saved_done;

    // Decide one bit: A > B in the direct order and not in the swapped one means the trial is too high
    logic       clear_bit;
    logic [5:0] trial, decided;

    assign clear_bit = above && !below;
    assign trial     = selq ? code_q : code_i;
    assign decided   = clear_bit ? (trial & ~(6'd1 << bit_index)) : trial;

    // Abort rule: en falling during a trim puts back both codes and done as they were
    // before the trim, and the logic returns to idle with den low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_i     <= MID;
            code_q     <= MID;
            done       <= 1'b0;
            den        <= 1'b0;
            selq       <= 1'b0;
            swap       <= 1'b0;
            hold_a     <= 1'b0;
            hold_b     <= 1'b0;
            cmp_clk    <= 1'b0;
            cmp_swap   <= 1'b0;
            busy       <= 1'b0;
            pass       <= '0;
            bit_index  <= 3'd5;
            step       <= '0;
            above      <= 1'b0;
            below      <= 1'b0;
            saved_i    <= MID;
            saved_q    <= MID;
            saved_done <= 1'b0;
        end else if (!busy) begin
            // Start a trim from both codes at mid-scale, or load stored codes. den also switches
            // each DAC's half-unit cell, so every trial is judged half an LSB below its code and
            // the final codes apply without it.
            if (en_s && trim_rise) begin
                saved_i    <= code_i;
                saved_q    <= code_q;
                saved_done <= done;
                done       <= 1'b0;
                den        <= 1'b1;
                selq       <= 1'b0;
                busy       <= 1'b1;
                pass       <= '0;
                bit_index  <= 3'd5;
                code_i     <= MID;
                code_q     <= MID;
                step       <= 7'(-WARMUP);
            end else if (en_s && load_rise) begin
                code_i <= code_i_in;
                code_q <= code_q_in;
                done   <= 1'b1;
            end
        end else if (!en_s) begin
            code_i   <= saved_i;
            code_q   <= saved_q;
            done     <= saved_done;
            den      <= 1'b0;
            selq     <= 1'b0;
            swap     <= 1'b0;
            hold_a   <= 1'b0;
            hold_b   <= 1'b0;
            cmp_clk  <= 1'b0;
            cmp_swap <= 1'b0;
            busy     <= 1'b0;
        end else begin
            step <= step + 7'd1;

            // Hold the direct sample, swap, hold the swapped one, compare in both orders.
            // cmp is read two clocks after each rising cmp_clk, when the latch has long settled.
            case (step)
                7'(HOLD_A):   hold_a  <= 1'b1;
                7'(SWAP_ON):  swap    <= 1'b1;
                7'(HOLD_B):   hold_b  <= 1'b1;
                7'(CLK1_ON):  cmp_clk <= 1'b1;
                7'(CLK1_OFF): begin
                    above    <= cmp;
                    cmp_clk  <= 1'b0;
                    cmp_swap <= 1'b1;
                end
                7'(CLK2_ON):  cmp_clk <= 1'b1;
                7'(CLK2_OFF): begin
                    below   <= cmp;
                    cmp_clk <= 1'b0;
                end
                7'(DECIDE): begin
                    hold_a   <= 1'b0;
                    hold_b   <= 1'b0;
                    swap     <= 1'b0;
                    cmp_swap <= 1'b0;
                    step     <= '0;

                    // Store the bit, then try the next one, the next code or the next of three passes
                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        if (selq) code_q <= decided | (6'd1 << (bit_index - 3'd1));
                        else      code_i <= decided | (6'd1 << (bit_index - 3'd1));
                    end else if (!selq) begin
                        code_i    <= decided;
                        code_q    <= MID;
                        selq      <= 1'b1;
                        bit_index <= 3'd5;
                    end else if (pass != LAST_PASS) begin
                        code_q    <= decided;
                        code_i    <= MID;
                        selq      <= 1'b0;
                        pass      <= pass + 2'd1;
                        bit_index <= 3'd5;
                    end else begin
                        code_q <= decided;
                        selq   <= 1'b0;
                        den    <= 1'b0;
                        done   <= 1'b1;
                        busy   <= 1'b0;
                    end
                end
                default: ;
            endcase
        end
    end

endmodule
