`timescale 1ps/1ps

module cal_code (
    input  logic             ck1,
    input  logic             rst_n,
    input  logic [6:0]       target,
    input  logic [13:0]      base,
    input  logic [1:0][15:0] reciprocals,
    input  logic [1:0]       floored,
    output logic [6:0]       code,
    output logic             clamped
);

    localparam logic [29:0] ROUNDING = 30'd1 << 19;

    logic signed [14:0] numerator;
    logic               next_below;
    logic [13:0]        next_size;
    logic               below;
    logic [13:0]        size;
    logic [15:0]        reciprocal;
    logic               floor_taken;
    logic [29:0]        scaled;
    logic [9:0]         rounded;
    logic [5:0]         magnitude;

    // N = 64 c - (p + S), and the reciprocal of its sign's divisor
    always_comb begin
        numerator = 15'($signed({target, 6'd0})) - 15'($signed(base));
        next_below = numerator < 0;
        next_size = 14'(next_below ? -numerator : numerator);
    end

    // N and the product are registered apart, so that the target's rounding and the multiplier
    // never share a cycle at 1 GHz
    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            below       <= 1'b0;
            size        <= '0;
            reciprocal  <= '0;
            floor_taken <= 1'b0;
        end else begin
            below       <= next_below;
            size        <= next_size;
            reciprocal  <= reciprocals[next_below];
            floor_taken <= floored[next_below];
        end
    end

    // code = N / 2^20 times the reciprocal, rounded half away from zero and clamped at 63
    assign scaled = 30'(size) * 30'(reciprocal);
    assign rounded = 10'((scaled + ROUNDING) >> 20);
    assign magnitude = rounded > 10'd63 ? 6'd63 : rounded[5:0];

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            code    <= '0;
            clamped <= 1'b0;
        end else begin
            code    <= below ? 7'd0 - {1'b0, magnitude} : {1'b0, magnitude};
            clamped <= rounded > 10'd63 || floor_taken;
        end
    end

endmodule
