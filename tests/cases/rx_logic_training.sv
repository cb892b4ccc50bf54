`timescale 1ps/1ps

module rx_logic_training;

    localparam real LSB_MV = 3.5;
    localparam int DELAY = 3;
    localparam logic [7:0] PEAKING = 8'h00;
    localparam logic [7:0] RATE = 8'h04;
    localparam logic [7:0] CLOCK_STABLE = 8'h08;
    localparam logic [7:0] RATIO = 8'h0C;
    localparam logic [7:0] STATUS = 8'h18;
    localparam logic [7:0] FLAG = 8'h1C;
    localparam logic [7:0] BIAS_CODE = 8'h20;
    localparam logic [7:0] LEVEL = 8'h24;
    localparam logic [7:0] PRBS_ERRORS = 8'h28;
    localparam logic [7:0] CODE = 8'h60;
    localparam logic [7:0] TRIM = 8'h80;

    logic        ck1 = 1'b0;
    logic        rst_n = 1'b0;
    logic        source_reset_n = 1'b0;
    logic [11:0] half_a = '0;
    logic [11:0] half_b = '0;
    logic        l1 = 1'b0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [2:0]  peaking;
    logic        rate;
    logic [3:0]  bias_code;
    logic        trim;
    logic        chop;
    logic [5:0]  a_low_magnitude;
    logic        a_low_sign;
    logic [5:0]  a_mid_magnitude;
    logic        a_mid_sign;
    logic [5:0]  a_high_magnitude;
    logic        a_high_sign;
    logic [5:0]  a_error_magnitude;
    logic        a_error_sign;
    logic [5:0]  b_low_magnitude;
    logic        b_low_sign;
    logic [5:0]  b_mid_magnitude;
    logic        b_mid_sign;
    logic [5:0]  b_high_magnitude;
    logic        b_high_sign;
    logic [5:0]  b_error_magnitude;
    logic        b_error_sign;
    logic        ready;
    logic        flag;
    logic [31:0] pattern;
    logic [31:0] symbols;

    rx_logic core (.*);

    // far end, its own generator started ahead of the receiver
    prbs7_gen far_end (.ck1(ck1), .rst_n(source_reset_n), .pattern(symbols));

    always #500 ck1 = ~ck1;

    // slicer model in mV
    real offset_mv [8] = '{12.0, -20.0, 7.0, -25.0, -9.0, 15.0, -30.0, 18.0};
    real outer_mv = 140.0;
    real noise_mv = 4.0;
    real trim_noise_mv = 0.5;
    real previous_mv = 0.0;
    real bias_point = 9.4;
    real l1_offset = 2.5;
    integer seed = 7;
    bit corrupt = 1'b0;
    int settling = 0;
    bit zero_in_lock = 1'b0;
    int delayed [DELAY][8];
    int current [8];
    logic [11:0] early_a;
    logic [11:0] early_b;
    logic [11:0] late_a;
    logic [11:0] late_b;

    function automatic int signed_code(input logic sign, input logic [5:0] magnitude);
        return sign ? int'(magnitude) : -int'(magnitude);
    endfunction

    always_comb begin
        current[0] = signed_code(a_low_sign, a_low_magnitude);
        current[1] = signed_code(a_mid_sign, a_mid_magnitude);
        current[2] = signed_code(a_high_sign, a_high_magnitude);
        current[3] = signed_code(a_error_sign, a_error_magnitude);
        current[4] = signed_code(b_low_sign, b_low_magnitude);
        current[5] = signed_code(b_mid_sign, b_mid_magnitude);
        current[6] = signed_code(b_high_sign, b_high_magnitude);
        current[7] = signed_code(b_error_sign, b_error_magnitude);
    end

    function real uniform(input real amplitude);
        return amplitude * (($random(seed) % 1000) / 1000.0);
    endfunction

    function automatic logic above(input int slicer, input real sample_mv);
        return sample_mv > delayed[DELAY - 1][slicer] * LSB_MV + offset_mv[slicer];
    endfunction

    // each symbol of the word decided by its half's slicers with the codes of DELAY cycles before
    task automatic decide(input logic [31:0] source, input bit trimmed);
        logic [47:0] bits;
        real level;
        real sample;
        int h;
        for (int j = 0; j < 16; j++) begin
            case (source[2 * j +: 2])
                2'b00: level = -3.0;
                2'b01: level = -1.0;
                2'b11: level = 1.0;
                default: level = 3.0;
            endcase
            if (trimmed) begin
                sample = uniform(trim_noise_mv);
            end else begin
                sample = level * outer_mv / 3.0 + 0.08 * previous_mv + uniform(noise_mv);
                previous_mv = level * outer_mv / 3.0;
            end
            h = j % 2;
            bits[3 * j + 2] = above(4 * h + 1, sample);
            bits[3 * j + 1] = above(4 * h, sample) ^ above(4 * h + 2, sample);
            bits[3 * j] = above(4 * h + 3, sample);
        end
        if (corrupt)
            bits[3 * 5 + 1] = ~bits[3 * 5 + 1];
        if (zero_in_lock && core.step == 3'd5)
            bits = '0;
        for (int slot = 0; slot < 4; slot++) begin
            early_a[3 * slot +: 3] = bits[3 * (2 * slot) +: 3];
            early_b[3 * slot +: 3] = bits[3 * (2 * slot + 1) +: 3];
            late_a[3 * slot +: 3] = bits[3 * (2 * slot + 8) +: 3];
            late_b[3 * slot +: 3] = bits[3 * (2 * slot + 9) +: 3];
        end
    endtask

    // rx_word takes the early half-word at the falling edge and the late one at the rising edge
    // two words after a code reaches the dacs read all ones, as a settling slicer might, and a
    // calibration must not count them
    always @(posedge ck1) begin
        settling = settling > 0 ? settling - 1 : 0;
        for (int i = 0; i < 8; i++)
            if (delayed[DELAY - 1][i] != delayed[DELAY - 2][i])
                settling = 2;
        for (int d = DELAY - 1; d >= 0; d--)
            for (int i = 0; i < 8; i++)
                delayed[d][i] = d > 0 ? delayed[d - 1][i] : current[i];
        decide(symbols, trim);
        if (settling > 0 && rst_n && (core.step == 3'd3 || core.step == 3'd4)) begin
            early_a = '1;
            early_b = '1;
            late_a = '1;
            late_b = '1;
        end
        #200;
        half_a = early_a;
        half_b = early_b;
        @(negedge ck1);
        #200;
        half_a = late_a;
        half_b = late_b;
    end

    // replica comparator, l1 high while the end common mode with its offset lies above vref, and
    // high and low on alternate cycles while the two are equal, as noise would leave it
    always @(posedge ck1) begin
        real above_vref;
        real margin;
        above_vref = bias_point - real'(bias_code);
        #137 margin = chop ? l1_offset - above_vref : above_vref + l1_offset;
        l1 = margin == 0.0 ? !l1 : margin > 0.0;
    end

    bit trained_once = 1'b0;

    // the level after each update of the first training, the last 64 kept
    int level_history [64];
    int level_updates = 0;

    always @(posedge ck1) begin
        if (rst_n && !trained_once && core.step == 3'd4 && core.level_calibration.count == 4'd0
                && core.level_calibration.state != 2'd0) begin
            level_history[level_updates % 64] = core.level;
            level_updates++;
        end
    end

    // cycles spent in each step of the power-up training, and trim cycles
    int step_cycles [8];
    int trim_cycles = 0;

    always @(posedge ck1)
        if (trim) trim_cycles++;

    int written_step;

    always @(posedge ck1)
        if (core.peaking_written) written_step = core.step;

    always @(posedge ck1) begin
        if (rst_n && !trained_once) begin
            step_cycles[core.step]++;
            if (ready) trained_once = 1'b1;
        end
    end

    task automatic access(input logic write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] value, output logic error);
        @(posedge ck1);
        #100;
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge ck1);
        #100;
        penable = 1'b1;
        #300;
        value = prdata;
        error = pslverr;
        @(posedge ck1);
        #100;
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    logic [31:0] value;
    logic        error;
    int          cycles;
    int          failures = 0;
    int          level_sum;

    task automatic read(input logic [7:0] address, output logic [31:0] data);
        logic refused;
        access(1'b0, address, 32'd0, data, refused);
        if (refused) failures++;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] unused;
        logic refused;
        access(1'b1, address, data, unused, refused);
        if (refused) failures++;
    endtask

    task automatic wait_ready(input int limit, output int count);
        count = 0;
        while (!ready && count < limit) begin
            @(posedge ck1);
            count++;
        end
    endtask

    function automatic int from_sign_magnitude(input logic [31:0] data);
        return signed_code(data[6], data[5:0]);
    endfunction

    initial begin
        @(posedge rst_n);
        @(posedge ck1);
        #1 $display("pattern_0 = %0d", pattern);
        @(posedge ck1);
        #1 $display("pattern_1 = %0d", pattern);
    end

    initial begin
        #3000 source_reset_n = 1'b1;
        #2200 rst_n = 1'b1;

        // power-up training
        wait_ready(8000, cycles);
        $display("ready_cycles = %0d", cycles);
        $display("settle_cycles = %0d", step_cycles[0]);
        $display("bias_cycles = %0d", step_cycles[2]);
        $display("offset_cycles = %0d", step_cycles[3]);
        $display("level_cycles = %0d", step_cycles[4]);
        $display("lock_cycles = %0d", step_cycles[5]);
        read(FLAG, value);
        $display("flag = %0d", value[0]);
        read(BIAS_CODE, value);
        $display("bias_code = %0d", value);
        read(LEVEL, value);
        $display("level = %0d", value);
        level_sum = 0;
        for (int i = 0; i < 64; i++)
            level_sum += level_history[i];
        $display("level_updates = %0d", level_updates);
        $display("level_sum_of_last_64 = %0d", level_sum);
        for (int i = 0; i < 8; i++) begin
            read(TRIM + 8'(4 * i), value);
            $display("trim_%0d = %0d", i, from_sign_magnitude(value));
        end
        for (int i = 0; i < 8; i++) begin
            read(CODE + 8'(4 * i), value);
            $display("code_%0d = %0d", i, from_sign_magnitude(value));
        end
        repeat (100) @(posedge ck1);
        read(PRBS_ERRORS, value);
        $display("prbs_errors = %0d", value);

        // one flipped bit in one word
        @(posedge ck1);
        corrupt = 1'b1;
        @(posedge ck1);
        corrupt = 1'b0;
        repeat (20) @(posedge ck1);
        read(PRBS_ERRORS, value);
        $display("prbs_errors_one_flip = %0d", value);
        write(PRBS_ERRORS, 32'd0);
        read(PRBS_ERRORS, value);
        $display("prbs_errors_cleared = %0d", value);
        read(STATUS, value);
        $display("lock = %0d", value[2]);

        // refused accesses
        access(1'b1, RATIO, 32'd10, value, error);
        $display("ratio_low_refused = %0d", error);
        access(1'b1, PEAKING, 32'd8, value, error);
        $display("peaking_high_refused = %0d", error);
        access(1'b0, 8'h2C, 32'd0, value, error);
        $display("unknown_read_refused = %0d", error);
        access(1'b1, STATUS, 32'd0, value, error);
        $display("status_write_refused = %0d", error);
        read(RATIO, value);
        $display("ratio = %0d", value);
        $display("ready_after_refused = %0d", ready);

        // a peaking write with the ctle gain lower reruns offset and level
        trim_cycles = 0;
        write(PEAKING, 32'd5);
        outer_mv = 100.0;
        repeat (3) @(posedge ck1);
        #1 $display("peaking_ready_drop = %0d", !ready);
        wait_ready(8000, cycles);
        $display("peaking_ready_cycles = %0d", cycles);
        $display("peaking_trim_cycles = %0d", trim_cycles);
        read(LEVEL, value);
        $display("peaking_level = %0d", value);

        // rate write first, confirm after a delayed clock change
        write(RATE, 32'd1);
        repeat (600) @(posedge ck1);
        read(STATUS, value);
        $display("rate_waiting_step = %0d", value[6:4]);
        $display("rate_waiting_ready = %0d", ready);
        write(CLOCK_STABLE, 32'd1);
        wait_ready(8000, cycles);
        $display("rate_ready_cycles = %0d", cycles);

        // confirm ahead of the rate write
        write(CLOCK_STABLE, 32'd1);
        write(RATE, 32'd0);
        repeat (80) @(posedge ck1);
        read(STATUS, value);
        $display("confirmed_rate_step = %0d", value[6:4]);
        wait_ready(8000, cycles);
        $display("confirmed_rate_ready_cycles = %0d", cycles);

        // closed eye
        outer_mv = 12.0;
        noise_mv = 60.0;
        write(PEAKING, 32'd7);
        repeat (5000) @(posedge ck1);
        read(STATUS, value);
        $display("closed_ready = %0d", value[0]);
        $display("closed_failed = %0d", value[1]);
        $display("closed_failed_step = %0d", value[10:8]);
        read(LEVEL, value);
        $display("closed_level = %0d", value);
        read(FLAG, value);
        $display("closed_flag = %0d", value[0]);

        // an open eye whose words turn to zeros in the lock step
        outer_mv = 140.0;
        noise_mv = 4.0;
        zero_in_lock = 1'b1;
        write(PEAKING, 32'd0);
        repeat (5000) @(posedge ck1);
        read(STATUS, value);
        $display("zero_ready = %0d", value[0]);
        $display("zero_failed_step = %0d", value[10:8]);

        // a peaking write halfway through the median phase of the level
        zero_in_lock = 1'b0;
        write(PEAKING, 32'd0);
        wait (core.step == 3'd4 && core.level_calibration.updates == 7'd32);
        trim_cycles = 0;
        write(PEAKING, 32'd5);
        outer_mv = 100.0;
        wait_ready(8000, cycles);
        $display("level_write_step = %0d", written_step);
        $display("level_write_ready_cycles = %0d", cycles);
        $display("level_write_trim_cycles = %0d", trim_cycles);
        read(LEVEL, value);
        $display("level_write_level = %0d", value);

        // a replica at vref at code 9 in both chopper polarities
        bias_point = 9.0;
        l1_offset = 0.0;
        @(posedge ck1);
        #100 rst_n = 1'b0;
        #2200 rst_n = 1'b1;
        wait (core.step == 3'd3);
        $display("tie_bias_code = %0d", bias_code);
        $display("access_failures = %0d", failures);
        $finish;
    end

endmodule
