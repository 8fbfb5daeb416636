// ----------------------------------------------------------------------------
// weldclk_ctrl_tb.sv  directed self-check of the tracking logic
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module weldclk_ctrl_tb;

    // ------------------------------------------------------------------------
    // Stimulus signals
    // ------------------------------------------------------------------------
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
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

    logic [8:0]  code;
    assign code = {fine, sub};

    weldclk_ctrl dut (.*);

    always #10 clk = ~clk;

    // ------------------------------------------------------------------------
    // Divider model
    // ------------------------------------------------------------------------
    // One div_out pulse 2 ns after every rising reference edge, as in lock.
    int skip_edges  = 0;
    int extra_edges = 0;

    always @(posedge clk) begin
        #2;
        if (skip_edges > 0) begin
            skip_edges--;
        end else begin
            div_out = 1'b1;
            #2 div_out = 1'b0;
            if (extra_edges > 0) begin
                extra_edges--;
                #2 div_out = 1'b1;
                #2 div_out = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int failures = 0;
    int cases    = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0t: %s", $time, what);
        end
    endtask

    task automatic begin_case(input string name);
        cases++;
        $display("case %0d: %s", cases, name);
    endtask

    // ------------------------------------------------------------------------
    // APB master
    // ------------------------------------------------------------------------
    task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
        @(posedge clk) #1;
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(posedge clk) #1;
        penable = 1'b1;
        @(posedge clk) #1;
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [4:0] address, output logic [31:0] data,
                            output logic error);
        @(posedge clk) #1;
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(posedge clk) #1;
        penable = 1'b1;
        #1 data = prdata; error = pslverr;
        @(posedge clk) #1;
        psel = 1'b0; penable = 1'b0;
    endtask

    function automatic logic [31:0] ctrl_word(input bit en, input bit start, input bit preset,
                                              input bit inject, input logic [4:0] n,
                                              input logic [1:0] width, input logic [1:0] shift);
        return {10'd0, shift, 2'd0, width, 3'd0, n, 4'd0, inject, preset, start, en};
    endfunction

    function automatic logic [31:0] codes_word(input logic [2:0] t, input logic [2:0] b,
                                               input logic [8:0] c);
        return {13'd0, t, 1'b0, b, 3'd0, c};
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic preset_start(input logic [2:0] t, input logic [2:0] b,
                                input logic [8:0] c, input logic [1:0] shift);
        apb_write(5'h08, codes_word(t, b, c));
        apb_write(5'h00, ctrl_word(1, 1, 1, 1, 5'd12, 2'd1, shift));
        wait (state == 3'd2);
        #1;
    endtask

    function automatic logic [6:0] thermometer(input int level);
        for (int i = 0; i < 7; i++)
            thermometer[i] = (i >= level);
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    logic [31:0] data;
    logic        error;
    int          wait_cycles;
    int          lock_cycle;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        cycles(3);
        rst_n = 1'b1;
        cycles(2);

        // reset values and decode
        begin_case("reset values, ID and address errors");
        apb_read(5'h10, data, error);
        check(data == 32'h5743_4B01 && !error, "ID value");
        apb_read(5'h00, data, error);
        check(data == ctrl_word(0, 0, 0, 0, 5'd16, 2'd0, 2'd1), "CTRL reset value");
        apb_read(5'h08, data, error);
        check(data == codes_word(3'd4, 3'd4, 9'd126), "CODES reset value");
        apb_read(5'h0C, data, error);
        check(data == 32'h0000_0A20, "LOCKCFG reset value");
        apb_read(5'h14, data, error);
        check(error, "pslverr beyond ID");
        apb_read(5'h02, data, error);
        check(error, "pslverr on an unaligned offset");
        check(!bias_en && !inj_en && state == 3'd0, "idle after reset");

        // ratio refusal
        begin_case("ratio outside 8 to 16 refused");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd20, 2'd0, 2'd1));
        check(ratio == 5'd16 && cal_fail, "ratio 20 kept 16 and set cal_fail");
        apb_write(5'h04, 32'h4);
        check(!cal_fail, "cal_fail cleared by writing 1");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd7, 2'd0, 2'd1));
        check(ratio == 5'd16 && cal_fail, "ratio 7 refused");
        apb_write(5'h00, ctrl_word(1, 1, 1, 0, 5'd31, 2'd0, 2'd1));
        check(state == 3'd0 && !bias_en, "start with a refused ratio ignored");
        apb_write(5'h04, 32'h4);
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd8, 2'd0, 2'd1));
        check(ratio == 5'd8 && !cal_fail, "ratio 8 accepted");

        // cold start is not built
        begin_case("start without preset ends in FAIL");
        apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd12, 2'd0, 2'd1));
        cycles(2);
        check(state == 3'd7 && cal_fail && !bias_en && !inj_en, "FAIL with cal_fail set");
        apb_write(5'h04, 32'h4);
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd12, 2'd0, 2'd1));
        check(state == 3'd0, "en = 0 returns to idle");

        // preset start and bias wait
        begin_case("preset start, bias wait and injection on");
        apb_write(5'h08, codes_word(3'd3, 3'd5, 9'd300));
        apb_write(5'h00, ctrl_word(1, 1, 1, 1, 5'd12, 2'd2, 2'd1));
        check(bias_en && !inj_en && state == 3'd1, "settling with bias on");
        check(trim == 3'd3 && band_sel == thermometer(5) && code == 9'd300, "preset codes loaded");
        check(pw == 2'd2 && ratio == 5'd12, "pw and ratio outputs");
        wait_cycles = 0;
        while (state == 3'd1) begin
            cycles(1);
            wait_cycles++;
        end
        check(wait_cycles >= 499 && wait_cycles <= 501, $sformatf("bias wait %0d cycles", wait_cycles));
        check(state == 3'd2 && inj_en, "tracking with injection on");

        // step direction and size
        begin_case("half-code steps, early steps down");
        early = 1'b1;
        cycles(2);
        data = code;
        cycles(20);
        check(code == data - 10, $sformatf("20 early decisions moved %0d to %0d", data, code));
        early = 1'b0;
        cycles(2);
        data = code;
        cycles(20);
        check(code == data + 10, $sformatf("20 late decisions moved %0d to %0d", data, code));

        // rounding with quarter steps
        begin_case("quarter steps round half up");
        preset_start(3'd3, 3'd5, 9'd300, 2'd2);
        early = 1'b1;
        @(negedge clk);
        @(posedge clk) #1;
        check(code == 9'd300, "299.75 rounds to 300");
        @(posedge clk) #1;
        check(code == 9'd300, "299.5 rounds to 300");
        @(posedge clk) #1;
        check(code == 9'd299, "299.25 rounds to 299");

        // miss
        begin_case("missing div_out edge steps up 8 codes");
        early = 1'b1;
        preset_start(3'd3, 3'd5, 9'd300, 2'd0);
        cycles(4);
        data = code;
        @(negedge clk);
        skip_edges = 1;
        cycles(4);
        check(code == data + 5, $sformatf("miss and 3 early decisions moved %0d to %0d", data, code));

        // lock on a dithering early
        begin_case("lock after lock_cycles, dropped by a miss");
        apb_write(5'h0C, 32'h0000_0A10);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        lock_cycle = -1;
        for (int i = 0; i < 40; i++) begin
            early = i[0];
            @(posedge clk) #1;
            if (lock && lock_cycle < 0) lock_cycle = i;
        end
        check(lock_cycle >= 15 && lock_cycle <= 18, $sformatf("lock after %0d cycles", lock_cycle));
        @(negedge clk);
        skip_edges = 1;
        cycles(3);
        check(!lock, "lock low after a miss");

        // double edge
        begin_case("two edges in one period restart the lock count");
        apb_write(5'h0C, 32'h0000_0A08);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        for (int i = 0; i < 16; i++) begin
            early = i[0];
            if (i == 4) extra_edges = 1;
            @(posedge clk) #1;
            if (i == 11) check(!lock, "no lock 7 cycles after a double edge");
        end
        check(lock, "lock 8 cycles after the double edge");

        // no toggle
        begin_case("no lock without a change of early in 16 decisions");
        apb_write(5'h0C, 32'h0000_0A14);
        preset_start(3'd3, 3'd5, 9'd300, 2'd3);
        early = 1'b0;
        cycles(40);
        check(!lock, "constant early never locks");

        // band hops
        begin_case("band hop up reloads by 260 codes");
        preset_start(3'd3, 3'd2, 9'd508, 2'd0);
        early = 1'b0;
        wait (band_sel == thermometer(3));
        #1;
        check(code == 9'd251, $sformatf("code %0d after the hop", code));

        begin_case("rails ignored for 64 decisions after a hop");
        skip_edges = 40;
        cycles(64);
        check(band_sel == thermometer(3) && code == 9'd511, "no second hop within 64 decisions");
        cycles(1);
        check(band_sel == thermometer(4), "second hop on the 65th decision");

        begin_case("band hop down reloads by 260 codes");
        early = 1'b1;
        preset_start(3'd3, 3'd2, 9'd3, 2'd0);
        wait (band_sel == thermometer(1));
        #1;
        check(code == 9'd260, $sformatf("code %0d after the hop", code));

        // rail with no band left
        begin_case("rail with no band left sets lol");
        apb_write(5'h0C, 32'h0000_0A04);
        preset_start(3'd3, 3'd7, 9'd505, 2'd0);
        early = 1'b0;
        cycles(10);
        check(lol && !lock && code == 9'd511 && band_sel == 7'd0, "lol at the top of band 7");
        apb_write(5'h04, 32'h2);
        cycles(1);
        check(lol, "lol set again while the rail persists");
        early = 1'b1;
        cycles(3);
        apb_write(5'h04, 32'h2);
        check(!lol, "lol cleared by writing 1");

        // ratio change restarts
        begin_case("ratio write while running restarts");
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd9, 2'd1, 2'd1));
        check(state == 3'd1 && !inj_en && bias_en && ratio == 5'd9, "back in the bias wait");
        check(code == 9'd505 && band_sel == 7'd0, "preset codes reloaded");

        // live readback
        begin_case("CODES reads the live values");
        apb_write(5'h08, codes_word(3'd1, 3'd1, 9'd17));
        apb_read(5'h08, data, error);
        check(data == codes_word(3'd3, 3'd7, 9'd505), "live codes, not the preset");
        apb_read(5'h04, data, error);
        check(data[6:4] == 3'd1, "STATUS state field");

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures != 0) $fatal(1, "self-check failed");
        $finish;
    end

    initial begin
        #2ms;
        $fatal(1, "time-out");
    end

endmodule
