`timescale 1ps/1ps

module cal_offset #(
    parameter int LOOP_CYCLES = 6
) (
    input  logic            ck1,
    input  logic            rst_n,
    input  logic            run,
    input  logic [31:0]     word,
    input  logic [15:0]     error,
    output logic [7:0][6:0] trims,
    output logic [7:0][6:0] codes,
    output logic            done,
    output logic            limit
);

    // a trial passes the output register before the loop, and the word counts one more
    localparam int WAIT = LOOP_CYCLES + 2;
    localparam int STEP_CYCLES = 16;
    localparam int SAMPLES = 8 * (STEP_CYCLES - WAIT);
    localparam logic [6:0] PLUS_FULL = 7'sd63;
    localparam logic [6:0] MINUS_FULL = -7'sd63;
    localparam logic [6:0] MIDDLE = 7'd64;

    typedef enum logic [1:0] {IDLE, SEARCH, FINISHED} state_t;

    state_t          state;
    logic [1:0]      pass;
    logic [2:0]      bit_index;
    logic [3:0]      count;
    logic [1:0][6:0] data_trial;
    logic [1:0][6:0] error_trial;
    logic [1:0][6:0] data_ones;
    logic [1:0][6:0] error_ones;
    logic [1:0][6:0] data_total;
    logic [1:0][6:0] error_total;
    logic [1:0][6:0] data_kept;
    logic [1:0][6:0] error_kept;
    logic            counted;
    logic [15:0]     decisions;
    logic [15:0]     error_decisions;
    logic [1:0][3:0] word_ones;
    logic [1:0][3:0] word_error_ones;
    logic [6:0]      tested;

    function automatic logic [6:0] signed_code(input logic [6:0] trial);
        // offset binary to two's complement, with -64 clamped to the DAC's -63
        return trial == 7'd0 ? MINUS_FULL : trial - MIDDLE;
    endfunction

    function automatic logic at_limit(input logic [6:0] trial);
        return trial <= 7'd1 || trial == 7'd127;
    endfunction

    // decisions under trim
    always_comb begin
        for (int h = 0; h < 2; h++) begin
            for (int k = 0; k < 8; k++) begin
                // the pins leave t_low on the lsb, t_mid on the msb and t_high inverted on the lsb
                case (pass)
                    2'd0: decisions[8 * h + k] = word[4 * k + 2 * h];
                    2'd1: decisions[8 * h + k] = word[4 * k + 2 * h + 1];
                    default: decisions[8 * h + k] = ~word[4 * k + 2 * h];
                endcase
                error_decisions[8 * h + k] = error[2 * k + h];
            end
        end
    end

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            word_ones       <= '0;
            word_error_ones <= '0;
        end else begin
            // constant selects, because Icarus miscounts a variable one
            word_ones[0]       <= 4'($countones(decisions[7:0]));
            word_ones[1]       <= 4'($countones(decisions[15:8]));
            word_error_ones[0] <= 4'($countones(error_decisions[7:0]));
            word_error_ones[1] <= 4'($countones(error_decisions[15:8]));
        end
    end

    // counts after the loop latency
    assign counted = count >= 4'(WAIT);

    always_comb begin
        for (int h = 0; h < 2; h++) begin
            data_total[h] = data_ones[h];
            error_total[h] = error_ones[h];
            if (counted) begin
                data_total[h] = data_ones[h] + {3'd0, word_ones[h]};
                error_total[h] = error_ones[h] + {3'd0, word_error_ones[h]};
            end
        end
    end

    // a slicer that still reads its shorted input as high needs a higher code
    assign tested = 7'd1 << bit_index;

    always_comb begin
        for (int h = 0; h < 2; h++) begin
            data_kept[h] = data_trial[h];
            error_kept[h] = error_trial[h];
            if (data_total[h] <= 7'(SAMPLES / 2))
                data_kept[h] = data_trial[h] & ~tested;
            if (error_total[h] <= 7'(SAMPLES / 2))
                error_kept[h] = error_trial[h] & ~tested;
        end
    end

    // full-scale pins
    always_comb begin
        for (int h = 0; h < 2; h++) begin
            codes[4 * h + 0] = PLUS_FULL;
            codes[4 * h + 1] = PLUS_FULL;
            codes[4 * h + 2] = PLUS_FULL;
            codes[4 * h + 3] = pass == 2'd0 ? signed_code(error_trial[h]) : trims[4 * h + 3];
            case (pass)
                2'd0: codes[4 * h + 0] = signed_code(data_trial[h]);
                2'd1: begin
                    codes[4 * h + 0] = MINUS_FULL;
                    codes[4 * h + 1] = signed_code(data_trial[h]);
                end
                default: begin
                    codes[4 * h + 0] = MINUS_FULL;
                    codes[4 * h + 1] = MINUS_FULL;
                    codes[4 * h + 2] = signed_code(data_trial[h]);
                end
            endcase
        end
    end

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            pass        <= '0;
            bit_index   <= 3'd6;
            count       <= '0;
            data_trial  <= {MIDDLE, MIDDLE};
            error_trial <= {MIDDLE, MIDDLE};
            data_ones   <= '0;
            error_ones  <= '0;
            trims       <= '0;
            done        <= 1'b0;
            limit       <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state       <= SEARCH;
                    pass        <= '0;
                    bit_index   <= 3'd6;
                    count       <= '0;
                    data_trial  <= {MIDDLE, MIDDLE};
                    error_trial <= {MIDDLE, MIDDLE};
                    data_ones   <= '0;
                    error_ones  <= '0;
                    limit       <= 1'b0;
                end

                SEARCH: begin
                    data_ones  <= data_total;
                    error_ones <= error_total;
                    count      <= count + 4'd1;
                    if (count == 4'(STEP_CYCLES - 1)) begin
                        data_ones  <= '0;
                        error_ones <= '0;
                        if (bit_index != 3'd0) begin
                            for (int h = 0; h < 2; h++) begin
                                data_trial[h] <= data_kept[h] | (tested >> 1);
                                if (pass == 2'd0)
                                    error_trial[h] <= error_kept[h] | (tested >> 1);
                            end
                            bit_index <= bit_index - 3'd1;
                        end else begin
                            for (int h = 0; h < 2; h++) begin
                                trims[4 * h + int'(pass)] <= signed_code(data_kept[h]);
                                if (pass == 2'd0)
                                    trims[4 * h + 3] <= signed_code(error_kept[h]);
                            end
                            if (at_limit(data_kept[0]) || at_limit(data_kept[1])
                                    || (pass == 2'd0 && (at_limit(error_kept[0]) || at_limit(error_kept[1]))))
                                limit <= 1'b1;
                            data_trial <= {MIDDLE, MIDDLE};
                            bit_index  <= 3'd6;
                            if (pass == 2'd2) begin
                                done  <= 1'b1;
                                state <= FINISHED;
                            end else begin
                                pass <= pass + 2'd1;
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
