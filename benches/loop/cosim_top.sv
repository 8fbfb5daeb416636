// ----------------------------------------------------------------------------
// cosim_top.sv  tracking logic with start-up writes for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// The settling-run top may include preset.svh ahead of this file.
`ifndef PRESET_CODE
`include "preset.svh"
`endif

`ifndef BIAS_WAIT_CYCLES
`define BIAS_WAIT_CYCLES 100
`endif

// The deck starts from an operating point with the bias and its filter settled,
// so the filter's wait is left out unless preset.svh asks for it.
`ifndef SETTLE_WAIT_CYCLES
`define SETTLE_WAIT_CYCLES 0
`endif

`ifndef LOCK_SHIFT
`define LOCK_SHIFT 4
`endif

`ifndef BOOT_PERIOD_PS
`define BOOT_PERIOD_PS 100
`endif

// Output bits, LSB first
//   out[0]       bias_en
//   out[3:1]     trim     t0..t2
//   out[10:4]    band_sel b0..b6
//   out[16:11]   fine     d0..d5
//   out[19:17]   sub      s0..s2
//   out[20]      inj_en
//   out[22:21]   pw       pw0 pw1
//   out[27:23]   ratio    r0..r4
//   out[28]      lock
//   out[29]      lol
//   out[30]      settle
//   out[31]      boost

module weldclk_cosim (
    input  logic [2:0]  in,
    output logic [31:0] out
);

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    logic ref_clk;
    logic early;
    logic div_out;
    logic clk;

    assign ref_clk = in[0];
    assign early   = in[1];
    assign div_out = in[2];

    // ------------------------------------------------------------------------
    // Logic under test
    // ------------------------------------------------------------------------
    logic        rst_n;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [4:0]  paddr   = 5'd0;
    logic [31:0] pwdata  = 32'd0;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        bias_en;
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
    logic        settle;
    logic        boost;

    weldclk_ctrl #(
        .BIAS_WAIT_CYCLES   (`BIAS_WAIT_CYCLES),
        .SETTLE_WAIT_CYCLES (`SETTLE_WAIT_CYCLES)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .pslverr  (pslverr),
        .early    (early),
        .div_out  (div_out),
        .bias_en  (bias_en),
        .settle   (settle),
        .boost    (boost),
        .trim     (trim),
        .band_sel (band_sel),
        .fine     (fine),
        .sub      (sub),
        .inj_en   (inj_en),
        .pw       (pw),
        .ratio    (ratio),
        .lock     (lock),
        .lol      (lol),
        .cal_fail (cal_fail),
        .state    (state)
    );

    // ------------------------------------------------------------------------
    // Clock and outputs
    // ------------------------------------------------------------------------
    // Reset and the start-up writes run on a fast clock of their own before the
    // first reference edge, and the preset codes are driven until tracking begins.
    // The held word is what the logic itself drives once it tracks, injection on,
    // but with settle high. The outputs go out XORed with it: the deck inverts
    // those bits back, so the bridges' zeros at the operating point already give
    // the preset codes. settle stays high until tracking begins because the ring's
    // start kicks the filtered gate line, which would hold the kick for tens of us.
    localparam logic [6:0]  PRESET_THERMOMETER = 7'h7F << `PRESET_BAND;
    localparam logic [31:0] PRESET_OUT = {1'b0, 1'b1, 1'b0, 1'b0, 5'(`RATIO), 2'(`PW), 1'b1,
                                          3'(`PRESET_CODE % 8), 6'(`PRESET_CODE / 8),
                                          PRESET_THERMOMETER, 3'(`PRESET_TRIM), 1'b1};

    logic boot_clk = 1'b0;
    logic booting  = 1'b1;
    logic tracking = 1'b0;

    always #(`BOOT_PERIOD_PS / 2) if (booting) boot_clk = ~boot_clk;
    always @(posedge inj_en) tracking = 1'b1;

    assign clk = booting ? boot_clk : ref_clk;
    assign out = (tracking ? {boost, settle, lol, lock, ratio, pw, inj_en, sub, fine, band_sel, trim, bias_en} : PRESET_OUT)
                 ^ PRESET_OUT;

    // ------------------------------------------------------------------------
    // Start-up writes
    // ------------------------------------------------------------------------
    localparam logic [31:0] CODES_WORD = {13'd0, 3'(`PRESET_TRIM), 1'b0, 3'(`PRESET_BAND),
                                          3'd0, 9'(`PRESET_CODE)};
    localparam logic [31:0] CTRL_WORD  = {7'd0, 3'(`LOCK_SHIFT), 2'(`TRACK_SHIFT), 2'd0, 2'(`PW),
                                          3'd0, 5'(`RATIO), 4'd0, 4'b1111};

    task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge clk);
        penable = 1'b1;
        @(negedge clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    // Pull rst_n low 1 ps after time 0. A variable initialiser makes no
    // falling edge, and the flops would stay unknown until the first clock.
    logic reset_applied = 1'b0;

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        reset_applied = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        apb_write(5'h08, CODES_WORD);
        apb_write(5'h00, CTRL_WORD);
        booting = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    // Columns: time in ps, code, band, early decision taken at this edge,
    // lock, and the running count of missed div_out edges.
    integer     trace;
    integer     misses = 0;
    logic [8:0] code;

    assign code = {fine, sub};

    initial trace = $fopen("ctrl_trace.txt", "w");

    always @(posedge ref_clk) begin
        if (reset_applied) begin
            if (dut.miss) misses <= misses + 1;
            $fstrobe(trace, "%0t %0d %0d %0d %0d %0d", $time, code, dut.band,
                     dut.early_sample, lock, misses);
        end
    end

    // Flush every cycle because ngspice can end the run without closing Icarus.
    always @(negedge ref_clk) $fflush(trace);

endmodule
