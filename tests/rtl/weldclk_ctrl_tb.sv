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

    logic [8:0]  code;
    logic [8:0]  dac;
    int          band;

    // the tracking code, and the DAC's input that dithers it in the fine gear
    assign code = dut.code;
    assign dac  = {fine, sub};

    always_comb begin
        band = 7;
        for (int i = 0; i < 7; i++)
            band -= band_sel[i];
    end

    weldclk_ctrl dut (.*);

    always #10 clk = ~clk;

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] TRACK  = 3'd2;
    localparam logic [2:0] TRIM   = 3'd3;
    localparam logic [2:0] BAND   = 3'd4;
    localparam logic [2:0] CODE   = 3'd5;
    localparam logic [2:0] OFFSET = 3'd6;
    localparam logic [2:0] FAIL   = 3'd7;

    int SLOPE_UP_RESET   [7] = '{22, 24, 27, 29, 84, 95, 110};
    int SLOPE_DOWN_RESET [7] = '{24, 26, 27, 31, 77, 91, 108};

    // ------------------------------------------------------------------------
    // Ring model
    // ------------------------------------------------------------------------
    // With ring_scale above 0 the ring's frequency over N fref is
    // ring_scale x 1.17^trim x band_gain[band] x (1 + fine_span code / 511)
    // x ring_push, with band steps of 1.10 to 1.14, moved by ring_temp as the
    // plan's ring (18 % faster at 125 C than at -40 C, code step and band ratio
    // 10 % and 2 % a band smaller). The divider runs free
    // while the injection is off. With the injection on it gives one edge a
    // period, and the phase error follows e' = 0.4 e + f / (N fref) - 1,
    // whose sign is early when model_early is set.
    real ring_scale    = 0.0;
    real fine_span     = 0.25;
    real ring_temp     = 27.0;
    real ring_push     = 1.0;
    real band_gain [8] = '{1.0, 1.1, 1.243, 1.3922, 1.5871, 1.7616, 1.973, 2.2295};
    real ring_phase    = 0.0;
    real ring_error    = 0.0;
    real search_peak   = 0.0;
    bit  model_early   = 1'b0;

    localparam real RING_TC = 1.0031e-3;     // ln 1.18 over 165 K
    localparam real BAND_TC = -1.329e-4;     // ln(1.307 / 1.396) / 3 over 165 K, a band
    localparam real SPAN_TC = -5.83e-4;      // (0.0442 / 0.0489 - 1) over 165 K

    function automatic real band_at(input int b, input real temp);
        return band_gain[b] * $exp(BAND_TC * (temp - 27.0) * (b - 4));
    endfunction

    function automatic real span_at(input real temp);
        return fine_span * (1.0 + SPAN_TC * (temp - 27.0));
    endfunction

    function automatic real ring_ratio(input int t, input int b, input int c);
        return ring_scale * (1.17 ** t) * band_at(b, ring_temp) * (1.0 + span_at(ring_temp) * c / 511.0) *
               $exp(RING_TC * (ring_temp - 27.0)) * ring_push;
    endfunction

    function automatic real landing(input int from_band, input int to_band, input int from_code,
                                    input real temp = 27.0);
        real ratio_now;
        ratio_now = band_at(from_band, temp) * (1.0 + span_at(temp) * from_code / 511.0) / band_at(to_band, temp);
        return (ratio_now - 1.0) * 511.0 / span_at(temp);
    endfunction

    // LOCKCFG.slope of this ring for a hop from band b: the landing's move from
    // -40 to 125 C over the code's travel at code 256, in 1/1024 code a code
    function automatic int ring_slope(input int b, input bit up);
        real moved;
        real step;
        real travel;
        if (up) moved = -(landing(b, b + 1, 511, 125.0) - landing(b, b + 1, 511, -40.0));
        else    moved = landing(b, b - 1, 0, 125.0) - landing(b, b - 1, 0, -40.0);
        step   = $ln((1.0 + span_at(42.5) * 257 / 511.0) / (1.0 + span_at(42.5) * 256 / 511.0));
        travel = -($ln(band_at(b, 125.0) * (1.0 + span_at(125.0) * 256 / 511.0) / band_at(b, -40.0) /
                       (1.0 + span_at(-40.0) * 256 / 511.0)) + RING_TC * 165.0) / step;
        return $rtoi(1024.0 * moved / travel + 0.5);
    endfunction

    // ------------------------------------------------------------------------
    // Divider model
    // ------------------------------------------------------------------------
    // Without the ring model, one div_out pulse 2 ns after every rising
    // reference edge, as in lock. Edges are skipped or added on request.
    int skip_edges  = 0;
    int extra_edges = 0;
    int pulses;
    real ratio_now;

    always @(posedge clk) begin
        #2;
        pulses = 1;
        if (ring_scale > 0.0) begin
            ratio_now = ring_ratio(trim, band, code);
            if (state == TRIM || state == BAND || state == CODE || state == OFFSET)
                if (ratio_now > search_peak) search_peak = ratio_now;
            if (!inj_en) begin
                pulses     = $rtoi($floor(ring_phase + ratio_now)) - $rtoi($floor(ring_phase));
                ring_phase = ring_phase + ratio_now;
                if (ring_phase > 1.0e6) ring_phase = ring_phase - 1.0e6;
            end else begin
                ring_error = 0.4 * ring_error + (ratio_now - 1.0);
                if (model_early) early = (ring_error > 0.0);
            end
        end
        if (skip_edges > 0) begin
            skip_edges--;
            pulses = 0;
        end
        if (extra_edges > 0) begin
            extra_edges--;
            pulses++;
        end
        repeat (pulses) begin
            div_out = 1'b1;
            #2 div_out = 1'b0;
            #2;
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
                                              input logic [1:0] width, input logic [1:0] shift,
                                              input bit hold = 1'b0, input logic [2:0] fine = 3'd4);
        return {7'd0, fine, shift, 2'd0, width, 3'd0, n, 3'd0, hold, inject, preset, start, en};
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
                                input logic [8:0] c, input logic [1:0] shift,
                                input logic [4:0] n = 5'd12);
        apb_write(5'h08, codes_word(t, b, c));
        apb_write(5'h00, ctrl_word(1, 1, 1, 1, n, 2'd1, shift));
        wait (state == TRACK);
        #1;
    endtask

    // Dithering decisions, one per cycle, as in lock
    task automatic dither(input int count);
        for (int i = 0; i < count; i++) begin
            early = ~early;
            @(posedge clk) #1;
        end
    endtask

    task automatic equal_decisions(input bit value, input int count);
        early = value;
        cycles(count);
    endtask

    task automatic locked_start(input logic [2:0] b, input logic [8:0] c,
                                input logic [1:0] shift, input logic [4:0] reach = 5'd3);
        apb_write(5'h0C, {15'd0, reach, 12'hA10});
        preset_start(3'd3, b, c, shift);
        dither(20);
        check(lock, "locked after 20 dithering decisions");
    endtask

    // Walk to the rail, then miss the decision that would take it
    task automatic rail_miss(input bit value);
        early = value;
        while (code != (value ? 9'd0 : 9'd511))
            @(posedge clk) #1;
        skip_edges = 1;
        cycles(1);
    endtask

    task automatic clear_status;
        apb_write(5'h04, 32'h6);
    endtask

    // Two extra div_out edges three cycles apart, then dithering until lol or 200 cycles
    task automatic two_extra_edges(output int waited);
        @(negedge clk);
        extra_edges = 1;
        dither(3);
        extra_edges = 1;
        waited = 0;
        while (!lol && waited < 200) begin
            dither(1);
            waited++;
        end
    endtask

    // SLOPE: slope [7:0], pair [10:8], down [11], load [15]
    task automatic load_slope(input int pair, input bit down, input int value);
        apb_write(5'h14, {16'd0, 1'b1, 3'd0, down, 3'(pair), 8'(value)});
    endtask

    task automatic load_slopes(input int up_value, input int down_value);
        for (int pair = 0; pair < 7; pair++) begin
            load_slope(pair, 1'b0, up_value);
            load_slope(pair, 1'b1, down_value);
        end
    endtask

    task automatic reset_slopes;
        for (int pair = 0; pair < 7; pair++) begin
            load_slope(pair, 1'b0, SLOPE_UP_RESET[pair]);
            load_slope(pair, 1'b1, SLOPE_DOWN_RESET[pair]);
        end
    endtask

    task automatic wait_state(input logic [2:0] target, input int limit, output int waited);
        waited = 0;
        while (state != target && waited < limit) begin
            cycles(1);
            waited++;
        end
    endtask

    function automatic logic [6:0] thermometer(input int level);
        for (int i = 0; i < 7; i++)
            thermometer[i] = (i >= level);
    endfunction

    // Cold start at N = 12 at one end of the range, then a ramp to the other end
    // until the first hop. error is the landing's distance from the ring's, in codes.
    task automatic ramp_first_hop(input real start, input real finish, input bit use_slope,
                                  output real error, output int dropped);
        int   from_band;
        int   slope_value;
        int   waited;
        real  hop_temp;
        logic signed [17:0] travel_before;
        bit   up;
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd12, 2'd1, 2'd1));
        apb_write(5'h04, 32'h6);
        apb_write(5'h0C, 32'h0000_3A20);
        load_slopes(0, 0);
        ring_scale  = 1.0 / ((1.17 ** 3.6) * band_gain[4] * 1.0616);
        ring_push   = 1.0;
        ring_temp   = start;
        model_early = 1'b1;
        up          = finish < start;
        // The ramp moves the code about 360 codes, so the start is moved to the
        // side of its band away from the rail that the ramp runs to.
        for (int attempt = 0; attempt < 4; attempt++) begin
            apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd12, 2'd1, 2'd1));
            apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd12, 2'd1, 2'd1));
            wait_state(TRACK, 900000, waited);
            waited = 0;
            while (!lock && waited < 2000) begin
                cycles(1);
                waited++;
            end
            if ((up ? code >= 80 && code <= 130 : code >= 380 && code <= 430) || attempt == 3) break;
            ring_scale = ring_scale * (1.0 + span_at(start) * (int'(code) - (up ? 100 : 410)) / 511.0);
        end
        check(lock, $sformatf("no lock after the cold start at %.0f C", start));
        $display("  cold start at %.0f C: band %0d, code %0d, lock %0d, state %0d", start, band, code, lock, state);
        from_band   = band;
        slope_value = use_slope ? ring_slope(from_band, up) : 0;
        load_slope(up ? from_band : from_band - 1, !up, slope_value);
        dropped  = 0;
        hop_temp = start;
        for (int i = 0; i < 60000 && band == from_band; i++) begin
            ring_temp = start + (finish - start) * (i + 1) / 60000.0;
            travel_before = dut.travel;
            @(posedge clk) #1;
            if (!lock) dropped++;
            hop_temp = ring_temp;
        end
        check(band == from_band + (up ? 1 : -1), $sformatf("band %0d after the ramp, from %0d", band, from_band));
        // The reload is no travel, so the hop moves travel by one step at most.
        check(dut.travel - travel_before >= -18'sd2 && dut.travel - travel_before <= 18'sd2,
              $sformatf("travel %0d after the hop, %0d before it", dut.travel, travel_before));
        error = code - landing(from_band, band, up ? 511 : 0, hop_temp);
        $display("  slope %0d, hop from band %0d at %.1f C landed on %0d, the ring's landing %.1f",
                 slope_value, from_band, hop_temp, code, landing(from_band, band, up ? 511 : 0, hop_temp));
        for (int i = 0; i < 2000; i++) begin
            @(posedge clk) #1;
            if (!lock) dropped++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    logic [31:0] data;
    logic        error;
    int          waited;
    int          lock_cycle;
    int          first;
    int          last;
    int          dropped;
    logic [12:0] accumulator_before;
    logic [12:0] swing_low;
    logic [12:0] swing_high;
    int          steps;
    int          dac_sum;
    int          accumulator_sum;
    int          band_before;
    int          landed;
    int          best;
    real         best_error;
    real         ratio_end;
    real         landing_up;
    real         landing_down;
    int          trial_times [$];
    logic [8:0]  code_before;
    real         hop_error;
    real         code_step_now;
    real         push_past;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        cycles(3);
        rst_n = 1'b1;
        cycles(2);

        // --------------------------------------------------------------------
        // Registers
        // --------------------------------------------------------------------
        begin_case("reset values, ID and address errors");
        apb_read(5'h10, data, error);
        check(data == 32'h5743_4B01 && !error, "ID value");
        apb_read(5'h00, data, error);
        check(data == ctrl_word(0, 0, 0, 0, 5'd16, 2'd0, 2'd1), "CTRL reset value");
        apb_read(5'h04, data, error);
        check(data == 32'h0, "STATUS reset value");
        apb_read(5'h08, data, error);
        check(data == codes_word(3'd4, 3'd4, 9'd126), "CODES reset value");
        apb_read(5'h0C, data, error);
        check(data == 32'h0000_3A20, "LOCKCFG reset value");
        check(!settle && !boost, "settle and boost low after reset");
        for (int pair = 0; pair < 7; pair++) begin
            for (int down = 0; down < 2; down++) begin
                apb_write(5'h14, {20'd0, 1'(down), 3'(pair), 8'd0});
                apb_read(5'h14, data, error);
                check(!error && data == {20'd0, 1'(down), 3'(pair),
                                         8'(down ? SLOPE_DOWN_RESET[pair] : SLOPE_UP_RESET[pair])},
                      $sformatf("SLOPE reset value %h, pair %0d, down %0d", data, pair, down));
            end
        end
        apb_read(5'h18, data, error);
        check(error, "pslverr beyond SLOPE");
        apb_read(5'h02, data, error);
        check(error, "pslverr on an unaligned offset");
        check(pready, "no wait states");
        check(!bias_en && !inj_en && state == IDLE, "idle after reset");

        begin_case("CTRL, LOCKCFG and ID read back, start reads 0");
        apb_write(5'h00, ctrl_word(0, 1, 1, 1, 5'd11, 2'd3, 2'd2, 1'b1, 2'd1));
        apb_read(5'h00, data, error);
        check(data == ctrl_word(0, 0, 1, 1, 5'd11, 2'd3, 2'd2, 1'b1, 2'd1), $sformatf("CTRL %h", data));
        check(data[24:22] == 3'd1, "lock_shift in CTRL[24:22]");
        check(pw == 2'd3 && ratio == 5'd11, "pw and ratio outputs");
        apb_write(5'h0C, 32'hFFFF_A5A5);
        apb_read(5'h0C, data, error);
        check(data == 32'h0001_A5A5, $sformatf("LOCKCFG %h", data));
        apb_write(5'h0C, 32'h0000_C000);
        apb_read(5'h0C, data, error);
        check(data == 32'h0000_C000, $sformatf("LOCKCFG %h, reach 12", data));
        apb_write(5'h10, 32'h0);
        apb_read(5'h10, data, error);
        check(data == 32'h5743_4B01, "ID ignores writes");
        apb_write(5'h0C, 32'h0000_3A20);
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd16, 2'd0, 2'd1));

        begin_case("SLOPE loads a pair only with load set, and pair 7 holds nothing");
        apb_write(5'h14, 32'h0000_0B5A);
        apb_read(5'h14, data, error);
        check(data == {20'd0, 4'hB, 8'(SLOPE_DOWN_RESET[3])}, $sformatf("SLOPE %h after a write without load", data));
        apb_write(5'h14, 32'hFFFF_8B9C);
        apb_read(5'h14, data, error);
        check(data == 32'h0000_0B9C && dut.slope_down[3] == -8'sd100,
              $sformatf("SLOPE %h, down slope of pair 3 %0d", data, dut.slope_down[3]));
        apb_write(5'h14, 32'h0000_8542);
        check(dut.slope_up[5] == 8'sd66 && dut.slope_down[3] == -8'sd100, "up slope of pair 5 loaded alone");
        apb_write(5'h14, 32'h0000_8F11);
        apb_read(5'h14, data, error);
        check(data == 32'h0000_0F00, $sformatf("SLOPE %h at pair 7", data));
        reset_slopes;

        begin_case("ratio outside 8 to 16 refused");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd20, 2'd0, 2'd1));
        check(ratio == 5'd16 && cal_fail, "ratio 20 kept 16 and set cal_fail");
        apb_write(5'h04, 32'h4);
        check(!cal_fail, "cal_fail cleared by writing 1");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd7, 2'd0, 2'd1));
        check(ratio == 5'd16 && cal_fail, "ratio 7 refused");
        apb_write(5'h00, ctrl_word(1, 1, 1, 0, 5'd31, 2'd0, 2'd1));
        check(state == IDLE && !bias_en, "start with a refused ratio ignored");
        apb_write(5'h04, 32'h4);
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd8, 2'd0, 2'd1));
        check(ratio == 5'd8 && !cal_fail, "ratio 8 accepted");

        // --------------------------------------------------------------------
        // Preset start and tracking steps
        // --------------------------------------------------------------------
        begin_case("preset start: settle over the bias wait, 64 cycles, then the injection");
        apb_write(5'h08, codes_word(3'd3, 3'd5, 9'd300));
        apb_write(5'h00, ctrl_word(1, 1, 1, 1, 5'd12, 2'd2, 2'd1));
        check(bias_en && settle && boost && !inj_en && state == SETTLE,
              "settling with bias, settle and boost on");
        check(trim == 3'd3 && band_sel == thermometer(5) && code == 9'd300, "preset codes loaded");
        check(pw == 2'd2 && ratio == 5'd12, "pw and ratio outputs");
        waited = 0;
        while (settle && waited < 1000) begin
            cycles(1);
            waited++;
        end
        check(waited == 100, $sformatf("settle high for %0d cycles", waited));
        check(!boost, "boost low with settle at the end of the bias wait");
        check(state == SETTLE && !inj_en && bias_en, "still waiting with the injection off");
        waited = 0;
        while (state == SETTLE && waited < 1000) begin
            cycles(1);
            check(!settle, "settle stays low in the filter's wait");
            waited++;
        end
        check(waited == 64, $sformatf("tracking %0d cycles after settle fell", waited));
        check(state == TRACK && inj_en && !settle, "tracking with injection on, settle low");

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

        begin_case("missing div_out edge steps up 8 codes");
        early = 1'b1;
        preset_start(3'd3, 3'd5, 9'd300, 2'd0);
        cycles(4);
        data = code;
        @(negedge clk);
        skip_edges = 1;
        cycles(4);
        check(code == data + 5, $sformatf("miss and 3 early decisions moved %0d to %0d", data, code));

        begin_case("two edges in one period restart the lock count");
        apb_write(5'h0C, 32'h0000_3A08);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        for (int i = 0; i < 16; i++) begin
            early = i[0];
            if (i == 4) extra_edges = 1;
            @(posedge clk) #1;
            if (i == 11) check(!lock, "no lock 7 cycles after a double edge");
        end
        check(lock, "lock 8 cycles after the double edge");

        begin_case("no lock without a change of early in 16 decisions");
        apb_write(5'h0C, 32'h0000_3A14);
        preset_start(3'd3, 3'd5, 9'd300, 2'd3);
        early = 1'b0;
        cycles(40);
        check(!lock && !lol && state == TRACK, "constant early never locks and is no loss of lock");

        // --------------------------------------------------------------------
        // Band hops
        // --------------------------------------------------------------------
        // The ring model keeps its landings wherever the code travels, so the
        // cases up to the temperature ramps run with every slope at 0.
        load_slopes(0, 0);

        begin_case("band hop up reloads by the nominal 260 codes");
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

        begin_case("a landing is learned at the first alternation after the 64 blanked decisions (V3)");
        early = 1'b0;
        preset_start(3'd3, 3'd2, 9'd508, 2'd0);
        wait (band_sel == thermometer(3));
        #1;
        check(dut.relearn && dut.land_up[2] == 9'd251, "learning pending after the hop");
        // runs of two whole-code decisions, a swing of one code
        for (int i = 0; i < 64; i++) begin
            early = i[1];
            @(posedge clk) #1;
        end
        check(dut.relearn && dut.land_up[2] == 9'd251, "nothing learned in the blanked decisions");
        early = ~early;
        accumulator_before = dut.accumulator;
        swing_low = dut.swing_end;
        @(posedge clk) #1;
        check(dut.accumulator == (accumulator_before + swing_low) / 2 && swing_low != accumulator_before,
              $sformatf("accumulator %0d at the learning, swing %0d to %0d", dut.accumulator, swing_low,
                        accumulator_before));
        check(!dut.relearn && dut.land_up[2] == code && code == (accumulator_before + swing_low + 16) / 32,
              $sformatf("learned %0d at the first alternation, code %0d", dut.land_up[2], code));

        begin_case("band hop down reloads by the nominal 260 codes");
        early = 1'b1;
        preset_start(3'd3, 3'd2, 9'd3, 2'd0);
        wait (band_sel == thermometer(1));
        #1;
        check(code == 9'd260, $sformatf("code %0d after the hop", code));

        // --------------------------------------------------------------------
        // Lock and its loss (L1, l1, P1)
        // --------------------------------------------------------------------
        begin_case("lock after lock_cycles, dropped by a miss (L1)");
        apb_write(5'h0C, 32'h0000_3A10);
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
        check(!lock && !lol && state == TRACK, "lock low after a miss, no loss of lock");

        begin_case("clearing inj_en drops lock (L1)");
        locked_start(3'd5, 9'd300, 2'd1);
        apb_write(5'h00, ctrl_word(1, 0, 1, 0, 5'd12, 2'd1, 2'd1));
        cycles(1);
        check(!lock && !inj_en && state == TRACK, "lock and inj_en low");
        dither(40);
        check(!lock, "no lock while the injection is off");
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd12, 2'd1, 2'd1));
        dither(20);
        check(lock && inj_en, "lock again with the injection on");

        begin_case("fine gear once locked: 48 decisions move 3 codes and keep lock (C3, V2)");
        locked_start(3'd5, 9'd300, 2'd1);
        code_before = code;
        equal_decisions(1'b0, 48);
        check(code == code_before + 3, $sformatf("code moved %0d to %0d", code_before, code));
        check(lock && !lol, $sformatf("lock %0d, lol %0d over 48 equal decisions", lock, lol));
        equal_decisions(1'b1, 48);
        check(code == code_before, $sformatf("code back at %0d, from %0d", code, code_before));
        dither(4);
        check(lock && !lol, "lock kept on the way back");

        begin_case("lock lands in the middle of the coarse gear's last swing (C3)");
        apb_write(5'h0C, 32'h0000_3A10);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        // a limit cycle of runs of 6 decisions, 3 codes wide in half-code steps
        swing_low  = '0;
        swing_high = '0;
        lock_cycle = -1;
        for (int i = 0; i < 48 && lock_cycle < 0; i++) begin
            early = ((i / 6) % 2) == 0;
            @(negedge clk);
            if (early != dut.early_last && i > 0) begin
                if (early) swing_high = dut.accumulator;
                else       swing_low  = dut.accumulator;
            end
            @(posedge clk) #1;
            if (lock) lock_cycle = i;
        end
        check(lock_cycle > 0, "lock rose on the limit cycle");
        check(swing_high - swing_low == 13'd48, $sformatf("swing of %0d sixteenths, expected 48",
                                                          swing_high - swing_low));
        check(dut.accumulator == (swing_high + swing_low) / 2,
              $sformatf("accumulator %0d at lock, swing %0d to %0d", dut.accumulator, swing_low, swing_high));
        check(code == (swing_high + swing_low + 16) / 32, $sformatf("code %0d at lock", code));
        code_before = code;
        dither(16);
        check(lock && code >= code_before - 1 && code <= code_before + 1,
              $sformatf("fine gear holds the landing: code %0d from %0d", code, code_before));

        begin_case("the DAC takes the code in the coarse gear and a sigma-delta of the accumulator in the fine gear (C3)");
        apb_write(5'h0C, 32'h0000_3A10);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        dropped = 0;
        while (!lock && dropped < 40) begin
            early = ~early;
            @(posedge clk) #1;
            if (!lock && dac != code) dropped = 1000;
            dropped++;
        end
        check(lock && dropped < 1000, "DAC on the code until lock");
        // a fraction of a quarter code, which the rounded code would lose
        while (dut.accumulator[3:0] != 4'd4) equal_decisions(1'b0, 1);
        dac_sum        = 0;
        accumulator_sum = 0;
        first = 0;
        for (int i = 0; i < 32; i++) begin
            accumulator_before = dut.accumulator;
            early = i[0];
            @(posedge clk) #1;
            dac_sum         += 16 * int'(dac);
            accumulator_sum += int'(accumulator_before);
            if (dac != accumulator_before[12:4] && dac != accumulator_before[12:4] + 1) first++;
        end
        check(first == 0, $sformatf("%0d DAC codes off the accumulator's two neighbours", first));
        check(dac_sum - accumulator_sum >= -15 && dac_sum - accumulator_sum <= 15,
              $sformatf("DAC mean off the accumulator's by %0d sixteenths over 32 cycles",
                        dac_sum - accumulator_sum));

        begin_case("a run past the reach in the fine gear drops lock, sets lol and restarts (V2)");
        locked_start(3'd5, 9'd300, 2'd1);
        equal_decisions(1'b0, 1);
        early = 1'b1;
        first = -1;
        for (int i = 1; i <= 100; i++) begin
            @(posedge clk) #1;
            if (!lock && first < 0) first = i;
        end
        check(first == 49, $sformatf("lock fell after %0d equal decisions, expected 49", first));
        check(lol, "lol set");
        check(state == TRIM && settle && !inj_en, "cold start restarted with settle on, injection off");
        clear_status;

        begin_case("the reach follows LOCKCFG.reach and CTRL.lock_shift (V2)");
        apb_write(5'h0C, 32'h0000_7A10);
        apb_write(5'h08, codes_word(3'd3, 3'd5, 9'd300));
        apb_write(5'h00, ctrl_word(1, 1, 1, 1, 5'd12, 2'd1, 2'd3, 1'b0, 2'd1));
        wait (state == TRACK);
        #1;
        dither(20);
        check(lock, "locked at track_shift 3, lock_shift 1");
        equal_decisions(1'b1, 1);
        early = 1'b0;
        first = -1;
        for (int i = 1; i <= 40; i++) begin
            @(posedge clk) #1;
            if (!lock && first < 0) first = i;
        end
        check(first == 15, $sformatf("lock fell after %0d half-code decisions, expected 15", first));
        apb_write(5'h0C, 32'h0000_3A10);
        clear_status;

        begin_case("band hop while locked keeps lock, steps in the hop gear and restarts the run (P1)");
        locked_start(3'd3, 9'd500, 2'd1, 5'd15);
        check(lock, "locked before the hop");
        early = 1'b0;
        dropped = 0;
        waited = 0;
        while (band == 3 && waited < 200) begin
            @(posedge clk) #1;
            waited++;
            if (!lock) dropped++;
        end
        check(band == 4 && waited > 80, $sformatf("hopped to band %0d after %0d late decisions",
                                                  band, waited));
        check(dropped == 0 && !lol, $sformatf("lock low in %0d cycles up to the hop", dropped));
        // At 1/8 code a decision, twice the fine step, 240 more late decisions stay
        // inside twice a reach of 15 codes only if the hop restarted the run.
        accumulator_before = dut.accumulator;
        first = -1;
        for (int i = 1; i <= 300; i++) begin
            @(posedge clk) #1;
            if (i == 32) check(dut.accumulator == accumulator_before + 13'd64 && dut.relearn,
                               $sformatf("accumulator %0d, 32 hop-gear steps from %0d",
                                         dut.accumulator, accumulator_before));
            if (!lock && first < 0) first = i;
        end
        check(first == 241, $sformatf("lock fell %0d decisions after the hop, expected 241", first));
        clear_status;

        begin_case("a run past the reach in the hop gear drops lock (V2)");
        locked_start(3'd3, 9'd508, 2'd1);
        early = 1'b0;
        wait (band == 4);
        #1;
        check(lock, "lock kept over the hop");
        first = -1;
        for (int i = 1; i <= 80; i++) begin
            @(posedge clk) #1;
            if (!lock && first < 0) first = i;
        end
        // twice the reach of 3 codes in the hop gear
        check(first == 49, $sformatf("lock fell %0d decisions after the hop, expected 49", first));
        check(lol && state == TRIM, "lol and a restart");
        clear_status;

        begin_case("an equal run before lock is no loss of lock");
        apb_write(5'h0C, 32'h0000_3A10);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        equal_decisions(1'b1, 120);
        check(!lol && state == TRACK, "still tracking without lol");
        check(!lock, "no lock while the run moves the code past the reach");

        begin_case("a slipping ring's sawtooth of decisions never raises lock");
        apb_write(5'h0C, 32'h0000_3A10);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        first = -1;
        for (int i = 0; i < 240; i++) begin
            early = (i % 6 == 5) ? 1'b0 : 1'b1;
            @(posedge clk) #1;
            if (lock && first < 0) first = i;
        end
        check(first < 0, $sformatf("lock rose at decision %0d while the code walked", first));
        check(!lol && state == TRACK, "still tracking without lol");
        dither(40);
        check(lock, "lock once the decisions alternate");

        begin_case("rail of the last band drops lock, sets lol and restarts (L1)");
        locked_start(3'd7, 9'd505, 2'd0, 5'd31);
        early = 1'b0;
        // lock lands between the dither's two codes, so count the fine steps to the top
        steps = 0;
        while (code != 9'd511 && steps < 120) begin
            cycles(1);
            steps++;
        end
        check(lock && !lol && code == 9'd511, $sformatf("code %0d after %0d fine steps", code, steps));
        cycles(1);
        check(lol && !lock, "lol at the top of band 7");
        check(state == TRIM && trim == 3'd0 && band == 4 && code == 9'd126 && !inj_en && settle,
              "cold start from the trim search at band 4, code 126, settle on");
        clear_status;
        check(!lol, "lol cleared by writing 1");
        locked_start(3'd0, 9'd6, 2'd0, 5'd31);
        early = 1'b1;
        cycles(100);
        check(lol && !lock && state == TRIM, "lol at the bottom of band 0");
        clear_status;

        begin_case("a miss never takes a rail (l1)");
        locked_start(3'd4, 9'd20, 2'd0, 5'd31);
        rail_miss(1'b1);
        check(band == 4 && code == 9'd8, $sformatf("miss stepped up to %0d in band %0d", code, band));
        locked_start(3'd0, 9'd20, 2'd0, 5'd31);
        rail_miss(1'b1);
        check(!lol && state == TRACK && code == 9'd8, "a miss at code 0 of band 0 is no rail");
        locked_start(3'd7, 9'd490, 2'd0, 5'd31);
        rail_miss(1'b0);
        check(!lol && state == TRACK && code == 9'd511, "a miss at code 511 of band 7 is no rail");
        clear_status;

        // --------------------------------------------------------------------
        // Loss of lock from the divider count
        // --------------------------------------------------------------------
        begin_case("divider count off by 2 in 128 cycles while locked sets lol");
        locked_start(3'd5, 9'd300, 2'd1);
        two_extra_edges(waited);
        check(lol && state == TRIM && !inj_en, $sformatf("lol after %0d cycles", waited));
        clear_status;

        begin_case("the divider count restarts at lock's rise, and still catches two extra edges in lock");
        apb_write(5'h0C, 32'h0000_3A10);
        preset_start(3'd3, 3'd5, 9'd300, 2'd1);
        // Two extra edges in the acquisition share a 128-cycle window with lock's rise.
        lock_cycle = -1;
        for (int i = 0; i < 40 && lock_cycle < 0; i++) begin
            early = i[0];
            if (i == 2 || i == 5) begin
                @(negedge clk);
                extra_edges = 1;
            end
            @(posedge clk) #1;
            if (lock) lock_cycle = i;
        end
        check(lock && dut.track_cycle == 7'd0 && dut.track_edges == 8'd0,
              $sformatf("lock %0d, count at cycle %0d with %0d edges", lock, dut.track_cycle, dut.track_edges));
        dither(300);
        check(lock && !lol && state == TRACK, $sformatf("lock %0d, lol %0d after the acquisition's edges", lock, lol));
        two_extra_edges(waited);
        check(lol && state == TRIM, $sformatf("lol after %0d cycles in lock", waited));
        clear_status;

        begin_case("one missed edge in 128 cycles is no loss of lock");
        locked_start(3'd5, 9'd300, 2'd1);
        @(negedge clk);
        skip_edges = 1;
        dither(300);
        check(!lol && state == TRACK && lock, "relocked without lol");

        // --------------------------------------------------------------------
        // Hold (P2)
        // --------------------------------------------------------------------
        begin_case("hold parks at the mean of the last 64 codes (P2)");
        locked_start(3'd5, 9'd300, 2'd1);
        // Codes climb by one every fourth decision while the mean is taken.
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd12, 2'd1, 2'd1, 1'b1, 2'd1));
        first = code;
        early = 1'b0;
        last = 0;
        waited = 0;
        while (!dut.parked && waited < 200) begin
            @(posedge clk) #1;
            waited++;
            if (!dut.parked) last = code;
            early = (waited % 4 == 3);
        end
        check(dut.parked, $sformatf("parked after %0d cycles", waited));
        check(waited >= 64 && waited <= 70, $sformatf("%0d cycles to park", waited));
        check(code > first && code < last, $sformatf("parked %0d between %0d and %0d", code, first, last));
        code_before = code;
        dither(500);
        check(code == code_before && lock, "code parked and lock held");

        begin_case("hold re-checks after 1024 cycles (recheck = 10)");
        waited = 0;
        while (dut.parked && waited < 1100) begin
            dither(1);
            waited++;
        end
        check(!dut.parked && waited >= 510 && waited <= 530,
              $sformatf("re-check %0d cycles after the last 500", waited));
        dither(70);
        check(dut.parked && lock, "parked again after 64 codes");

        begin_case("16 equal decisions in hold resume tracking and keep lock (P2)");
        code_before = code;
        equal_decisions(1'b1, 15);
        check(dut.parked && code == code_before, "still parked after 15");
        equal_decisions(1'b1, 1);
        check(!dut.parked && lock, "tracking after 16, lock held");
        // Six half-code steps reach the reach of 3 codes without passing it.
        equal_decisions(1'b1, 6);
        check(code == code_before - 3 && lock && !lol,
              $sformatf("code follows the ring to %0d, lock held", code));
        dither(2);
        apb_write(5'h0C, 32'h0000_3410);
        waited = 0;
        while (!dut.parked && waited < 200) begin
            dither(1);
            waited++;
        end
        check(dut.parked, $sformatf("parked again, lock %0d, state %0d", lock, state));
        waited = 0;
        while (dut.parked && waited < 40) begin
            dither(1);
            waited++;
        end
        check(waited == 16, $sformatf("recheck = 4 re-checks after %0d cycles", waited));
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd12, 2'd1, 2'd1, 1'b0));
        dither(200);
        check(!dut.parked, "hold cleared leaves the park");
        apb_write(5'h0C, 32'h0000_3A10);

        begin_case("a band hop starts the hold mean again (P2)");
        locked_start(3'd3, 9'd500, 2'd1);
        // Codes climb by one every fourth decision and hop up after about 44.
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd12, 2'd1, 2'd1, 1'b1, 2'd1));
        early = 1'b0;
        first = -1;
        waited = 0;
        while (!dut.parked && waited < 300) begin
            @(posedge clk) #1;
            waited++;
            if (first < 0 && band == 4) begin
                first  = waited;
                landed = code;
            end
            early = (waited % 4 == 3);
        end
        check(dut.parked && lock && !lol && band == 4,
              $sformatf("parked %0d, lock %0d, band %0d", dut.parked, lock, band));
        check(first > 0 && waited - first >= 64,
              $sformatf("parked %0d cycles after the hop", waited - first));
        check(code > landed && code < landed + 20,
              $sformatf("parked at %0d, landed on %0d", code, landed));
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd12, 2'd1, 2'd1, 1'b0));

        begin_case("a ring held fast in hold resumes tracking, drops lock and sets lol (S2)");
        locked_start(3'd5, 9'd300, 2'd1);
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd12, 2'd1, 2'd1, 1'b1));
        waited = 0;
        while (!dut.parked && waited < 200) begin
            dither(1);
            waited++;
        end
        check(dut.parked && lock, $sformatf("parked %0d with lock %0d", dut.parked, lock));
        equal_decisions(1'b0, 1);
        early = 1'b1;
        waited = 0;
        while (dut.parked && waited < 40) begin
            @(posedge clk) #1;
            waited++;
        end
        check(waited == 16 && lock, $sformatf("park left after %0d fast decisions, lock %0d",
                                              waited, lock));
        waited = 0;
        while (lock && waited < 200) begin
            @(posedge clk) #1;
            waited++;
        end
        check(!lock && waited == 49,
              $sformatf("lock %0d after %0d more fast decisions, expected to fall at 49", lock, waited));
        check(lol && state == TRIM && !inj_en && trim == 3'd0 && band == 4 && code == 9'd126,
              $sformatf("lol %0d, state %0d, trim %0d, band %0d, code %0d", lol, state, trim, band, code));
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd12, 2'd1, 2'd1, 1'b0));
        clear_status;

        // --------------------------------------------------------------------
        // Ratio writes
        // --------------------------------------------------------------------
        begin_case("ratio write while locked restarts the cold start");
        locked_start(3'd5, 9'd300, 2'd1);
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd9, 2'd1, 2'd1));
        cycles(1);
        check(state == TRIM && !inj_en && bias_en && !lock && ratio == 5'd9,
              "in the trim search with the new ratio");
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd9, 2'd1, 2'd1));
        check(state == TRIM, "the same ratio does not restart");

        begin_case("ratio write during the bias wait restarts the wait");
        apb_write(5'h00, ctrl_word(1, 1, 1, 1, 5'd12, 2'd1, 2'd1));
        cycles(50);
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd13, 2'd1, 2'd1));
        waited = 0;
        while (state == SETTLE) begin
            cycles(1);
            waited++;
        end
        check(waited == 100 && state == TRIM && settle,
              $sformatf("%0d cycles, then the trim search with settle on", waited));

        begin_case("ratio write in the filter's wait restarts the bias wait with settle on");
        apb_write(5'h00, ctrl_word(1, 1, 1, 1, 5'd12, 2'd1, 2'd1));
        wait (!settle);
        #1;
        cycles(20);
        check(state == SETTLE && !settle, "in the filter's wait");
        apb_write(5'h00, ctrl_word(1, 0, 1, 1, 5'd13, 2'd1, 2'd1));
        check(state == SETTLE && settle, "settle on again");
        waited = 0;
        while (state == SETTLE) begin
            cycles(1);
            waited++;
        end
        check(waited == 100 && state == TRIM && settle,
              $sformatf("%0d cycles, then the trim search with settle on", waited));

        begin_case("CODES reads the live values");
        early = 1'b1;
        preset_start(3'd3, 3'd7, 9'd505, 2'd0);
        apb_write(5'h08, codes_word(3'd1, 3'd1, 9'd17));
        apb_read(5'h08, data, error);
        check(data[18:12] == {3'd3, 1'b0, 3'd7}, "live trim and band, not the preset");
        apb_read(5'h04, data, error);
        check(data[6:4] == TRACK, "STATUS state field");

        // --------------------------------------------------------------------
        // Cold start
        // --------------------------------------------------------------------
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd12, 2'd1, 2'd1));
        clear_status;
        apb_write(5'h0C, 32'h0000_3A20);

        begin_case("cold start at N = 12: trim, band and code searches");
        // Target between trims 3 and 4, in the upper part of a band
        ring_scale  = 1.0 / ((1.17 ** 3.6) * band_gain[4] * 1.0616);
        ring_push   = 1.0;
        model_early = 1'b1;
        search_peak = 0.0;
        trial_times.delete();
        apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd12, 2'd1, 2'd1));
        check(state == SETTLE && settle && boost, "bias wait with settle and boost on");
        wait_state(TRIM, 600, waited);
        check(waited == 100, $sformatf("bias wait %0d cycles", waited));
        check(state == TRIM && trim == 3'd0 && band == 4 && code == 9'd126 && settle && !boost,
              "trim search starts at trim 0, band 4, code 126, settle on, boost off");
        waited = 0;
        while (settle && waited < 20000) begin
            cycles(1);
            waited++;
        end
        check(state == TRIM && trim == 3'd4 && !dut.window_busy,
              $sformatf("settle fell at the end of the trim search, state %0d, trim %0d", state, trim));
        waited = 0;
        while (state == TRIM && waited < 1000) begin
            check(!settle && !dut.window_busy && band == 4 && code == 9'd126,
                  "filter's wait holds the trim search's setting, settle low");
            cycles(1);
            waited++;
        end
        check(waited == 64 && state == BAND && band == 0 && code == 9'd256 && dut.window_request,
              $sformatf("band search %0d cycles after settle fell", waited));
        wait_state(BAND, 20000, waited);
        check(trim == 3'd4, $sformatf("trim %0d, expected 4", trim));
        wait_state(CODE, 20000, waited);
        best = -1;
        best_error = 1.0;
        for (int b = 0; b < 8; b++)
            if (ring_ratio(4, b, 256) <= 1.0583) best = b;
        check(band == best, $sformatf("band %0d, expected %0d", band, best));
        first = $time / 20;
        while (state == CODE) begin
            @(posedge clk) #1;
            if (dut.window_request) begin
                trial_times.push_back($time / 20 - first);
                first = $time / 20;
            end
        end
        check(trial_times.size() == 10, $sformatf("%0d code windows", trial_times.size()));
        if (trial_times.size() == 10) begin
            check(trial_times[0] == 137 && trial_times[6] == 137,
                  $sformatf("128-cycle windows, %0d cycles a trial", trial_times[0]));
            check(trial_times[7] == 265 && trial_times[8] == 265 && trial_times[9] == 265,
                  $sformatf("256-cycle windows for the last two steps and the check, %0d %0d %0d",
                            trial_times[7], trial_times[8], trial_times[9]));
        end
        check(state == OFFSET, "calibration after the code search");
        ratio_end = ring_ratio(trim, dut.search_band, dut.search_code);
        check(ratio_end > 0.985 && ratio_end < 1.015,
              $sformatf("code %0d gives %f of N fref", dut.search_code, ratio_end));

        begin_case("band-offset calibration counts its references and last two trials over 512 N cycles (S3)");
        first = $time / 20;
        steps = 0;
        last  = 0;
        while (state == OFFSET && steps < 600000) begin
            if (dut.window_request) begin
                if (dut.pair_reference || dut.search_bit <= 4'd1) begin
                    last++;
                    check(dut.window_length == 14'd6144,
                          $sformatf("window of %0d cycles for a reference or last trial", dut.window_length));
                end else begin
                    check(dut.window_length == 14'd2048 && dut.trial_short,
                          $sformatf("window of %0d cycles for bit %0d", dut.window_length, dut.search_bit));
                end
            end
            @(posedge clk) #1;
            steps++;
        end
        // up pairs from band 0 and down pairs from band 1, each to one past the band found
        check(last == 3 * (dut.search_band == 3'd7 ? 14 : 2 * dut.search_band + 2),
              $sformatf("%0d windows of 512 N cycles for band %0d", last, dut.search_band));

        begin_case("band-offset calibration measures every reachable pair");
        wait_state(TRACK, 400000, waited);
        check(state == TRACK && inj_en, "tracking with the injection on");
        check(band == dut.search_band && code == dut.search_code, "tracking starts at the search result");
        for (int b = 0; b < 7; b++) begin
            landing_up   = landing(b, b + 1, 511);
            landing_down = landing(b + 1, b, 0);
            // The search keeps the highest code whose count does not pass the
            // reference's, and at N = 12 an edge of either count is 0.36 codes.
            if (b <= dut.search_band)
                check(dut.land_up[b] >= landing_up - 1.8 && dut.land_up[b] <= landing_up + 0.8,
                      $sformatf("up %0d to %0d lands on %0d, ring %f", b, b + 1, dut.land_up[b], landing_up));
            else
                check(dut.land_up[b] == dut.land_up[dut.search_band], "up pair beyond reach copies");
            if (b <= dut.search_band)
                check(dut.land_down[b] >= landing_down - 1.8 && dut.land_down[b] <= landing_down + 0.8,
                      $sformatf("down %0d to %0d lands on %0d, ring %f", b + 1, b, dut.land_down[b],
                                landing_down));
        end
        for (int b = 0; b < 7; b++)
            $display("  pair %0d-%0d: up %0d (ring %.1f), down %0d (ring %.1f)", b, b + 1,
                     dut.land_up[b], landing(b, b + 1, 511), dut.land_down[b], landing(b + 1, b, 0));
        check(search_peak <= 1.25, $sformatf("highest search frequency %f of N fref", search_peak));
        $display("  cold start N = 12: %0d cycles, peak %f of N fref", $time / 20 - first, search_peak);

        begin_case("lock after the cold start");
        waited = 0;
        while (!lock && waited < 2000) begin
            cycles(1);
            waited++;
        end
        check(lock && !lol, $sformatf("lock %0d cycles after tracking began", waited));

        begin_case("band hop reloads the calibrated landing code");
        band_before = band;
        // Slow the ring gradually until the code runs to 511 and hops.
        for (int i = 0; i < 60000 && band == band_before; i++) begin
            ring_push = ring_push * (1.0 - 2.0e-6);
            @(posedge clk) #1;
        end
        landed = code;
        check(band == band_before + 1, $sformatf("band %0d after the slow drift", band));
        check(landed >= dut.land_up[band_before] - 1 && landed <= dut.land_up[band_before] + 1,
              $sformatf("landed on %0d, calibrated %0d", landed, dut.land_up[band_before]));
        check(lock && !lol, "lock kept over the hop");
        cycles(200);
        check(lock && !lol, "lock held after the hop");

        begin_case("a down landing 28 codes off is learned at the hop, the next hop lands on it (V3)");
        // A reach of 31 codes lets the walk back from the wrong landing keep lock.
        apb_write(5'h0C, 32'h0001_FA20);
        landing_down = landing(band_before + 1, band_before, 0);
        dut.land_down[band_before] = dut.land_down[band_before] + 9'd28;
        dropped = 0;
        for (int pass = 0; pass < 3; pass++) begin
            last = (pass == 1) ? band_before + 1 : band_before;
            waited = 0;
            while (band != last && waited < 200000) begin
                ring_push = ring_push * ((pass == 1) ? (1.0 - 2.0e-6) : (1.0 + 2.0e-6));
                @(posedge clk) #1;
                waited++;
                if (!lock) dropped++;
            end
            check(band == last, $sformatf("pass %0d: band %0d, expected %0d", pass, band, last));
            if (pass != 1) begin
                landed = code;
                waited = 0;
                while (dut.relearn && waited < 1000) begin
                    ring_push = ring_push * (1.0 + 2.0e-6);
                    @(posedge clk) #1;
                    waited++;
                    if (!lock) dropped++;
                end
                $display("  down hop %0d: landed on %0d, settled after %0d decisions, learned %0d (ring %.1f)",
                         pass / 2 + 1, landed, waited, dut.land_down[band_before], landing_down);
                check(dut.land_down[band_before] >= $rtoi(landing_down) - 2 &&
                      dut.land_down[band_before] <= $rtoi(landing_down) + 3,
                      $sformatf("learned %0d, ring %f", dut.land_down[band_before], landing_down));
                if (pass == 0)
                    check(landed >= $rtoi(landing_down) + 24, $sformatf("first landing %0d", landed));
                else
                    check(landed >= dut.land_down[band_before] - 2 && landed <= dut.land_down[band_before] + 2,
                          $sformatf("second landing %0d against %0d", landed, dut.land_down[band_before]));
            end
        end
        check(dropped == 0 && !lol, $sformatf("lock low in %0d cycles, lol %0d", dropped, lol));

        begin_case("cold start at N = 8 counts the landing references over 4096 cycles");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd8, 2'd1, 2'd1));
        ring_scale  = 1.0 / ((1.17 ** 2.3) * band_gain[4] * 1.0616);
        ring_push   = 1.0;
        search_peak = 0.0;
        apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd8, 2'd1, 2'd1));
        wait_state(OFFSET, 40000, waited);
        first = $time / 20;
        last = band;
        waited = 0;
        while (band == last && waited < 10000) begin
            cycles(1);
            waited++;
        end
        check(waited == 4105, $sformatf("reference window %0d cycles", waited));
        wait_state(TRACK, 800000, waited);
        check(state == TRACK && search_peak <= 1.25,
              $sformatf("tracking, peak %f of N fref", search_peak));
        ratio_end = ring_ratio(trim, band, code);
        check(ratio_end > 0.985 && ratio_end < 1.015, $sformatf("start at %f of N fref", ratio_end));

        begin_case("band search compares with the target times sqrt(1.12) (m3)");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd16, 2'd1, 2'd1));
        // At trim 5, code 256 of band 3 runs 3 % above the target. A floor
        // comparison would take band 2 and leave the code near its top.
        ring_scale  = 1.0 / ((1.17 ** 5) * 1.521);
        search_peak = 0.0;
        apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd16, 2'd1, 2'd1));
        wait_state(OFFSET, 40000, waited);
        ratio_end = ring_ratio(trim, dut.search_band, dut.search_code);
        check(state == OFFSET && trim == 3'd5 && dut.search_band == 3'd3,
              $sformatf("state %0d, trim %0d, band %0d", state, trim, dut.search_band));
        check(ratio_end > 0.985 && ratio_end < 1.015,
              $sformatf("code %0d gives %f of N fref", dut.search_code, ratio_end));
        check(search_peak <= 1.25, $sformatf("peak %f of N fref", search_peak));

        begin_case("a fine range of 1.40 keeps every trial below 1.25 N fref (m5)");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd16, 2'd1, 2'd1));
        // Code 256 of band 3 runs 5 % above the target at trim 4, so the up
        // landing in band 4 lies near code 291 and code 384 would run at 1.30.
        fine_span   = 0.40;
        ring_scale  = 1.0955 / ((1.17 ** 4) * band_gain[4] * (1.0 + 0.40 * 126 / 511.0));
        search_peak = 0.0;
        apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd16, 2'd1, 2'd1));
        wait_state(TRACK, 400000, waited);
        check(state == TRACK && trim == 3'd4 && dut.search_band == 3'd3,
              $sformatf("state %0d, trim %0d, band %0d", state, trim, dut.search_band));
        landing_up = landing(3, 4, 511);
        check(dut.land_up[3] >= $rtoi(landing_up) - 2 && dut.land_up[3] <= $rtoi(landing_up) + 3,
              $sformatf("up 3 to 4 lands on %0d, ring %f", dut.land_up[3], landing_up));
        check(search_peak <= 1.25, $sformatf("peak %f of N fref", search_peak));
        fine_span = 0.25;

        // --------------------------------------------------------------------
        // First hops after a ramp, ripple and the reach (R2, S4)
        // --------------------------------------------------------------------
        begin_case("first hop after calibration at -40 C, on a ramp to 125 C, lands inside the reach (R2)");
        ramp_first_hop(-40.0, 125.0, 1'b1, hop_error, dropped);
        check(hop_error >= -3.0 && hop_error <= 3.0, $sformatf("landed %.1f codes off", hop_error));
        check(dropped == 0 && !lol && state == TRACK, $sformatf("lock low in %0d cycles, lol %0d", dropped, lol));

        begin_case("first hop after calibration at 125 C, on a ramp to -40 C, lands inside the reach (R2)");
        ramp_first_hop(125.0, -40.0, 1'b1, hop_error, dropped);
        check(hop_error >= -3.0 && hop_error <= 3.0, $sformatf("landed %.1f codes off", hop_error));
        check(dropped == 0 && !lol && state == TRACK, $sformatf("lock low in %0d cycles, lol %0d", dropped, lol));

        begin_case("10 mV of ripple at 1 MHz at 200 MHz/V keeps lock in the fine gear (S4)");
        // 200 MHz/V x 5 mV is 0.125 % of 800 MHz, about 2.8 codes
        dropped = 0;
        first = 0;
        for (int i = 0; i < 3000; i++) begin
            ring_push = 1.0 + 0.00125 * $sin(2.0 * 3.14159265 * i / 50.0);
            @(posedge clk) #1;
            if (!lock) dropped++;
            if (lock && !dut.relearn) first++;
        end
        check(dropped == 0 && !lol, $sformatf("lock low in %0d cycles under the ripple", dropped));
        check(first == 3000, $sformatf("fine gear in %0d of 3000 cycles", first));

        begin_case("a ring one code past the reach loses lock (V2, S4)");
        ring_push = 1.0;
        dither(100);
        code_step_now = span_at(ring_temp) / 511.0 / (1.0 + span_at(ring_temp) * code / 511.0);
        push_past     = 1.0 + 4.0 * code_step_now;
        first = -1;
        for (int i = 0; i < 400 && first < 0; i++) begin
            ring_push = push_past;
            @(posedge clk) #1;
            if (!lock) first = i;
        end
        check(first >= 0 && first <= 80, $sformatf("lock fell %0d cycles after a push of 4 codes", first));
        cycles(2);
        check(lol && state == TRIM, $sformatf("lol %0d, state %0d", lol, state));
        ring_push = 1.0;
        ring_temp = 27.0;
        clear_status;

        begin_case("with slope 0 the first hop after a ramp from -40 C lands past the reach (R2)");
        ramp_first_hop(-40.0, 125.0, 1'b0, hop_error, dropped);
        check(hop_error < -3.0 || hop_error > 3.0, $sformatf("landed %.1f codes off", hop_error));
        ring_temp = 27.0;
        ring_push = 1.0;
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd16, 2'd1, 2'd1));
        clear_status;
        apb_write(5'h0C, 32'h0000_3A20);
        reset_slopes;

        begin_case("unreachable frequency ends in FAIL");
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd16, 2'd1, 2'd1));
        ring_scale  = 0.1;
        search_peak = 0.0;
        apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd16, 2'd1, 2'd1));
        wait_state(FAIL, 40000, waited);
        check(state == FAIL && cal_fail && !inj_en && !bias_en && !lock,
              $sformatf("state %0d, cal_fail %0d, inj_en %0d, bias_en %0d", state, cal_fail,
                        inj_en, bias_en));
        check(trim == 3'd7, "trim search ran to trim 7");
        apb_read(5'h04, data, error);
        check(data[6:4] == FAIL && data[2], "STATUS shows FAIL and cal_fail");
        clear_status;
        apb_write(5'h00, ctrl_word(0, 0, 0, 0, 5'd16, 2'd1, 2'd1));
        ring_scale  = 3.0;
        apb_write(5'h00, ctrl_word(1, 1, 0, 1, 5'd16, 2'd1, 2'd1));
        wait_state(FAIL, 40000, waited);
        check(state == FAIL && cal_fail && trim == 3'd0 && dut.search_band == 3'd0 && code == 9'd0,
              "a ring too fast at trim 0, band 0, code 0 fails too");

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        if (failures != 0) $fatal(1, "self-check failed");
        $finish;
    end

    initial begin
        #200ms;
        $fatal(1, "time-out");
    end

endmodule
