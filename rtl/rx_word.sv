`timescale 1ps/1ps

module rx_word (
    input  logic        ck1,
    input  logic        rst_n,
    input  logic [11:0] half_a,
    input  logic [11:0] half_b,
    output logic [31:0] word,
    output logic [15:0] error
);

    // each half gives 4 symbols, slot 0 the oldest, as {msb, lsb, error} in bits 3i+2 .. 3i
    logic [15:0] early_data;
    logic [7:0]  early_error;
    logic [15:0] late_data;
    logic [7:0]  late_error;

    // half a holds the even symbols of a group, half b the odd ones
    always_comb begin
        for (int slot = 0; slot < 4; slot++) begin
            late_data[4 * slot +: 2]     = half_a[3 * slot + 1 +: 2];
            late_data[4 * slot + 2 +: 2] = half_b[3 * slot + 1 +: 2];
            late_error[2 * slot]         = half_a[3 * slot];
            late_error[2 * slot + 1]     = half_b[3 * slot];
        end
    end

    // the demultiplexers change their outputs a quarter of a ck1 period before each ck1 edge, so both edges sample mid-bit
    always_ff @(negedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            early_data  <= '0;
            early_error <= '0;
        end else begin
            early_data  <= late_data;
            early_error <= late_error;
        end
    end

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            word  <= '0;
            error <= '0;
        end else begin
            word  <= {late_data, early_data};
            error <= {late_error, early_error};
        end
    end

endmodule
