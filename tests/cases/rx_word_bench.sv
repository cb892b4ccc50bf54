`timescale 1ps/1ps

module rx_word_bench;

    logic        ck1 = 1'b0;
    logic        rst_n = 1'b0;
    logic [11:0] half_a = '0;
    logic [11:0] half_b = '0;
    logic [31:0] word;
    logic [15:0] error;

    rx_word core (.ck1(ck1), .rst_n(rst_n), .half_a(half_a), .half_b(half_b), .word(word), .error(error));

    // ck1 rises at 500 ps and every 1 ns after, and group m is set 250 ps before edge m
    always #500 ck1 = ~ck1;

    initial begin
        #1200 rst_n = 1'b1;
    end

    initial begin
        #250;
        for (int m = 0; m < 24; m++) begin
            half_a = 12'((m * 1237 + 91) % 4096);
            half_b = 12'((m * 2741 + 1500) % 4096);
            #260;
            if (m % 2 == 0) $display("word %0d %h %h", m, word, error);
            #240;
        end
        $finish;
    end

endmodule
