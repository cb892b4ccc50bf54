`timescale 1ps/1ps

module cal_level #(
    parameter int LOOP_CYCLES = 6
) (
    input  logic            ck1,
    input  logic            rst_n,
    input  logic            run,
    input  logic [31:0]     word,
    input  logic [15:0]     error,
    input  logic [5:0]      ratio,
    input  logic [7:0][6:0] trims,
    output logic [5:0]      level,
    output logic [7:0][6:0] codes,
    output logic            done,
    output logic            limit
);

    // a level change passes the outer, code and output registers before the loop, and the
    // word counts one more
    localparam int WAIT = LOOP_CYCLES + 4;
    localparam int COUNTED_WORDS = 2;
    localparam int INTERVAL = WAIT + COUNTED_WORDS;
    localparam int SAMPLES = 16 * COUNTED_WORDS;
    localparam int REVERSALS = 4;
    localparam int AVERAGED = 64;
    localparam logic [5:0] START = 6'd32;
    localparam logic [1:0] PLUS_THREE = 2'b10;

    typedef enum logic [1:0] {IDLE, SPREAD, MEDIAN, FINISHED} state_t;

    state_t            state;
    logic [3:0]        count;
    logic [15:0]       plus_three;
    logic [15:0]       plus_three_above;
    logic [4:0]        word_above;
    logic [4:0]        word_outer;
    logic [4:0]        word_outer_above;
    logic [5:0]        above;
    logic [5:0]        outer;
    logic [5:0]        outer_above;
    logic [5:0]        above_total;
    logic [5:0]        outer_total;
    logic [5:0]        outer_above_total;
    logic              up;
    logic              down;
    logic              last_up;
    logic              moved;
    logic [2:0]        reversals;
    logic [6:0]        updates;
    logic [11:0]       sum;
    logic [5:0]        stepped;
    logic [5:0]        average;
    logic [11:0]       product;
    logic [5:0]        offset;
    logic [7:0][6:0]   next_codes;
    logic [7:0]        next_clamped;
    logic [7:0]        clamped;
    logic signed [7:0] target [4];
    logic signed [7:0] total;
    logic [6:0]        trim;

    // word counts
    always_comb begin
        for (int j = 0; j < 16; j++)
            plus_three[j] = word[2 * j +: 2] == PLUS_THREE;
    end

    // a named vector, because Icarus miscounts an expression
    assign plus_three_above = plus_three & error;

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            word_above       <= '0;
            word_outer       <= '0;
            word_outer_above <= '0;
        end else begin
            word_above       <= 5'($countones(error));
            word_outer       <= 5'($countones(plus_three));
            word_outer_above <= 5'($countones(plus_three_above));
        end
    end

    // counts after the loop latency
    always_comb begin
        above_total = above;
        outer_total = outer;
        outer_above_total = outer_above;
        if (count >= 4'(WAIT)) begin
            above_total = above + {1'b0, word_above};
            outer_total = outer + {1'b0, word_outer};
            outer_above_total = outer_above + {1'b0, word_outer_above};
        end
    end

    // steps of 7 up for each sample above and 1 down for each below add up to the sign of
    // eight times the count above less the samples
    always_comb begin
        if (state == SPREAD) begin
            up   = {above_total, 3'b0} > 9'(SAMPLES);
            down = {above_total, 3'b0} < 9'(SAMPLES);
        end else begin
            up   = {outer_above_total, 1'b0} > {1'b0, outer_total};
            down = {outer_above_total, 1'b0} < {1'b0, outer_total};
        end
        stepped = level;
        if (up && level != 6'd63)
            stepped = level + 6'd1;
        else if (down && level != 6'd0)
            stepped = level - 6'd1;
    end

    assign average = 6'((sum + 12'd32) >> 6);

    // thresholds from level and trims
    assign product = ratio * level;
    assign target[0] = -$signed({2'b0, offset});
    assign target[1] = '0;
    assign target[2] = $signed({2'b0, offset});
    assign target[3] = $signed({2'b0, level});

    always_comb begin
        for (int h = 0; h < 2; h++) begin
            for (int s = 0; s < 4; s++) begin
                trim = trims[4 * h + s];
                total = 8'($signed(trim)) + target[s];
                next_clamped[4 * h + s] = total > 8'sd63 || total < -8'sd63;
                if (total > 8'sd63)
                    next_codes[4 * h + s] = 7'sd63;
                else if (total < -8'sd63)
                    next_codes[4 * h + s] = -7'sd63;
                else
                    next_codes[4 * h + s] = 7'(total);
            end
        end
    end

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            offset  <= '0;
            codes   <= '0;
            clamped <= '0;
        end else begin
            offset  <= 6'((product + 12'd32) >> 6);
            codes   <= next_codes;
            clamped <= next_clamped;
        end
    end

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            level       <= START;
            count       <= '0;
            above       <= '0;
            outer       <= '0;
            outer_above <= '0;
            last_up     <= 1'b0;
            moved       <= 1'b0;
            reversals   <= '0;
            updates     <= '0;
            sum         <= '0;
            done        <= 1'b0;
            limit       <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state       <= SPREAD;
                    level       <= START;
                    count       <= '0;
                    above       <= '0;
                    outer       <= '0;
                    outer_above <= '0;
                    moved       <= 1'b0;
                    reversals   <= '0;
                    updates     <= '0;
                    sum         <= '0;
                    limit       <= 1'b0;
                end

                SPREAD, MEDIAN: begin
                    above       <= above_total;
                    outer       <= outer_total;
                    outer_above <= outer_above_total;
                    count       <= count + 4'd1;
                    if (count == 4'(INTERVAL - 1)) begin
                        count       <= '0;
                        above       <= '0;
                        outer       <= '0;
                        outer_above <= '0;
                        level       <= stepped;
                        if (state == SPREAD) begin
                            if (up || down) begin
                                moved   <= 1'b1;
                                last_up <= up;
                                if (moved && up != last_up) begin
                                    reversals <= reversals + 3'd1;
                                    if (reversals == 3'(REVERSALS - 1))
                                        state <= MEDIAN;
                                end
                            end
                        end else begin
                            updates <= updates + 7'd1;
                            if (updates == 7'(AVERAGED - 1))
                                state <= FINISHED;
                        end
                    end else if (state == MEDIAN && count == '0 && updates != '0) begin
                        sum <= sum + {6'd0, level};
                    end
                end

                // the last level joins the sum, the mean is applied, and its clamps arrive two
                // cycles later
                FINISHED: begin
                    count <= count + 4'd1;
                    case (count)
                        4'd0: sum <= sum + {6'd0, level};
                        4'd1: level <= average;
                        4'd4: begin
                            count <= count;
                            done  <= 1'b1;
                            limit <= level == 6'd0 || level == 6'd63 || clamped != '0;
                        end
                        default: ;
                    endcase
                end

                default: ;
            endcase
        end
    end

endmodule
