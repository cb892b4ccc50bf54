`timescale 1ps/1ps

module prbs7_gen (
    input  logic        ck1,
    input  logic        rst_n,
    output logic [31:0] pattern
);

    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0]  state;
    logic [38:0] stream;
    logic [31:0] next_pattern;

    // the stream runs oldest first, and a slot's msb goes to its odd word bit
    always_comb begin
        stream = {32'd0, state};
        next_pattern = '0;
        for (int k = 0; k < 32; k++) begin
            stream[k + 7] = stream[k] ^ stream[k + 1];
            next_pattern[k ^ 1] = stream[k + 7];
        end
    end

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            state   <= SEED;
            pattern <= '0;
        end else begin
            state   <= 7'(stream >> 32);
            pattern <= next_pattern;
        end
    end

endmodule
