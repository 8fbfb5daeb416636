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

`ifndef SETTLE_RELEASE_PS
`define SETTLE_RELEASE_PS 20000
`endif

`ifndef COUNT_GATE_PS
`define COUNT_GATE_PS 15000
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
    logic        counting = 1'b1;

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
        .div_out  (div_out & counting),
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

    logic boot_clk    = 1'b0;
    logic booting     = 1'b1;
    logic tracking    = 1'b0;
    logic held_settle = 1'b1;

    logic [31:0] held_word;

    always #(`BOOT_PERIOD_PS / 2) if (booting) boot_clk = ~boot_clk;

`ifdef LOADED
    // A loaded start tracks from the first reference edge. The held word lets settle
    // fall at the time the fixed-code decks release it, so that the aim run sees the
    // ring at the same current source setting as the tracking run.
    always @(posedge ref_clk) tracking = 1'b1;
    initial #(`SETTLE_RELEASE_PS) held_settle = 1'b0;
`else
    always @(posedge inj_en) tracking = 1'b1;
`endif

    assign held_word = {PRESET_OUT[31], held_settle, PRESET_OUT[29:0]};
    assign clk       = booting ? boot_clk : ref_clk;
    assign out       = (tracking ? {boost, settle, lol, lock, ratio, pw, inj_en, sub, fine, band_sel, trim, bias_en}
                                 : held_word) ^ PRESET_OUT;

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
`ifdef LOADED
        #1 load_state();
`endif
    end

    // ------------------------------------------------------------------------
    // Loaded start
    // ------------------------------------------------------------------------
`ifdef LOADED
    // Each register takes the settling run's value by force and release, which leaves
    // it holding that value until the logic next assigns it.
    `define DEPOSIT(name, value) begin force dut.name = value; release dut.name; end

    task automatic load_state;
        `DEPOSIT(state,         3'(`LOAD_STATE))
        `DEPOSIT(bias_en,       1'(`LOAD_BIAS_EN))
        `DEPOSIT(settle,        1'(`LOAD_SETTLE))
        `DEPOSIT(boost,         1'(`LOAD_BOOST))
        `DEPOSIT(inj_en,        1'(`LOAD_INJ_EN))
        `DEPOSIT(lock,          1'(`LOAD_LOCK))
        `DEPOSIT(lol,           1'(`LOAD_LOL))
        `DEPOSIT(trim,          3'(`LOAD_TRIM))
        `DEPOSIT(band,          3'(`LOAD_BAND))
        `DEPOSIT(band_sel,      7'(`LOAD_BAND_SEL))
        `DEPOSIT(code,          9'(`LOAD_CODE))
        `DEPOSIT(accumulator,   13'(`LOAD_ACCUMULATOR))
        `DEPOSIT(residue,       4'(`LOAD_RESIDUE))
        `DEPOSIT(dither_code,   9'(`LOAD_DITHER_CODE))
        `DEPOSIT(early_sample,  1'(`LOAD_EARLY_SAMPLE))
        `DEPOSIT(early_last,    1'(`LOAD_EARLY_LAST))
        `DEPOSIT(equal_run,     9'(`LOAD_EQUAL_RUN))
        `DEPOSIT(run_moved,     10'(`LOAD_RUN_MOVED))
        `DEPOSIT(relearn,       1'(`LOAD_RELEARN))
        `DEPOSIT(relearn_down,  1'(`LOAD_RELEARN_DOWN))
        `DEPOSIT(blank,         7'(`LOAD_BLANK))
        `DEPOSIT(lock_count,    8'(`LOAD_LOCK_COUNT))
        `DEPOSIT(lock_base,     9'(`LOAD_LOCK_BASE))
        `DEPOSIT(swing_end,     13'(`LOAD_SWING_END))
        `DEPOSIT(swing_seen,    1'(`LOAD_SWING_SEEN))
        `DEPOSIT(track_cycle,   7'(`LOAD_TRACK_CYCLE))
        `DEPOSIT(track_edges,   8'(`LOAD_TRACK_EDGES))
        `DEPOSIT(lock_seen,     1'(`LOAD_LOCK_SEEN))
        `DEPOSIT(parked,        1'(`LOAD_PARKED))
        `DEPOSIT(hold_samples,  6'(`LOAD_HOLD_SAMPLES))
        `DEPOSIT(hold_sum,      15'(`LOAD_HOLD_SUM))
        `DEPOSIT(recheck_count, 16'(`LOAD_RECHECK_COUNT))
        `DEPOSIT(travel_base,   18'(`LOAD_TRAVEL_BASE))

        // The divider's count restarts here, so the two edge counts before the first one
        // taken from this run are set to read one edge each. div_out is counted from
        // COUNT_GATE_PS after the first reference edge, when it is low, because the
        // divider's free-running phase before the first pulse is arbitrary.
        `DEPOSIT(gray_sample,   4'b1000)
        `DEPOSIT(count_last,    4'd14)
        counting = 1'b0;
        @(posedge ref_clk) #(`COUNT_GATE_PS) counting = 1'b1;
    endtask
`endif

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    // Columns: time in ps, DAC code, band, early decision taken at this edge,
    // lock, the running count of missed div_out edges, and the accumulator.
    integer     trace;
    integer     state_file;
    integer     misses = 0;
    logic [8:0] code;

    assign code = {fine, sub};

    initial trace      = $fopen("ctrl_trace.txt", "w");
    initial state_file = $fopen("ctrl_state.txt", "w");

    always @(posedge ref_clk) begin
        if (reset_applied) begin
            if (dut.miss) misses <= misses + 1;
            $fstrobe(trace, "%0t %0d %0d %0d %0d %0d %0d", $time, code, dut.band,
                     dut.early_sample, lock, misses, dut.accumulator);
        end
    end

    // State dump
    // One line a cycle, taken after the falling edge's samples, holds what a loaded
    // start deposits. A line is complete once the next rising edge has flushed it.
    always @(negedge ref_clk) begin
        if (reset_applied)
            $fstrobe(state_file, {"time=%0t state=%0d bias_en=%0d settle=%0d boost=%0d inj_en=%0d lock=%0d ",
                                  "lol=%0d trim=%0d band=%0d band_sel=%0d code=%0d accumulator=%0d ",
                                  "residue=%0d dither_code=%0d early_sample=%0d early_last=%0d ",
                                  "equal_run=%0d run_moved=%0d relearn=%0d relearn_down=%0d blank=%0d ",
                                  "lock_count=%0d lock_base=%0d swing_end=%0d swing_seen=%0d ",
                                  "track_cycle=%0d track_edges=%0d lock_seen=%0d parked=%0d ",
                                  "hold_samples=%0d hold_sum=%0d recheck_count=%0d travel_base=%0d"},
                     $time, dut.state, dut.bias_en, dut.settle, dut.boost, dut.inj_en, dut.lock,
                     dut.lol, dut.trim, dut.band, dut.band_sel, dut.code, dut.accumulator,
                     dut.residue, dut.dither_code, dut.early_sample, dut.early_last,
                     dut.equal_run, dut.run_moved, dut.relearn, dut.relearn_down, dut.blank,
                     dut.lock_count, dut.lock_base, dut.swing_end, dut.swing_seen,
                     dut.track_cycle, dut.track_edges, dut.lock_seen, dut.parked,
                     dut.hold_samples, dut.hold_sum, dut.recheck_count, dut.travel_base);
    end

    // Flush every cycle because ngspice can end the run without closing Icarus.
    always @(negedge ref_clk) $fflush(trace);
    always @(posedge ref_clk) $fflush(state_file);

endmodule
