`timescale 1ps/1ps

module rx_logic_reset;

    logic        ck1 = 1'b0;
    logic        rst_n = 1'b0;
    logic [11:0] half_a = 12'hA5C;
    logic [11:0] half_b = 12'h3B6;
    logic        l1 = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'd0;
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

    rx_logic core (.*);

    wire [133:0] outputs = {prdata, pready, pslverr, peaking, rate, bias_code, trim, chop,
                            a_low_magnitude, a_low_sign, a_mid_magnitude, a_mid_sign,
                            a_high_magnitude, a_high_sign, a_error_magnitude, a_error_sign,
                            b_low_magnitude, b_low_sign, b_mid_magnitude, b_mid_sign,
                            b_high_magnitude, b_high_sign, b_error_magnitude, b_error_sign,
                            ready, flag, pattern};

    always #500 ck1 = ~ck1;

    // reset over four rising edges, then four cycles of running
    initial begin
        #4200 rst_n = 1'b1;
        repeat (4) @(posedge ck1);
        #100;
        $display("output_bits = %0d", $bits(outputs));
        $display("unknown_outputs = %0d", $countbits(outputs, 1'bx, 1'bz));
        $finish;
    end

endmodule
