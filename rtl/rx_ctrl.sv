`timescale 1ps/1ps

module rx_ctrl #(
    parameter int LOOP_CYCLES = 6
) (
    input  logic       ck1,
    input  logic       rst_n,
    input  logic       peaking_written,
    input  logic       rate_written,
    input  logic       ratio_written,
    input  logic       confirm_written,
    input  logic       bias_done,
    input  logic       bias_limit,
    input  logic       offset_done,
    input  logic       offset_limit,
    input  logic       level_done,
    input  logic       level_limit,
    input  logic       lock,
    output logic [2:0] step,
    output logic       run_bias,
    output logic       run_offset,
    output logic       run_level,
    output logic       checker_clear,
    output logic       trim,
    output logic       ready,
    output logic       waiting,
    output logic       confirmed,
    output logic       train_failed,
    output logic [2:0] failed_step,
    output logic [2:0] limits,
    output logic       flag
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] CLOCK = 3'd1;
    localparam logic [2:0] BIAS = 3'd2;
    localparam logic [2:0] OFFSET = 3'd3;
    localparam logic [2:0] LEVEL = 3'd4;
    localparam logic [2:0] LOCK = 3'd5;
    localparam logic [2:0] READY = 3'd6;
    localparam logic [2:0] FAILED = 3'd7;

    localparam int SETTLE_CYCLES = 64;
    localparam int BIAS_TIMEOUT = 768;
    localparam int OFFSET_TIMEOUT = 1024;
    localparam int LEVEL_TIMEOUT = 2048;
    localparam int LOCK_TIMEOUT = 256;

    // the final thresholds reach the output registers before this step starts, and the checker
    // judges a word two cycles after it arrives
    localparam int CHECK_WAIT = LOOP_CYCLES + 2;

    logic [11:0] count;
    logic [11:0] timeout;
    logic        request;
    logic [2:0]  restart;
    logic [2:0]  reached;

    always_comb begin
        case (step)
            BIAS:    timeout = 12'(BIAS_TIMEOUT - 1);
            OFFSET:  timeout = 12'(OFFSET_TIMEOUT - 1);
            LEVEL:   timeout = 12'(LEVEL_TIMEOUT - 1);
            default: timeout = 12'(LOCK_TIMEOUT - 1);
        endcase
    end

    // a write reruns from its own step, unless training has yet to reach that step
    assign reached = step == FAILED ? failed_step : step;

    always_comb begin
        request = 1'b0;
        restart = step;
        if (rate_written) begin
            request = 1'b1;
            restart = confirmed ? SETTLE : CLOCK;
        end else if (confirm_written && step == CLOCK) begin
            request = 1'b1;
            restart = SETTLE;
        end else if (peaking_written && reached > OFFSET) begin
            request = 1'b1;
            restart = OFFSET;
        end else if (peaking_written && step == FAILED) begin
            request = 1'b1;
            restart = failed_step;
        end else if (ratio_written && reached > LEVEL) begin
            request = 1'b1;
            restart = LEVEL;
        end else if (ratio_written && step == FAILED) begin
            request = 1'b1;
            restart = failed_step;
        end
    end

    assign run_bias = step == BIAS;
    assign run_offset = step == OFFSET;
    assign run_level = step == LEVEL;
    assign ready = step == READY;
    assign waiting = step == CLOCK;
    assign trim = step == OFFSET;
    assign checker_clear = !(step == READY || (step == LOCK && count >= 12'(CHECK_WAIT)));
    assign flag = train_failed || limits != '0;

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            step         <= SETTLE;
            count        <= '0;
            confirmed    <= 1'b0;
            train_failed <= 1'b0;
            failed_step  <= SETTLE;
            limits       <= '0;
        end else begin
            count <= count + 12'd1;

            // a confirm ahead of the rate write is kept for that write
            if (rate_written)
                confirmed <= 1'b0;
            else if (confirm_written && step != CLOCK)
                confirmed <= 1'b1;

            if (request) begin
                step         <= restart;
                count        <= '0;
                train_failed <= 1'b0;
                if (restart <= BIAS)
                    limits <= '0;
                else if (restart == OFFSET)
                    limits[2:1] <= '0;
                else
                    limits[2] <= 1'b0;
            end else begin
                case (step)
                    SETTLE: begin
                        if (count == 12'(SETTLE_CYCLES - 1)) begin
                            step  <= BIAS;
                            count <= '0;
                        end
                    end

                    BIAS: begin
                        if (bias_done) begin
                            limits[0] <= bias_limit;
                            step      <= OFFSET;
                            count     <= '0;
                        end
                    end

                    OFFSET: begin
                        if (offset_done) begin
                            limits[1] <= offset_limit;
                            step      <= LEVEL;
                            count     <= '0;
                        end
                    end

                    LEVEL: begin
                        if (level_done) begin
                            limits[2] <= level_limit;
                            step      <= LOCK;
                            count     <= '0;
                        end
                    end

                    LOCK: begin
                        if (lock) begin
                            step  <= READY;
                            count <= '0;
                        end
                    end

                    default: count <= count;
                endcase

                if ((step == BIAS || step == OFFSET || step == LEVEL || step == LOCK) && count == timeout
                        && !(step == BIAS && bias_done) && !(step == OFFSET && offset_done)
                        && !(step == LEVEL && level_done) && !(step == LOCK && lock)) begin
                    step         <= FAILED;
                    failed_step  <= step;
                    train_failed <= 1'b1;
                end
            end
        end
    end

endmodule
