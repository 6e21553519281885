`timescale 1ns / 1ps

module trim (
    input  logic       trim_clk,
    input  logic       trim_rst_n,
    input  logic       trim_data,
    input  logic       trim_load,
    input  logic       range_high,
    output logic [4:0] tap
);

    // start bit 0, the 1.2 V and 1.0 V codes in two's complement, odd check bit
    localparam int FRAME_BITS = 12;

    logic [FRAME_BITS-1:0] frame;
    logic [3:0]            count;
    logic [4:0]            code_high;
    logic [4:0]            code_low;
    logic                  locked;
    logic                  frame_good;

    // twelve equal bits, as from a stuck data line, fail the odd check
    assign frame_good = (count == FRAME_BITS) && !frame[11] && (^frame);

    // shift register and bit count
    always_ff @(posedge trim_clk or negedge trim_rst_n) begin
        if (!trim_rst_n) begin
            frame <= '0;
            count <= '0;
        end else if (trim_load) begin
            count <= '0;
        end else begin
            frame <= {frame[FRAME_BITS-2:0], trim_data};
            if (count != 4'hf)
                count <= count + 4'd1;
        end
    end

    // write-once codes; a rejected frame leaves the lock open for another try
    always_ff @(posedge trim_clk or negedge trim_rst_n) begin
        if (!trim_rst_n) begin
            code_high <= '0;
            code_low  <= '0;
            locked    <= 1'b0;
        end else if (trim_load && frame_good && !locked) begin
            code_high <= frame[10:6];
            code_low  <= frame[5:1];
            locked    <= 1'b1;
        end
    end

    // offset binary to the ladder: a cleared code is position 16, the nominal tap
    assign tap = range_high ? {~code_high[4], code_high[3:0]} : {~code_low[4], code_low[3:0]};

endmodule
