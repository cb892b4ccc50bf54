`timescale 1ps/1ps

module rx_regs (
    input  logic            ck1,
    input  logic            rst_n,
    input  logic            psel,
    input  logic            penable,
    input  logic            pwrite,
    input  logic [7:0]      paddr,
    input  logic [31:0]     pwdata,
    output logic [31:0]     prdata,
    output logic            pready,
    output logic            pslverr,
    output logic [2:0]      peaking,
    output logic            rate,
    output logic [5:0]      ratio,
    output logic [8:0]      override,
    output logic [3:0]      bias_override,
    output logic [7:0][6:0] slicer_override,
    output logic            peaking_written,
    output logic            rate_written,
    output logic            ratio_written,
    output logic            confirm_written,
    output logic            errors_cleared,
    input  logic [3:0]      bias_code,
    input  logic [5:0]      level,
    input  logic [7:0][6:0] codes,
    input  logic [7:0][6:0] trims,
    input  logic            ready,
    input  logic            lock,
    input  logic [2:0]      step,
    input  logic            train_failed,
    input  logic [2:0]      failed_step,
    input  logic            waiting,
    input  logic            confirmed,
    input  logic            flag,
    input  logic [2:0]      limits,
    input  logic [15:0]     errors
);

    localparam logic [7:0] PEAKING = 8'h00;
    localparam logic [7:0] RATE = 8'h04;
    localparam logic [7:0] CLOCK_STABLE = 8'h08;
    localparam logic [7:0] RATIO = 8'h0C;
    localparam logic [7:0] OVERRIDE = 8'h10;
    localparam logic [7:0] BIAS_OVERRIDE = 8'h14;
    localparam logic [7:0] STATUS = 8'h18;
    localparam logic [7:0] FLAG = 8'h1C;
    localparam logic [7:0] BIAS_CODE = 8'h20;
    localparam logic [7:0] LEVEL = 8'h24;
    localparam logic [7:0] PRBS_ERRORS = 8'h28;
    localparam logic [2:0] SLICER_OVERRIDE = 3'd2;
    localparam logic [2:0] CODE = 3'd3;
    localparam logic [2:0] TRIM = 3'd4;
    localparam logic [5:0] RATIO_DEFAULT = 6'd43;
    localparam logic [6:0] PLUS_ZERO = 7'h40;

    logic       access;
    logic       aligned;
    logic       known;
    logic       writable;
    logic       in_range;
    logic       write;
    logic [2:0] block;
    logic [2:0] slicer;
    logic       pending;
    logic [7:0] written_address;
    logic [8:0] written_data;

    assign access = psel && penable;
    assign aligned = paddr[1:0] == 2'b00;
    assign block = paddr[7:5];
    assign slicer = paddr[4:2];

    // address decode
    always_comb begin
        known = aligned;
        writable = 1'b0;
        in_range = 1'b0;
        prdata = '0;
        if (block == SLICER_OVERRIDE) begin
            prdata = {25'd0, slicer_override[slicer]};
            writable = 1'b1;
            in_range = pwdata < 32'd128;
        end else if (block == CODE) begin
            prdata = {25'd0, codes[slicer]};
        end else if (block == TRIM) begin
            prdata = {25'd0, trims[slicer]};
        end else begin
            case (paddr)
                PEAKING: begin
                    prdata = {29'd0, peaking};
                    writable = 1'b1;
                    in_range = pwdata < 32'd8;
                end
                RATE: begin
                    prdata = {31'd0, rate};
                    writable = 1'b1;
                    in_range = pwdata < 32'd2;
                end
                CLOCK_STABLE: begin
                    prdata = {30'd0, confirmed, waiting};
                    writable = 1'b1;
                    in_range = pwdata == 32'd1;
                end
                RATIO: begin
                    prdata = {26'd0, ratio};
                    writable = 1'b1;
                    in_range = pwdata >= 32'd22 && pwdata < 32'd64;
                end
                OVERRIDE: begin
                    prdata = {23'd0, override};
                    writable = 1'b1;
                    in_range = pwdata < 32'd512;
                end
                BIAS_OVERRIDE: begin
                    prdata = {28'd0, bias_override};
                    writable = 1'b1;
                    in_range = pwdata < 32'd16;
                end
                STATUS: prdata = {21'd0, failed_step, 1'b0, step, 1'b0, lock, train_failed, ready};
                FLAG: prdata = {28'd0, limits, flag};
                BIAS_CODE: prdata = {28'd0, bias_code};
                LEVEL: prdata = {26'd0, level};
                PRBS_ERRORS: begin
                    prdata = {16'd0, errors};
                    writable = 1'b1;
                    in_range = pwdata == 32'd0;
                end
                default: known = 1'b0;
            endcase
        end
        if (!known || !psel)
            prdata = '0;
    end

    assign pready = 1'b1;
    assign pslverr = access && (!known || (pwrite && !(writable && in_range)));
    assign write = access && pwrite && known && writable && in_range;

    // an accepted write lands a cycle after its access
    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            pending         <= 1'b0;
            written_address <= '0;
            written_data    <= '0;
        end else begin
            pending <= write;
            if (write) begin
                written_address <= paddr;
                written_data    <= pwdata[8:0];
            end
        end
    end

    assign peaking_written = pending && written_address == PEAKING;
    assign rate_written = pending && written_address == RATE;
    assign ratio_written = pending && written_address == RATIO;
    assign confirm_written = pending && written_address == CLOCK_STABLE;
    assign errors_cleared = pending && written_address == PRBS_ERRORS;

    always_ff @(posedge ck1 or negedge rst_n) begin
        if (!rst_n) begin
            peaking         <= '0;
            rate            <= 1'b0;
            ratio           <= RATIO_DEFAULT;
            override        <= '0;
            bias_override   <= '0;
            slicer_override <= {8{PLUS_ZERO}};
        end else if (pending) begin
            if (written_address[7:5] == SLICER_OVERRIDE) begin
                slicer_override[written_address[4:2]] <= written_data[6:0];
            end else begin
                case (written_address)
                    PEAKING:       peaking <= written_data[2:0];
                    RATE:          rate <= written_data[0];
                    RATIO:         ratio <= written_data[5:0];
                    OVERRIDE:      override <= written_data;
                    BIAS_OVERRIDE: bias_override <= written_data[3:0];
                    default: ;
                endcase
            end
        end
    end

endmodule
