`timescale 1ps/1ps

module prbs7_check (
    input  logic        ck1,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        clear_errors,
    input  logic [31:0] word,
    output logic        lock,
    output logic [15:0] errors
);

    localparam int LOCK_WORDS = 32;
    localparam int UNLOCK_WORDS = 4;

    logic [6:0]  history;
    logic [38:0] stream;
    logic [31:0] predicted;
    logic [31:0] mismatched;
    logic        zero;
    logic [5:0]  mismatches;
    logic        clean;
    logic [5:0]  clean_run;
    logic [2:0]  errored_run;
    logic [16:0] total;

    // each bit is predicted from the bits 7 and 6 before it, across the word boundary
    always_comb begin
        stream = {32'd0, history};
        for (int k = 0; k < 32; k++)
            stream[k + 7] = word[k ^ 1];
        for (int k = 0; k < 32; k++)
            predicted[k] = stream[k] ^ stream[k + 1];
    end

    // mismatches counted a cycle after they are found, and judged a cycle later
    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            history    <= '0;
            mismatched <= '0;
            zero       <= 1'b1;
            mismatches <= '0;
            clean      <= 1'b0;
        end else begin
            history    <= 7'(stream >> 32);
            mismatched <= 32'(stream >> 7) ^ predicted;
            zero       <= word == '0;
            mismatches <= 6'($countones(mismatched));
            // an all-zero stream satisfies the recurrence, so a zero word never counts as clean
            clean      <= mismatched == '0 && !zero;
        end
    end

    assign total = {1'b0, errors} + {11'd0, mismatches};

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            clean_run   <= '0;
            errored_run <= '0;
            lock        <= 1'b0;
            errors      <= '0;
        end else begin
            if (clear) begin
                clean_run   <= '0;
                errored_run <= '0;
                lock        <= 1'b0;
            end else if (!lock) begin
                errored_run <= '0;
                if (!clean) begin
                    clean_run <= '0;
                end else if (clean_run == 6'(LOCK_WORDS - 1)) begin
                    clean_run <= '0;
                    lock      <= 1'b1;
                end else begin
                    clean_run <= clean_run + 6'd1;
                end
            end else if (clean) begin
                errored_run <= '0;
            end else if (errored_run == 3'(UNLOCK_WORDS - 1)) begin
                errored_run <= '0;
                lock        <= 1'b0;
            end else begin
                errored_run <= errored_run + 3'd1;
            end

            // error count
            if (clear_errors || (!clear && !lock && clean && clean_run == 6'(LOCK_WORDS - 1)))
                errors <= '0;
            else if (!clear && lock)
                errors <= total[16] ? 16'hFFFF : total[15:0];
        end
    end

endmodule
