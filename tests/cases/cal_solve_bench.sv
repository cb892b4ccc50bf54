`timescale 1ps/1ps

module cal_solve_bench;

    localparam int RUNS = 24;
    localparam int TARGETS = 8;
    localparam int RESTARTED_RUN = 5;
    localparam int DONE_LIMIT = 1000;

    logic                  ck1 = 1'b0;
    logic                  rst_n = 1'b0;
    logic                  start = 1'b0;
    logic [7:0]            slope = '0;
    logic [7:0][6:0]       trims = '0;
    logic [7:0][6:0]       swapped_trims = '0;
    logic [7:0][13:0]      bases;
    logic [7:0][1:0][15:0] reciprocals;
    logic [7:0][1:0]       floored;
    logic                  done;
    logic [7:0][6:0]       targets = '0;
    logic [7:0][6:0]       codes;
    logic [7:0]            clamped;

    always #500 ck1 = ~ck1;

    cal_solve solver (
        .ck1           (ck1),
        .rst_n         (rst_n),
        .start         (start),
        .slope         (slope),
        .trims         (trims),
        .swapped_trims (swapped_trims),
        .bases         (bases),
        .reciprocals   (reciprocals),
        .floored       (floored),
        .done          (done)
    );

    for (genvar i = 0; i < 8; i++) begin : slicers
        cal_code arithmetic (
            .ck1         (ck1),
            .rst_n       (rst_n),
            .target      (targets[i]),
            .base        (bases[i]),
            .reciprocals (reciprocals[i]),
            .floored     (floored[i]),
            .code        (codes[i]),
            .clamped     (clamped[i])
        );
    end

    // extreme trim pairs of the first runs, one a slicer
    logic [7:0][6:0] extreme_trims = {-7'sd1, 7'sd0, 7'sd63, 7'sd0, -7'sd63, 7'sd63, -7'sd63, 7'sd63};
    logic [7:0][6:0] extreme_swapped = {7'sd1, -7'sd63, 7'sd0, 7'sd0, -7'sd63, 7'sd63, 7'sd63, -7'sd63};

    int seed = 20261;
    int cycles;

    function automatic int drawn(input int span);
        return int'($unsigned($random(seed)) % span);
    endfunction

    task automatic pulse_start();
        @(negedge ck1) start = 1'b1;
        @(negedge ck1) start = 1'b0;
    endtask

    task automatic draw_trims(input int run);
        for (int i = 0; i < 8; i++) begin
            if (run < 4) begin
                trims[i] = extreme_trims[i];
                swapped_trims[i] = extreme_swapped[i];
            end else begin
                trims[i] = 7'(drawn(127) - 63);
                swapped_trims[i] = 7'(drawn(127) - 63);
            end
        end
    endtask

    initial begin
        repeat (3) @(posedge ck1);
        #100 rst_n = 1'b1;

        for (int run = 0; run < RUNS; run++) begin
            case (run)
                0, 4: slope = 8'd0;
                1, 5: slope = 8'd255;
                2: slope = 8'd16;
                3: slope = 8'd128;
                default: slope = 8'(drawn(256));
            endcase
            draw_trims(run);

            // a start in the middle of a solve begins it again with the trims of that moment
            if (run == RESTARTED_RUN) begin
                pulse_start();
                repeat (100) @(negedge ck1);
                draw_trims(run);
                $display("restarted_done = %0d", done);
            end

            pulse_start();
            cycles = 0;
            while (!done && cycles < DONE_LIMIT) begin
                @(negedge ck1);
                cycles++;
            end
            if (run == 0)
                $display("solve_cycles = %0d", cycles);

            for (int t = 0; t < TARGETS; t++) begin
                for (int i = 0; i < 8; i++) begin
                    case (t)
                        0: targets[i] = 7'd63;
                        1: targets[i] = -7'sd63;
                        2: targets[i] = '0;
                        default: targets[i] = 7'(drawn(127) - 63);
                    endcase
                end
                repeat (2) @(negedge ck1);
                for (int i = 0; i < 8; i++)
                    $display("code %0d %0d %0d %0d %0d %0d", $signed(trims[i]), $signed(swapped_trims[i]), slope,
                             $signed(targets[i]), $signed(codes[i]), clamped[i]);
            end
        end
        $finish;
    end

endmodule
