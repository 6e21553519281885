`timescale 1ns / 1ps

module ldo_dc #(
    parameter real STEP_HIGH_MV = 1.2,
    parameter real STEP_LOW_MV  = 1.2
) (
    input  logic       range_high,
    input  logic [4:0] tap,
    input  real        error_high_mv,
    input  real        error_low_mv,
    output real        vset,
    output real        vout
);

    localparam int NOMINAL = 16;

    real step_mv;
    real error_mv;

    // a position up the string raises FB's share of VOUT, so VOUT falls by one step
    always @* begin
        vset     = range_high ? 1.2 : 1.0;
        step_mv  = range_high ? STEP_HIGH_MV : STEP_LOW_MV;
        error_mv = range_high ? error_high_mv : error_low_mv;
        vout     = vset + 1e-3 * (error_mv - step_mv * (int'(tap) - NOMINAL));
    end

endmodule
