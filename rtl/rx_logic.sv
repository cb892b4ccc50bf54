`timescale 1ps/1ps

module rx_logic (
    input  logic        ck1,
    input  logic        rst_n,
    input  logic [11:0] half_a,
    input  logic [11:0] half_b,
    input  logic        l1,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic [2:0]  peaking,
    output logic        rate,
    output logic [3:0]  bias_code,
    output logic        trim,
    output logic        chop,
    output logic [5:0]  a_low_magnitude,
    output logic        a_low_sign,
    output logic [5:0]  a_mid_magnitude,
    output logic        a_mid_sign,
    output logic [5:0]  a_high_magnitude,
    output logic        a_high_sign,
    output logic [5:0]  a_error_magnitude,
    output logic        a_error_sign,
    output logic [5:0]  b_low_magnitude,
    output logic        b_low_sign,
    output logic [5:0]  b_mid_magnitude,
    output logic        b_mid_sign,
    output logic [5:0]  b_high_magnitude,
    output logic        b_high_sign,
    output logic [5:0]  b_error_magnitude,
    output logic        b_error_sign,
    output logic        ready,
    output logic        flag,
    output logic [31:0] pattern
);

    // the loop from the output registers through the slicers and rx_word to the word takes 4 to
    // 5 cycles, and each calibration adds its own registers to this safe figure
    localparam int LOOP_CYCLES = 6;

    logic [31:0]     word;
    logic [15:0]     error;
    logic [5:0]      ratio;
    logic [8:0]      override;
    logic [3:0]      bias_override;
    logic [7:0][6:0] slicer_override;
    logic            peaking_written;
    logic            rate_written;
    logic            ratio_written;
    logic            confirm_written;
    logic            errors_cleared;
    logic [2:0]      step;
    logic            run_bias;
    logic            run_offset;
    logic            run_level;
    logic            checker_clear;
    logic            trimming;
    logic            trained;
    logic            waiting;
    logic            confirmed;
    logic            train_failed;
    logic [2:0]      failed_step;
    logic [2:0]      limits;
    logic            raised;
    logic [3:0]      searched_code;
    logic            searching_chop;
    logic            bias_done;
    logic            bias_limit;
    logic [7:0][6:0] trims;
    logic [7:0][6:0] offset_codes;
    logic            offset_done;
    logic            offset_limit;
    logic [5:0]      level;
    logic [7:0][6:0] level_codes;
    logic            level_done;
    logic            level_limit;
    logic            lock;
    logic [15:0]     errors;
    logic [7:0][6:0] applied;
    logic [7:0][6:0] codes;
    logic [7:0][6:0] trim_codes;

    function automatic logic [6:0] sign_magnitude(input logic [6:0] code);
        return code >= 7'd64 ? 7'd0 - code : code + 7'd64;
    endfunction

    rx_word words (
        .ck1    (ck1),
        .rst_n  (rst_n),
        .half_a (half_a),
        .half_b (half_b),
        .word   (word),
        .error  (error)
    );

    rx_regs registers (
        .ck1             (ck1),
        .rst_n           (rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .peaking         (peaking),
        .rate            (rate),
        .ratio           (ratio),
        .override        (override),
        .bias_override   (bias_override),
        .slicer_override (slicer_override),
        .peaking_written (peaking_written),
        .rate_written    (rate_written),
        .ratio_written   (ratio_written),
        .confirm_written (confirm_written),
        .errors_cleared  (errors_cleared),
        .bias_code       (bias_code),
        .level           (level),
        .codes           (codes),
        .trims           (trim_codes),
        .ready           (ready),
        .lock            (lock),
        .step            (step),
        .train_failed    (train_failed),
        .failed_step     (failed_step),
        .waiting         (waiting),
        .confirmed       (confirmed),
        .flag            (flag),
        .limits          (limits),
        .errors          (errors)
    );

    rx_ctrl #(.LOOP_CYCLES(LOOP_CYCLES)) control (
        .ck1             (ck1),
        .rst_n           (rst_n),
        .peaking_written (peaking_written),
        .rate_written    (rate_written),
        .ratio_written   (ratio_written),
        .confirm_written (confirm_written),
        .bias_done       (bias_done),
        .bias_limit      (bias_limit),
        .offset_done     (offset_done),
        .offset_limit    (offset_limit),
        .level_done      (level_done),
        .level_limit     (level_limit),
        .lock            (lock),
        .step            (step),
        .run_bias        (run_bias),
        .run_offset      (run_offset),
        .run_level       (run_level),
        .checker_clear   (checker_clear),
        .trim            (trimming),
        .ready           (trained),
        .waiting         (waiting),
        .confirmed       (confirmed),
        .train_failed    (train_failed),
        .failed_step     (failed_step),
        .limits          (limits),
        .flag            (raised)
    );

    cal_integrator bias_calibration (
        .ck1   (ck1),
        .rst_n (rst_n),
        .run   (run_bias),
        .l1    (l1),
        .code  (searched_code),
        .chop  (searching_chop),
        .done  (bias_done),
        .limit (bias_limit)
    );

    cal_offset #(.LOOP_CYCLES(LOOP_CYCLES)) offset_calibration (
        .ck1   (ck1),
        .rst_n (rst_n),
        .run   (run_offset),
        .word  (word),
        .error (error),
        .trims (trims),
        .codes (offset_codes),
        .done  (offset_done),
        .limit (offset_limit)
    );

    cal_level #(.LOOP_CYCLES(LOOP_CYCLES)) level_calibration (
        .ck1   (ck1),
        .rst_n (rst_n),
        .run   (run_level),
        .word  (word),
        .error (error),
        .ratio (ratio),
        .trims (trims),
        .level (level),
        .codes (level_codes),
        .done  (level_done),
        .limit (level_limit)
    );

    prbs7_check pattern_check (
        .ck1          (ck1),
        .rst_n        (rst_n),
        .clear        (checker_clear),
        .clear_errors (errors_cleared),
        .word         (word),
        .lock         (lock),
        .errors       (errors)
    );

    prbs7_gen pattern_source (
        .ck1     (ck1),
        .rst_n   (rst_n),
        .pattern (pattern)
    );

    // code select, overrides last
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            applied[i] = sign_magnitude(trimming ? offset_codes[i] : level_codes[i]);
            if (override[i + 1])
                applied[i] = slicer_override[i];
            trim_codes[i] = sign_magnitude(trims[i]);
        end
    end

    // registered analog outputs
    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            codes     <= {8{7'h40}};
            bias_code <= 4'd8;
            trim      <= 1'b0;
            chop      <= 1'b0;
            ready     <= 1'b0;
            flag      <= 1'b0;
        end else begin
            codes     <= applied;
            bias_code <= override[0] ? bias_override : searched_code;
            trim      <= trimming;
            chop      <= searching_chop;
            ready     <= trained;
            flag      <= raised;
        end
    end

    assign {a_low_sign, a_low_magnitude} = codes[0];
    assign {a_mid_sign, a_mid_magnitude} = codes[1];
    assign {a_high_sign, a_high_magnitude} = codes[2];
    assign {a_error_sign, a_error_magnitude} = codes[3];
    assign {b_low_sign, b_low_magnitude} = codes[4];
    assign {b_mid_sign, b_mid_magnitude} = codes[5];
    assign {b_high_sign, b_high_magnitude} = codes[6];
    assign {b_error_sign, b_error_magnitude} = codes[7];

endmodule
