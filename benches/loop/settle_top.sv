// ----------------------------------------------------------------------------
// settle_top.sv  logic and behavioural divider for the settling run
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

`include "preset.svh"

`ifndef DIVIDER_DELAY_PS
`define DIVIDER_DELAY_PS 80
`endif
`ifndef DIVIDER_START
`define DIVIDER_START 0
`endif
`ifndef DIVIDER_RELOAD_PS
`define DIVIDER_RELOAD_PS 400
`endif

// in:  ref, early, ring tap, injection pulse (bit 0 first)
// out: the logic's bits 0 to 30 as in weldclk_cosim, then div_out at bit 31.
// boost (bit 31 of weldclk_cosim) is left out: Icarus under d_cosim stops
// advancing when bit 30 or 31 of a vector wider than 32 bits changes, and the
// settling run starts after the bias wait, with boost low.
module weldclk_settle (
    input  logic [3:0]  in,
    output logic [31:0] out
);

    logic        div_out;
    logic [31:0] control;
    logic [4:0]  ratio;

    // The control word leaves XORed with the held word for the bridges, so the ratio
    // is taken inside.
    assign ratio = logic_side.ratio;

    weldclk_cosim logic_side (
        .in  ({div_out, in[1], in[0]}),
        .out (control)
    );

    divider_model #(
        .CLK_TO_OUT_PS   (`DIVIDER_DELAY_PS),
        .RELOAD_AFTER_PS (`DIVIDER_RELOAD_PS),
        .START_COUNT     (`DIVIDER_START)
    ) divider (
        .clk     (in[2]),
        .load    (in[3]),
        .ratio   (ratio),
        .div_out (div_out)
    );

    assign out = {div_out, control[30:0]};

endmodule
