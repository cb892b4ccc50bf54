`timescale 1ps/1ps

// d_cosim maps its nodes to the ports in declared order, most significant bit first
// keep every port at most 32 bits wide, because a wider vector stalls the Icarus bridge at its first event
module rx_word_cosim (
    input  logic [25:0] inputs,
    output logic [31:0] word,
    output logic [16:0] flags
);

    logic [15:0] error;
    logic        strobe;

    rx_word core (
        .ck1    (inputs[24]),
        .rst_n  (inputs[25]),
        .half_a (inputs[11:0]),
        .half_b (inputs[23:12]),
        .word   (word),
        .error  (error)
    );

    // strobe toggles with every word, so a repeated word still shows in the trace
    always_ff @(posedge inputs[24] or negedge inputs[25]) begin
        if (!inputs[25]) strobe <= 1'b0;
        else strobe <= ~strobe;
    end

    assign flags = {strobe, error};

endmodule
