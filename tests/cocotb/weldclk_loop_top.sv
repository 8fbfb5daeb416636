// ----------------------------------------------------------------------------
// weldclk_loop_top.sv  tracking logic with model-driven divider edges
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module weldclk_loop_top (
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,

    input  logic        early,
    input  logic        fire,
    input  logic [1:0]  edge_count,
    input  logic [15:0] edge0_ps,
    input  logic [15:0] edge1_ps,
    input  logic [15:0] edge2_ps,

    output logic        clk,
    output logic [31:0] outputs
);

    // ------------------------------------------------------------------------
    // Reference clock
    // ------------------------------------------------------------------------
    initial clk = 1'b0;
    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // Divider edges
    // ------------------------------------------------------------------------
    // Each change of fire schedules the period's div_out edges, in ps after
    // the change. A pulse is 500 ps wide.
    logic div_out = 1'b0;

    task automatic pulse(input logic [15:0] delay_ps);
        #(delay_ps * 1ps);
        div_out = 1'b1;
        #0.5 div_out = 1'b0;
    endtask

    always @(fire) begin
        if (edge_count > 2'd0) fork pulse(edge0_ps); join_none
        if (edge_count > 2'd1) fork pulse(edge1_ps); join_none
        if (edge_count > 2'd2) fork pulse(edge2_ps); join_none
    end

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------
    logic        pready;
    logic        pslverr;
    logic        bias_en;
    logic        settle;
    logic        boost;
    logic [2:0]  trim;
    logic [6:0]  band_sel;
    logic [5:0]  fine;
    logic [2:0]  sub;
    logic        inj_en;
    logic [1:0]  pw;
    logic [4:0]  ratio;
    logic        lock;
    logic        lol;
    logic        cal_fail;
    logic [2:0]  state;

    weldclk_ctrl dut (.*);

    // One word per cycle for the bench: state, flags, trim, band and code
    assign outputs = {2'd0, settle, ratio, dut.parked, bias_en, state, cal_fail, lol, lock, inj_en,
                      trim, dut.band, fine, sub};

endmodule
