`timescale 1ps/1ps

module cal_integrator (
    input  logic       ck1,
    input  logic       rst_n,
    input  logic       run,
    input  logic       l1,
    output logic [3:0] code,
    output logic       chop,
    output logic       done,
    output logic       limit
);

    localparam int SETTLE_CYCLES = 32;
    localparam int COMPARISONS = 16;

    typedef enum logic [1:0] {IDLE, SETTLE, COMPARE, FINISHED} state_t;

    state_t     state;
    logic [1:0] l1_stages;
    logic       decision;
    logic [5:0] count;
    logic [4:0] ones;
    logic [4:0] total;
    logic [1:0] bit_index;
    logic [3:0] kept;
    logic [3:0] first_code;
    logic [3:0] mean;

    // l1 synchroniser
    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) l1_stages <= '0;
        else l1_stages <= {l1_stages[0], l1};
    end

    // chop swaps l1's inputs, so its reading inverts
    assign decision = l1_stages[1] ^ chop;
    assign total = ones + {4'd0, decision};

    // bit dropped below vref
    always_comb begin
        kept = code;
        if (total <= 5'(COMPARISONS / 2))
            kept[bit_index] = 1'b0;
    end

    assign mean = 4'(({1'b0, first_code} + {1'b0, kept} + 5'd1) >> 1);

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            code       <= 4'd8;
            chop       <= 1'b0;
            done       <= 1'b0;
            limit      <= 1'b0;
            count      <= '0;
            ones       <= '0;
            bit_index  <= 2'd3;
            first_code <= '0;
        end else if (!run) begin
            state <= IDLE;
            chop  <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state     <= SETTLE;
                    code      <= 4'd8;
                    chop      <= 1'b0;
                    limit     <= 1'b0;
                    count     <= '0;
                    bit_index <= 2'd3;
                end

                SETTLE: begin
                    ones <= '0;
                    if (count == 6'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= COMPARE;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                COMPARE: begin
                    ones <= total;
                    if (count != 6'(COMPARISONS - 1)) begin
                        count <= count + 6'd1;
                    end else begin
                        count <= '0;
                        if (bit_index != 2'd0) begin
                            code <= kept | (4'd1 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                            state <= SETTLE;
                        end else if (!chop) begin
                            first_code <= kept;
                            code <= 4'd8;
                            chop <= 1'b1;
                            bit_index <= 2'd3;
                            state <= SETTLE;
                        end else begin
                            code  <= mean;
                            chop  <= 1'b0;
                            limit <= first_code == 4'd0 || first_code == 4'd15 || kept == 4'd0 || kept == 4'd15;
                            done  <= 1'b1;
                            state <= FINISHED;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
