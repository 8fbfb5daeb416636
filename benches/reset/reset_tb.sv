// ----------------------------------------------------------------------------
// reset_tb.sv  unknown-output check of the logic after reset
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Inputs and outputs
    // ------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:0]  paddr = 5'd0;
    logic [31:0] pwdata = 32'd0;
    logic        early = 1'b0;
    logic        div_out = 1'b0;

    logic [31:0] prdata;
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

    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown check
    // ------------------------------------------------------------------------
    localparam int OUTPUTS = 17;

    bit    unknown [OUTPUTS];
    string names   [OUTPUTS] = '{"prdata", "pready", "pslverr", "bias_en", "settle", "boost", "trim",
                                 "band_sel", "fine", "sub", "inj_en", "pw", "ratio", "lock",
                                 "lol", "cal_fail", "state"};

    task automatic check_outputs(input string when);
        logic flags [OUTPUTS];
        flags = '{^prdata, pready, pslverr, bias_en, settle, boost, ^trim, ^band_sel, ^fine, ^sub,
                  inj_en, ^pw, ^ratio, lock, lol, cal_fail, ^state};
        for (int i = 0; i < OUTPUTS; i++) begin
            if (flags[i] === 1'bx || flags[i] === 1'bz) begin
                if (!unknown[i]) $display("unknown %s %s", names[i], when);
                unknown[i] = 1'b1;
            end
        end
    endtask

    task automatic reset_and_check(input string inputs);
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 check_outputs({"in reset, ", inputs});
        @(negedge clk) rst_n = 1'b1;
        #1 check_outputs({"after release, ", inputs});
        repeat (5) @(posedge clk);
        #1 check_outputs({"5 clocks after release, ", inputs});
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int count;

    initial begin
        reset_and_check("inputs driven");

        early   = 1'bx;
        div_out = 1'bx;
        reset_and_check("early and div_out unknown");

        count = 0;
        for (int i = 0; i < OUTPUTS; i++)
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
