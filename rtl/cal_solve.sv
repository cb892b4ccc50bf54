`timescale 1ps/1ps

module cal_solve (
    input  logic                  ck1,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [7:0]            slope,
    input  logic [7:0][6:0]       trims,
    input  logic [7:0][6:0]       swapped_trims,
    output logic [7:0][13:0]      bases,
    output logic [7:0][1:0][15:0] reciprocals,
    output logic [7:0][1:0]       floored,
    output logic                  done
);

    // S is held in 1/64 codes and a reciprocal in 2^-30, so G(0)/G(c) = 1 at 65536 and a
    // divisor under a half is taken at 32768
    localparam logic [15:0] WEIGHT_BASE = 16'd2048;
    localparam logic [17:0] UNITY = 18'd65536;
    localparam logic [17:0] HALF = 18'd32768;
    localparam logic [16:0] RECIPROCAL_REMAINDER = 17'd16384;
    localparam int STRONGARM_BITS = 12;
    localparam int RECIPROCAL_BITS = 16;

    typedef enum logic [3:0] {IDLE, LOAD, WEIGHT, NUMERATOR, STRONGARM, SCALE, SHARE, PAIR, ABOVE, BELOW} state_t;

    state_t             state;
    logic [2:0]         slicer;
    logic [3:0]         step;
    logic [16:0]        remainder;
    logic [15:0]        low;
    logic [16:0]        divisor;
    logic signed [12:0] strongarm;
    logic signed [17:0] scaled;
    logic signed [23:0] shared;
    logic [15:0]        above_reciprocal;
    logic signed [6:0]  trim;
    logic signed [6:0]  swapped;
    logic [5:0]         trim_size;
    logic [5:0]         swapped_size;
    logic signed [7:0]  difference;
    logic signed [7:0]  next_total;
    logic               next_falling;
    logic [6:0]         next_difference_size;
    logic [6:0]         next_sizes;
    logic signed [6:0]  next_imbalance;
    logic signed [7:0]  total;
    logic               falling;
    logic [6:0]         difference_size;
    logic [6:0]         sizes;
    logic signed [6:0]  imbalance;
    logic signed [17:0] factor;
    logic signed [8:0]  scale;
    logic signed [23:0] product;
    logic [15:0]        weight;
    logic [22:0]        dividend;
    logic [17:0]        shifted;
    logic               taken;
    logic [16:0]        next_remainder;
    logic [15:0]        next_low;
    logic [11:0]        quotient;
    logic [22:0]        shared_size;
    logic [11:0]        share;
    logic signed [13:0] pair;
    logic [17:0]        above_divisor;
    logic [17:0]        below_divisor;
    logic [1:0]         next_floored;
    logic [1:0][16:0]   divisors;

    // trims of the slicer in turn, registered in LOAD
    always_comb begin
        trim = $signed(trims[slicer]);
        swapped = $signed(swapped_trims[slicer]);
        trim_size = 6'(trim < 0 ? -trim : trim);
        swapped_size = 6'(swapped < 0 ? -swapped : swapped);
        difference = 8'(trim) - 8'(swapped);
        next_total = 8'(trim) + 8'(swapped);
        next_falling = difference < 0;
        next_difference_size = 7'(next_falling ? -difference : difference);
        next_sizes = {1'b0, trim_size} + {1'b0, swapped_size};
        next_imbalance = $signed({1'b0, trim_size}) - $signed({1'b0, swapped_size});
    end

    // shared multiplier, k (|t0| + |t1|), then S k, then S k (|t0| - |t1|)
    always_comb begin
        case (state)
            WEIGHT: begin
                factor = $signed({11'd0, sizes});
                scale = $signed({1'b0, slope});
            end
            SCALE: begin
                factor = 18'(strongarm);
                scale = $signed({1'b0, slope});
            end
            default: begin
                factor = scaled;
                scale = 9'(imbalance);
            end
        endcase
        product = 24'(factor) * 24'(scale);
    end

    // S = -(t0 - t1) 65536 / (2048 + k (|t0| + |t1|)), its divisor's half added to round
    assign weight = WEIGHT_BASE + 16'(product);
    assign dividend = {difference_size, 16'd0} + 23'(divisor >> 1);

    // restoring divider, one quotient bit a cycle into low as the dividend shifts out
    assign shifted = {remainder, low[15]};
    assign taken = shifted >= {1'b0, divisor};
    assign next_remainder = taken ? 17'(shifted - {1'b0, divisor}) : shifted[16:0];
    assign next_low = {low[14:0], taken};
    assign quotient = next_low[11:0];

    // p = -(t0 + t1) 32 - S k (|t0| - |t1|) / 2048, both halves of the rounding away from zero
    always_comb begin
        shared_size = 23'(shared < 0 ? -shared : shared);
        share = 12'((shared_size + 23'd1024) >> 11);
        pair = -(14'(total) * 14'sd32);
        if (shared < 0)
            pair = pair + $signed({2'b0, share});
        else
            pair = pair - $signed({2'b0, share});
    end

    // divisors 65536 + S k for N >= 0 and 65536 - S k for N < 0
    assign above_divisor = UNITY + 18'(scaled);
    assign below_divisor = UNITY - 18'(scaled);
    assign next_floored = {below_divisor < HALF, above_divisor < HALF};
    assign divisors[0] = next_floored[0] ? 17'(HALF) : above_divisor[16:0];
    assign divisors[1] = next_floored[1] ? 17'(HALF) : below_divisor[16:0];

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            slicer           <= '0;
            step             <= '0;
            remainder        <= '0;
            low              <= '0;
            divisor          <= '0;
            strongarm        <= '0;
            scaled           <= '0;
            shared           <= '0;
            above_reciprocal <= '0;
            total            <= '0;
            falling          <= 1'b0;
            difference_size  <= '0;
            sizes            <= '0;
            imbalance        <= '0;
            bases            <= '0;
            reciprocals      <= {16{16'd16384}};
            floored          <= '0;
            done             <= 1'b0;
        end else if (start) begin
            state  <= LOAD;
            slicer <= '0;
            done   <= 1'b0;
        end else begin
            case (state)
                LOAD: begin
                    total           <= next_total;
                    falling         <= next_falling;
                    difference_size <= next_difference_size;
                    sizes           <= next_sizes;
                    imbalance       <= next_imbalance;
                    state           <= WEIGHT;
                end

                WEIGHT: begin
                    divisor <= {1'b0, weight};
                    state   <= NUMERATOR;
                end

                NUMERATOR: begin
                    remainder <= 17'(dividend >> STRONGARM_BITS);
                    low       <= {dividend[11:0], 4'd0};
                    step      <= 4'(STRONGARM_BITS - 1);
                    state     <= STRONGARM;
                end

                STRONGARM, ABOVE, BELOW: begin
                    remainder <= next_remainder;
                    low       <= next_low;
                    step      <= step - 4'd1;
                    if (step == '0) begin
                        case (state)
                            STRONGARM: begin
                                strongarm <= falling ? $signed({1'b0, quotient}) : -$signed({1'b0, quotient});
                                state     <= SCALE;
                            end
                            ABOVE: begin
                                above_reciprocal <= next_low;
                                divisor          <= divisors[1];
                                remainder        <= RECIPROCAL_REMAINDER;
                                low              <= 16'(divisors[1] >> 1);
                                step             <= 4'(RECIPROCAL_BITS - 1);
                                state            <= BELOW;
                            end
                            default: begin
                                reciprocals[slicer] <= {next_low, above_reciprocal};
                                slicer              <= slicer + 3'd1;
                                state               <= LOAD;
                                if (slicer == 3'd7) begin
                                    state <= IDLE;
                                    done  <= 1'b1;
                                end
                            end
                        endcase
                    end
                end

                SCALE: begin
                    scaled <= 18'(product);
                    state  <= SHARE;
                end

                SHARE: begin
                    shared <= 24'(product);
                    state  <= PAIR;
                end

                // bases hold p + S, and the reciprocal of 2^30 starts with its top bit in the remainder
                PAIR: begin
                    bases[slicer]   <= 14'(pair + 14'(strongarm));
                    floored[slicer] <= next_floored;
                    divisor         <= divisors[0];
                    remainder       <= RECIPROCAL_REMAINDER;
                    low             <= 16'(divisors[0] >> 1);
                    step            <= 4'(RECIPROCAL_BITS - 1);
                    state           <= ABOVE;
                end

                default: ;
            endcase
        end
    end

endmodule
