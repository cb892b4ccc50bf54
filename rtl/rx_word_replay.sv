`timescale 1ps/1fs

// replays the demux outputs that the lane's transient recorded into rx_word, one change a line:
// the instant in ps, the bit of rx_word_cosim's inputs, and its new value
module rx_word_replay;

    // unknown until the first line, so rst_n low at 0 ps arrives as a falling edge and resets
    logic [25:0] inputs;
    logic [31:0] word;
    logic [16:0] flags;
    logic [15:0] error;
    logic        strobe;

    rx_word_cosim core (
        .inputs (inputs),
        .word   (word),
        .flags  (flags)
    );

    assign {strobe, error} = flags;

    string  events_path;
    string  trace_path;
    integer events;
    integer fields;
    real    instant;
    integer bit_index;
    integer value;

    initial begin
        if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("vcd=%s", trace_path))
            $fatal(1, "rx_word_replay needs +events=FILE and +vcd=FILE");
        events = $fopen(events_path, "r");
        if (events == 0)
            $fatal(1, "rx_word_replay cannot open %0s", events_path);
        $dumpfile(trace_path);
        $dumpvars(0, word, error, strobe);
        fields = $fscanf(events, "%f %d %d\n", instant, bit_index, value);
        while (fields == 3) begin
            if (bit_index < 0 || bit_index > 25 || value < 0 || value > 1)
                $fatal(1, "rx_word_replay read a bad line at %f ps", instant);
            if (instant > $realtime)
                #(instant - $realtime);
            inputs[bit_index] = value[0];
            fields = $fscanf(events, "%f %d %d\n", instant, bit_index, value);
        end
        if (!$feof(events))
            $fatal(1, "rx_word_replay stopped on an unreadable line");
        #1000;
        $finish;
    end

endmodule
