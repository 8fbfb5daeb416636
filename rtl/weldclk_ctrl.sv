// ----------------------------------------------------------------------------
// weldclk_ctrl.sv  tracking logic and registers of the clock multiplier
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module weldclk_ctrl #(
    parameter int BIAS_WAIT_CYCLES   = 100,
    parameter int SETTLE_WAIT_CYCLES = 64
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    // Reserved register bits are ignored on write.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        early,
    input  logic        div_out,

    output logic        bias_en,
    output logic        settle,
    output logic        boost,
    output logic [2:0]  trim,
    output logic [6:0]  band_sel,
    output logic [5:0]  fine,
    output logic [2:0]  sub,
    output logic        inj_en,
    output logic [1:0]  pw,
    output logic [4:0]  ratio,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [2:0]  state
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam logic [2:0]  STATE_IDLE         = 3'd0;
    localparam logic [2:0]  STATE_SETTLE       = 3'd1;
    localparam logic [2:0]  STATE_TRACK        = 3'd2;
    localparam logic [2:0]  STATE_TRIM         = 3'd3;
    localparam logic [2:0]  STATE_BAND         = 3'd4;
    localparam logic [2:0]  STATE_CODE         = 3'd5;
    localparam logic [2:0]  STATE_OFFSET       = 3'd6;
    localparam logic [2:0]  STATE_FAIL         = 3'd7;

    localparam logic [4:0]  ADDR_CTRL          = 5'h00;
    localparam logic [4:0]  ADDR_STATUS        = 5'h04;
    localparam logic [4:0]  ADDR_CODES         = 5'h08;
    localparam logic [4:0]  ADDR_LOCKCFG       = 5'h0C;
    localparam logic [4:0]  ADDR_ID            = 5'h10;
    localparam logic [4:0]  ADDR_SLOPE         = 5'h14;

    localparam logic [31:0] ID_VALUE           = 32'h5743_4B01;

    localparam logic [4:0]  RATIO_MIN          = 5'd8;
    localparam logic [4:0]  RATIO_MAX          = 5'd16;

    localparam logic [8:0]  CODE_MAX           = 9'd511;
    localparam logic [8:0]  LAND_UP_NOMINAL    = 9'd251;
    localparam logic [8:0]  LAND_DOWN_NOMINAL  = 9'd260;
    localparam logic [8:0]  CLIMB_STEP         = 9'd16;
    localparam logic [3:0]  CLIMB_BIT          = 4'd4;
    localparam logic [8:0]  CLIMB_LAST         = 9'd496;
    localparam logic [12:0] MISS_STEP          = 13'd128;    // 8 codes in 9.4
    localparam logic [6:0]  HOP_BLANK          = 7'd64;
    localparam int          SLOPE_SHIFT        = 10;         // slopes in 1/1024 code a code

    // Landing slopes at reset, pair 0 in the low byte. Each is the middle of the
    // tt, ss and ff ring tables' slopes of that pair from -40 to 125 C.
    localparam logic [55:0] SLOPE_UP_RESET     = {8'd110, 8'd95, 8'd84, 8'd29, 8'd27, 8'd24, 8'd22};
    localparam logic [55:0] SLOPE_DOWN_RESET   = {8'd108, 8'd91, 8'd77, 8'd31, 8'd27, 8'd26, 8'd24};

    localparam logic [8:0]  LOCK_RUN           = 9'd16;
    localparam logic [8:0]  HOLD_RUN           = 9'd16;
    localparam logic [5:0]  HOLD_LAST_SAMPLE   = 6'd63;

    localparam logic [2:0]  TRIM_SEARCH_BAND   = 3'd4;
    localparam logic [8:0]  TRIM_SEARCH_CODE   = 9'd126;
    localparam logic [13:0] WINDOW_COARSE      = 14'd128;
    localparam logic [13:0] WINDOW_FINE        = 14'd256;
    localparam logic [13:0] WINDOW_OFFSET      = 14'd2048;
    localparam logic [3:0]  WINDOW_SETTLE      = 4'd8;
    localparam logic [13:0] BAND_LIMIT         = 14'd135;    // 128 x sqrt(1.12)
    localparam logic [13:0] VERIFY_LOW         = 14'd250;
    localparam logic [13:0] VERIFY_HIGH        = 14'd262;

    localparam logic [6:0]  COUNT_LAST         = 7'd127;
    localparam logic [8:0]  COUNT_LOW          = 9'd127;
    localparam logic [8:0]  COUNT_HIGH         = 9'd129;

    localparam int          WAIT_WIDTH         = $clog2(BIAS_WAIT_CYCLES + 1);
    localparam logic [WAIT_WIDTH-1:0] WAIT_LAST = WAIT_WIDTH'(BIAS_WAIT_CYCLES - 1);
    localparam int          FILTER_WIDTH       = $clog2(SETTLE_WAIT_CYCLES + 2);
    localparam logic [FILTER_WIDTH-1:0] FILTER_LAST = FILTER_WIDTH'(SETTLE_WAIT_CYCLES - 1);
    localparam bit          FILTER_SKIP        = (SETTLE_WAIT_CYCLES == 0);

    // ------------------------------------------------------------------------
    // Decoders
    // ------------------------------------------------------------------------
    function automatic logic [6:0] thermometer(input logic [2:0] level);
        for (int i = 0; i < 7; i++)
            thermometer[i] = (3'(i) >= level);
    endfunction

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        for (int i = 0; i < 4; i++)
            gray_to_binary[i] = ^(gray >> i);
    endfunction

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic        ctrl_en;
    logic        ctrl_preset;
    logic        ctrl_inj_en;
    logic        ctrl_hold;
    logic [4:0]  ctrl_ratio;
    logic [1:0]  ctrl_pw;
    logic [1:0]  ctrl_track_shift;
    logic [2:0]  ctrl_lock_shift;

    logic [2:0]  preset_trim;
    logic [2:0]  preset_band;
    logic [8:0]  preset_code;

    logic [7:0]  lock_cycles;
    logic [3:0]  recheck;
    logic [4:0]  reach;

    // Landing slopes, one a band pair and direction, and the pair that SLOPE reads
    logic signed [7:0] slope_up   [7];
    logic signed [7:0] slope_down [7];
    logic [2:0]  slope_pair;
    logic        slope_down_sel;
    logic [7:0]  slope_read;

    logic [2:0]  band;
    logic [8:0]  code;
    logic [12:0] accumulator;

    // ------------------------------------------------------------------------
    // APB decode
    // ------------------------------------------------------------------------
    logic access;
    logic write_ctrl;
    logic write_status;
    logic write_codes;
    logic write_lockcfg;
    logic write_slope;
    logic address_valid;

    assign access        = psel & penable;
    assign write_ctrl    = access & pwrite & (paddr == ADDR_CTRL);
    assign write_status  = access & pwrite & (paddr == ADDR_STATUS);
    assign write_codes   = access & pwrite & (paddr == ADDR_CODES);
    assign write_lockcfg = access & pwrite & (paddr == ADDR_LOCKCFG);
    assign write_slope   = access & pwrite & (paddr == ADDR_SLOPE);
    assign address_valid = (paddr[1:0] == 2'b00) && (paddr <= ADDR_SLOPE);

    assign pready  = 1'b1;
    assign pslverr = access & ~address_valid;

    always_comb begin
        case (paddr)
            ADDR_CTRL:    prdata = {7'd0, ctrl_lock_shift, ctrl_track_shift, 2'd0, ctrl_pw, 3'd0,
                                    ctrl_ratio, 3'd0, ctrl_hold, ctrl_inj_en, ctrl_preset, 1'b0,
                                    ctrl_en};
            ADDR_STATUS:  prdata = {25'd0, state, 1'b0, cal_fail, lol, lock};
            ADDR_CODES:   prdata = {13'd0, trim, 1'b0, band, 3'd0, code};
            ADDR_LOCKCFG: prdata = {15'd0, reach, recheck, lock_cycles};
            ADDR_ID:      prdata = ID_VALUE;
            ADDR_SLOPE:   prdata = {20'd0, slope_down_sel, slope_pair, slope_read};
            default:      prdata = 32'd0;
        endcase
    end

    // ------------------------------------------------------------------------
    // CTRL write checks
    // ------------------------------------------------------------------------
    logic [4:0] write_ratio;
    logic       ratio_legal;
    logic       ratio_refused;
    logic       ratio_changed;
    logic       start_request;
    logic       running;
    logic       restart;

    assign write_ratio   = pwdata[12:8];
    assign ratio_legal   = (write_ratio >= RATIO_MIN) && (write_ratio <= RATIO_MAX);
    assign ratio_refused = write_ctrl & ~ratio_legal;
    assign ratio_changed = write_ctrl & ratio_legal & (write_ratio != ctrl_ratio);
    assign running       = (state != STATE_IDLE) && (state != STATE_FAIL);

    // A refused ratio also drops the start bit of the same write, so a start
    // never runs with a ratio that software did not intend.
    assign start_request = write_ctrl & ratio_legal & pwdata[0] & pwdata[1];
    assign restart       = start_request | (running & ratio_changed);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_en          <= 1'b0;
            ctrl_preset      <= 1'b0;
            ctrl_inj_en      <= 1'b0;
            ctrl_hold        <= 1'b0;
            ctrl_ratio       <= 5'd16;
            ctrl_pw          <= 2'd0;
            ctrl_track_shift <= 2'd1;
            ctrl_lock_shift  <= 3'd4;
            preset_trim      <= 3'd4;
            preset_band      <= 3'd4;
            preset_code      <= 9'd126;
            lock_cycles      <= 8'd32;
            recheck          <= 4'd10;
            reach            <= 5'd3;
            slope_pair       <= 3'd0;
            slope_down_sel   <= 1'b0;
            for (int i = 0; i < 7; i++) begin
                slope_up[i]   <= SLOPE_UP_RESET[8 * i +: 8];
                slope_down[i] <= SLOPE_DOWN_RESET[8 * i +: 8];
            end
        end else begin
            if (write_ctrl) begin
                ctrl_en          <= pwdata[0];
                ctrl_preset      <= pwdata[2];
                ctrl_inj_en      <= pwdata[3];
                ctrl_hold        <= pwdata[4];
                ctrl_pw          <= pwdata[17:16];
                ctrl_track_shift <= pwdata[21:20];
                ctrl_lock_shift  <= pwdata[24:22];
                if (ratio_legal)
                    ctrl_ratio <= write_ratio;
            end
            if (write_codes) begin
                preset_code <= pwdata[8:0];
                preset_band <= pwdata[14:12];
                preset_trim <= pwdata[18:16];
            end
            if (write_lockcfg) begin
                lock_cycles <= pwdata[7:0];
                recheck     <= pwdata[11:8];
                reach       <= pwdata[16:12];
            end
            // Every SLOPE write selects the pair that SLOPE reads, and a write
            // with load set also stores the slope. Pair 7 has no slope.
            if (write_slope) begin
                slope_pair     <= pwdata[10:8];
                slope_down_sel <= pwdata[11];
                if (pwdata[15] && pwdata[10:8] != 3'd7) begin
                    if (pwdata[11]) slope_down[pwdata[10:8]] <= pwdata[7:0];
                    else            slope_up[pwdata[10:8]]   <= pwdata[7:0];
                end
            end
        end
    end

    assign slope_read = (slope_pair == 3'd7) ? 8'd0 :
                        slope_down_sel ? slope_down[slope_pair] : slope_up[slope_pair];

    assign pw    = ctrl_pw;
    assign ratio = ctrl_ratio;

    // ------------------------------------------------------------------------
    // Divider edge counter (div_out domain)
    // ------------------------------------------------------------------------
    // rst_n is not synchronised to div_out. A release next to a div_out edge
    // can upset the first count, which is harmless because every search and
    // tracking start after the bias wait.
    logic [3:0] edge_gray;
    logic [3:0] edge_gray_next;
    logic [3:0] edge_binary;

    assign edge_binary    = gray_to_binary(edge_gray);
    assign edge_gray_next = (edge_binary + 4'd1) ^ ((edge_binary + 4'd1) >> 1);

    always_ff @(posedge div_out or negedge rst_n) begin
        if (!rst_n) edge_gray <= 4'd0;
        else        edge_gray <= edge_gray_next;
    end

    // ------------------------------------------------------------------------
    // Falling-edge samples
    // ------------------------------------------------------------------------
    // early and the Gray count are taken on the falling reference edge, half
    // a period from det_clk and from div_out in lock. The rising-edge logic
    // then has half a period of settling on these two flops.
    logic       early_sample;
    logic [3:0] gray_sample;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sample <= 1'b0;
            gray_sample  <= 4'd0;
        end else begin
            early_sample <= early;
            gray_sample  <= edge_gray;
        end
    end

    // ------------------------------------------------------------------------
    // Edges per reference period
    // ------------------------------------------------------------------------
    logic [3:0] count_now;
    logic [3:0] count_last;
    logic [3:0] edges;
    logic       miss;

    assign count_now = gray_to_binary(gray_sample);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count_last <= 4'd0;
        else        count_last <= count_now;
    end

    assign edges = count_now - count_last;
    assign miss  = (state == STATE_TRACK) && (edges == 4'd0);

    // ------------------------------------------------------------------------
    // Count window
    // ------------------------------------------------------------------------
    // Every search trial counts div_out edges over window_length reference
    // cycles after WINDOW_SETTLE cycles for the new setting to take.
    logic        window_request;
    logic [13:0] window_length;
    logic [13:0] window_left;
    logic [3:0]  window_settle;
    logic [13:0] window_edges;
    logic [14:0] window_sum;
    logic [13:0] window_total;
    logic        window_busy;
    logic        window_done;

    assign window_sum   = {1'b0, window_edges} + {11'd0, edges};
    assign window_total = window_sum[14] ? 14'h3FFF : window_sum[13:0];
    assign window_done  = window_busy && !window_request && (window_settle == 4'd0) &&
                          (window_left == 14'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_busy   <= 1'b0;
            window_settle <= 4'd0;
            window_left   <= 14'd0;
            window_edges  <= 14'd0;
        end else if (window_request) begin
            window_busy   <= 1'b1;
            window_settle <= WINDOW_SETTLE;
            window_left   <= window_length;
            window_edges  <= 14'd0;
        end else if (window_busy) begin
            if (window_settle != 4'd0) begin
                window_settle <= window_settle - 4'd1;
            end else begin
                window_edges <= window_total;
                window_left  <= window_left - 14'd1;
                if (window_left == 14'd1) window_busy <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Binary code search
    // ------------------------------------------------------------------------
    // The code search and the landing searches of the band-offset calibration
    // keep a trial bit when the count is at or below search_limit. A landing
    // trial counted over WINDOW_OFFSET cycles, a quarter of its reference's
    // 512 N at N = 16, is compared as count x N against 4 x search_limit.
    logic [3:0]  search_bit;
    logic [8:0]  search_base;
    logic [13:0] search_limit;
    logic        trial_short;
    logic [4:0]  search_scale;
    logic [18:0] search_count;
    logic        search_keep;
    logic [8:0]  search_result;
    logic [3:0]  search_bit_next;
    logic [8:0]  search_trial_next;
    logic        search_last;

    assign search_scale      = trial_short ? ctrl_ratio : 5'd4;
    assign search_count      = {5'd0, window_total} * {14'd0, search_scale};
    assign search_keep       = (search_count <= {3'd0, search_limit, 2'd0});
    assign search_result     = search_keep ? code : search_base;
    assign search_last       = (search_bit == 4'd0);
    assign search_bit_next   = search_bit - 4'd1;
    assign search_trial_next = search_result | (9'd1 << search_bit_next);

    // ------------------------------------------------------------------------
    // Band-offset tables
    // ------------------------------------------------------------------------
    // land_up[b] is the code in band b + 1 that matches code 511 of band b,
    // and land_down[b] the code in band b that matches code 0 of band b + 1.
    logic [8:0]  land_up   [7];
    logic [8:0]  land_down [7];
    logic [8:0]  land_up_now;
    logic [8:0]  land_down_now;

    assign land_up_now   = land_up[(band == 3'd7) ? 3'd6 : band];
    assign land_down_now = land_down[(band == 3'd0) ? 3'd0 : band - 3'd1];

    // ------------------------------------------------------------------------
    // Landing drift
    // ------------------------------------------------------------------------
    // The code step and the band ratio move with temperature, and so do the
    // landing codes. The code's own travel since tracking began follows the
    // temperature, so each landing moves by its pair's slope times that travel,
    // down for a hop up and up for a hop down. The tables hold landings at zero
    // travel. travel_base takes in every hop's reload, so that travel counts
    // the tracking steps alone.
    logic signed [17:0] travel_base;
    logic signed [17:0] travel;
    logic signed [7:0]  slope_up_now;
    logic signed [7:0]  slope_down_now;
    logic signed [26:0] shift_up_product;
    logic signed [26:0] shift_down_product;
    logic signed [15:0] shift_up;
    logic signed [15:0] shift_down;

    assign travel             = $signed({5'd0, accumulator}) - travel_base;
    assign slope_up_now       = slope_up[(band == 3'd7) ? 3'd6 : band];
    assign slope_down_now     = slope_down[(band == 3'd0) ? 3'd0 : band - 3'd1];
    assign shift_up_product   = travel * slope_up_now;
    assign shift_down_product = travel * slope_down_now;
    assign shift_up           = 16'(shift_up_product >>> SLOPE_SHIFT);
    assign shift_down         = 16'(shift_down_product >>> SLOPE_SHIFT);

    // ------------------------------------------------------------------------
    // Accumulator step and rails
    // ------------------------------------------------------------------------
    logic        parked;
    logic        relearn;
    logic        relearn_down;
    logic        coarse;
    logic [2:0]  fine_shift;
    logic [2:0]  hop_shift;
    logic [2:0]  step_shift;
    logic [12:0] step;
    logic [13:0] sum_up;
    logic [13:0] sum_down;
    logic signed [18:0] sum_hop_up;
    logic signed [18:0] sum_hop_down;
    logic [12:0] up_saturated;
    logic [12:0] down_saturated;
    logic [12:0] stepped;
    logic [12:0] hop_up_value;
    logic [12:0] hop_down_value;
    logic [12:0] accumulator_next;
    logic [2:0]  band_next;
    logic [8:0]  code_next;
    logic [6:0]  blank;
    logic        at_top;
    logic        at_bottom;
    logic        hop_up;
    logic        hop_down;
    logic        hop;
    logic        rail_lost;

    // The coarse gear serves acquisition. After a band hop with lock high the
    // hop gear, twice the fine step, runs until the landing code is learned.
    // The coarse gear would follow the supply ripple with runs past twice the
    // reach, and the hop gear lags it as the fine gear does.
    assign coarse       = !lock || relearn;
    // lock_shift above 4 would step nothing, so it acts as 4 (1/16 code)
    assign fine_shift   = (ctrl_lock_shift > 3'd4) ? 3'd4 : ctrl_lock_shift;
    assign hop_shift    = (fine_shift > {1'b0, ctrl_track_shift}) ? fine_shift - 3'd1
                                                                   : {1'b0, ctrl_track_shift};
    assign step_shift   = !lock ? {1'b0, ctrl_track_shift} : relearn ? hop_shift : fine_shift;
    assign step         = 13'd16 >> step_shift;
    assign sum_up       = {1'b0, accumulator} + {1'b0, (miss ? MISS_STEP : step)};
    assign sum_down     = {1'b0, accumulator} - {1'b0, step};
    assign sum_hop_up   = $signed({6'd0, accumulator}) - $signed({6'd0, CODE_MAX, 4'd0}) +
                          $signed({6'd0, land_up_now, 4'd0}) - 19'(shift_up);
    assign sum_hop_down = $signed({6'd0, accumulator}) + $signed({6'd0, land_down_now, 4'd0}) +
                          19'(shift_down);

    assign up_saturated   = sum_up[13] ? 13'h1FFF : sum_up[12:0];
    assign down_saturated = sum_down[13] ? 13'd0 : sum_down[12:0];
    assign stepped        = (miss || !early_sample) ? up_saturated : down_saturated;

    // A miss is not a decision, so it never takes a rail.
    assign at_top    = (blank == 7'd0) && !parked && !miss && (code == CODE_MAX) && !early_sample;
    assign at_bottom = (blank == 7'd0) && !parked && !miss && (code == 9'd0) && early_sample;
    assign hop_up    = at_top && (band != 3'd7);
    assign hop_down  = at_bottom && (band != 3'd0);
    assign hop       = hop_up || hop_down;
    assign rail_lost = (at_top && (band == 3'd7)) || (at_bottom && (band == 3'd0));

    // A reload saturates at 0 and at 511 + 15/16.
    function automatic logic [12:0] saturated(input logic signed [18:0] value);
        if (value < 0)              return 13'd0;
        else if (value > 19'sd8191) return 13'h1FFF;
        else                        return value[12:0];
    endfunction

    // A value in sixteenths rounded half up and saturated to a code
    function automatic logic [8:0] code_of(input logic signed [18:0] sixteenths);
        if (sixteenths < -19'sd8)        return 9'd0;
        else if (sixteenths > 19'sd8183) return CODE_MAX;
        else                             return 9'((sixteenths + 19'sd8) >>> 4);
    endfunction

    assign hop_up_value   = saturated(sum_hop_up);
    assign hop_down_value = saturated(sum_hop_down);

    assign accumulator_next = hop_up ? hop_up_value : hop_down ? hop_down_value : stepped;
    assign band_next        = hop_up ? band + 3'd1 : hop_down ? band - 3'd1 : band;

    // Round half up, then saturate 512 to the top code
    function automatic logic [8:0] round_code(input logic [9:0] value);
        logic [9:0] sum;
        sum = {1'b0, value[9:1]} + {9'd0, value[0]};
        return sum[9] ? CODE_MAX : sum[8:0];
    endfunction

    assign code_next = round_code(accumulator_next[12:3]);

    // ------------------------------------------------------------------------
    // Decision runs and lock qualification
    // ------------------------------------------------------------------------
    // equal_run counts equal decisions, and run_moved sums the steps that they
    // took, in 1/16 code. A hop restarts both, a miss leaves them, and lock's
    // rise clears run_moved. In hold, equal_run counts decisions against the
    // parked code while run_moved stays at zero.
    logic        early_last;
    logic        new_run;
    logic [8:0]  equal_run;
    logic [8:0]  equal_run_next;
    logic [9:0]  run_moved;
    logic [9:0]  run_moved_next;
    logic [10:0] run_sum;
    logic        range_lost;
    logic        hold_resume;
    logic [7:0]  lock_count;
    logic [7:0]  lock_count_next;
    logic        good_cycle;
    logic        within_reach;
    logic        turned;
    logic [8:0]  lock_base;
    logic [8:0]  lock_span;
    logic        window_still;
    logic [9:0]  reach_moved;

    assign new_run        = (equal_run == 9'd0) || (early_sample != early_last);
    assign equal_run_next = miss ? equal_run :
                            new_run ? 9'd1 :
                            (equal_run == 9'h1FF) ? equal_run : equal_run + 9'd1;

    assign run_sum        = {1'b0, run_moved} + 11'(step);
    assign run_moved_next = parked ? 10'd0 :
                            miss ? run_moved :
                            new_run ? 10'(step) :
                            run_sum[10] ? 10'h3FF : run_sum[9:0];

    // A ring drifting by more than the injection's peak correction slips, and
    // only the decisions show it, so the code moved by one run is held to the
    // reach while lock is high.
    // In the coarse gear the loop's own limit cycle swings the code about 1.75
    // codes either side of where it settles, so a run there moves up to twice the
    // ring's frequency error and is held to twice the reach.
    assign reach_moved = coarse ? {reach, 5'd0} : {1'b0, reach, 4'd0};
    assign range_lost  = lock && !parked && !hop && (run_moved_next > reach_moved);
    assign hold_resume = parked && (equal_run_next >= HOLD_RUN);

    // A decision qualifies lock only while its run stays inside the reach, and
    // lock rises only where the decisions turn. A coarse run inside twice the
    // reach can still be slewing towards a ring several codes away, and the fine
    // gear would then run on past the reach and drop lock again.
    assign turned          = !miss && (equal_run != 9'd0) && (early_sample != early_last);
    assign within_reach    = run_moved_next <= reach_moved;

    // A ring outside the injection range slips, the divider's reload keeps one
    // edge a period, and the decisions form a sawtooth of short runs that each
    // pass the test above. Over the lock window such a loop walks the code one
    // way, so lock also needs the code back within the reach of where the window
    // began.
    assign lock_span       = (code >= lock_base) ? code - lock_base : lock_base - code;
    assign window_still    = lock_span <= {4'd0, reach};
    assign good_cycle      = (edges == 4'd1) && !hop && (equal_run_next < LOCK_RUN) && within_reach &&
                             ctrl_inj_en;
    assign lock_count_next = (lock_count == 8'hFF) ? lock_count : lock_count + 8'd1;

    // ------------------------------------------------------------------------
    // Divider count check
    // ------------------------------------------------------------------------
    logic [6:0] track_cycle;
    logic [7:0] track_edges;
    logic [8:0] track_total;
    logic       track_count_bad;
    logic       lock_seen;

    assign track_total     = {1'b0, track_edges} + {5'd0, edges};
    assign track_count_bad = (track_cycle == COUNT_LAST) &&
                             ((track_total < COUNT_LOW) || (track_total > COUNT_HIGH));

    // ------------------------------------------------------------------------
    // Hold
    // ------------------------------------------------------------------------
    logic [5:0]  hold_samples;
    logic [14:0] hold_sum;
    logic [14:0] hold_total;
    logic        hold_gather;
    logic        hold_park;
    logic        hold_settled;
    logic [15:0] recheck_count;
    logic        recheck_due;

    assign hold_total  = hold_sum + {6'd0, code};
    assign hold_gather = ctrl_hold && lock && !parked;
    assign hold_settled = equal_run_next < HOLD_RUN;
    assign hold_park   = hold_gather && hold_settled && (hold_samples == HOLD_LAST_SAMPLE) && !hop;
    assign recheck_due = parked && (recheck_count == 16'((32'd1 << recheck) - 32'd1));

    // ------------------------------------------------------------------------
    // Sequencer, searches and tracking
    // ------------------------------------------------------------------------
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [FILTER_WIDTH-1:0] filter_count;
    logic                  filter_wait;
    logic                  start_preset;
    logic [2:0]            search_band;
    logic [8:0]            search_code;
    logic                  pair_down;
    logic                  pair_reference;
    logic [2:0]            pair_band;
    logic [13:0]           offset_fine;
    logic                  trial_fine;
    logic [2:0]            up_last;
    logic [2:0]            down_last;
    logic [2:0]            pair_target;
    logic                  pair_next_down;
    logic [2:0]            pair_next_band;
    logic                  climb;
    logic                  climb_next;
    logic                  band_accept;
    logic [2:0]            band_choice;

    assign up_last        = (search_band == 3'd7) ? 3'd6 : search_band;
    assign down_last      = (search_band == 3'd7) ? 3'd7 : search_band + 3'd1;
    assign pair_target    = pair_down ? pair_band - 3'd1 : pair_band + 3'd1;
    assign pair_next_down = pair_down || (pair_band == up_last);
    assign pair_next_band = (pair_down || pair_band != up_last) ? pair_band + 3'd1 : 3'd1;

    // An up landing search climbs from a kept code 256 in steps of 16 codes,
    // so no trial runs far above the reference, which may lie near 1.25 N fref.
    assign climb_next  = !pair_down && search_keep && (climb || search_bit == 4'd8) &&
                         (code < CLIMB_LAST);

    assign band_accept = (window_total <= BAND_LIMIT);
    assign band_choice = (band_accept || band == 3'd0) ? band : band - 3'd1;

    // The reference and the last two trials of a landing search count over
    // 512 N cycles, as finely as a ring-edge count over 512 cycles.
    assign offset_fine = {ctrl_ratio, 9'd0};
    assign trial_fine  = (search_bit_next <= 4'd1);

    // The first decision after the hop blanking that differs from the one
    // before it marks where the code settled in the new band.
    logic learn;

    assign learn = relearn && !miss && (blank == 7'd0) && (early_sample != early_last);

    // ------------------------------------------------------------------------
    // Gear change at the middle of the last swing
    // ------------------------------------------------------------------------
    // Lock rises where the decisions turn, which is an end of the coarse gear's
    // limit cycle, up to two codes from where the ring settles. The fine gear
    // would take 16 decisions a code to walk back from there, so at lock's rise
    // the accumulator takes the middle of this turn and the one before it.
    logic [12:0] swing_end;
    logic        swing_seen;
    logic [13:0] swing_sum;
    logic [12:0] swing_mid;
    logic [12:0] swing_span;
    logic        swing_near;

    assign swing_sum  = {1'b0, swing_end} + {1'b0, accumulator};
    assign swing_mid  = 13'(swing_sum >> 1);
    assign swing_span = (swing_end >= accumulator) ? swing_end - accumulator : accumulator - swing_end;
    // A coarse run is held to twice the reach, so a wider swing is no limit cycle.
    assign swing_near = swing_seen && (swing_span <= {3'd0, reach, 5'd0});

    // The landing learned after a hop is the middle of the last swing, where
    // the fine gear then starts, stored as the landing at zero travel.
    logic        [12:0] learn_middle;
    logic signed [17:0] learn_travel;
    logic signed [7:0]  learn_slope;
    logic signed [26:0] learn_product;
    logic signed [15:0] learn_shift;
    logic signed [18:0] learn_sum;
    logic        [8:0]  learn_code;

    assign learn_middle  = swing_near ? swing_mid : accumulator;
    assign learn_travel  = $signed({5'd0, learn_middle}) - travel_base;
    assign learn_slope   = relearn_down ? slope_down[band] : slope_up[band - 3'd1];
    assign learn_product = learn_travel * learn_slope;
    assign learn_shift   = 16'(learn_product >>> SLOPE_SHIFT);
    assign learn_sum     = relearn_down ? $signed({6'd0, learn_middle}) - 19'(learn_shift)
                                        : $signed({6'd0, learn_middle}) + 19'(learn_shift);
    assign learn_code    = code_of(learn_sum);

    always_ff @(posedge clk or negedge rst_n) begin
        logic enter_trim;
        logic enter_track;
        logic enter_band;
        logic lose_lock;

        if (!rst_n) begin
            state          <= STATE_IDLE;
            bias_en        <= 1'b0;
            settle         <= 1'b0;
            boost          <= 1'b0;
            filter_wait    <= 1'b0;
            filter_count   <= '0;
            inj_en         <= 1'b0;
            trim           <= 3'd4;
            band           <= 3'd4;
            band_sel       <= thermometer(3'd4);
            code           <= 9'd126;
            accumulator    <= {9'd126, 4'd0};
            wait_count     <= '0;
            start_preset   <= 1'b0;
            blank          <= 7'd0;
            early_last     <= 1'b0;
            equal_run      <= 9'd0;
            run_moved      <= 10'd0;
            relearn        <= 1'b0;
            relearn_down   <= 1'b0;
            travel_base    <= 18'sd0;
            lock_count     <= 8'd0;
            lock_base      <= 9'd0;
            swing_end      <= 13'd0;
            swing_seen     <= 1'b0;
            lock           <= 1'b0;
            lol            <= 1'b0;
            cal_fail       <= 1'b0;
            window_request <= 1'b0;
            window_length  <= WINDOW_COARSE;
            search_bit     <= 4'd0;
            search_base    <= 9'd0;
            search_limit   <= 14'd0;
            trial_short    <= 1'b0;
            search_band    <= 3'd0;
            search_code    <= 9'd0;
            pair_down      <= 1'b0;
            pair_reference <= 1'b0;
            pair_band      <= 3'd0;
            climb          <= 1'b0;
            track_cycle    <= 7'd0;
            track_edges    <= 8'd0;
            lock_seen      <= 1'b0;
            parked         <= 1'b0;
            hold_samples   <= 6'd0;
            hold_sum       <= 15'd0;
            recheck_count  <= 16'd0;
            for (int i = 0; i < 7; i++) begin
                land_up[i]   <= LAND_UP_NOMINAL;
                land_down[i] <= LAND_DOWN_NOMINAL;
            end
        end else begin
            enter_trim     = 1'b0;
            enter_track    = 1'b0;
            enter_band     = 1'b0;
            lose_lock      = 1'b0;
            window_request <= 1'b0;

            // status clears, then the sticky sets below win
            if (write_status && pwdata[1]) lol      <= 1'b0;
            if (write_status && pwdata[2]) cal_fail <= 1'b0;
            if (ratio_refused)             cal_fail <= 1'b1;

            if (write_ctrl && !pwdata[0]) begin
                state       <= STATE_IDLE;
                bias_en     <= 1'b0;
                settle      <= 1'b0;
                boost       <= 1'b0;
                filter_wait <= 1'b0;
                inj_en      <= 1'b0;
                lock        <= 1'b0;
                lock_count  <= 8'd0;
                parked      <= 1'b0;
            end else if (start_request) begin
                state        <= STATE_SETTLE;
                bias_en      <= 1'b1;
                settle       <= 1'b1;
                boost        <= 1'b1;
                filter_wait  <= 1'b0;
                inj_en       <= 1'b0;
                lock         <= 1'b0;
                lock_count   <= 8'd0;
                parked       <= 1'b0;
                wait_count   <= '0;
                start_preset <= pwdata[2];
                if (pwdata[2]) begin
                    trim        <= preset_trim;
                    band        <= preset_band;
                    band_sel    <= thermometer(preset_band);
                    code        <= preset_code;
                    accumulator <= {preset_code, 4'd0};
                    for (int i = 0; i < 7; i++) begin
                        land_up[i]   <= LAND_UP_NOMINAL;
                        land_down[i] <= LAND_DOWN_NOMINAL;
                    end
                end
            end else if (restart) begin
                // A new ratio needs new codes, so the cold start runs again.
                // In SETTLE the bias wait begins again, later states go
                // straight to the trim search.
                lock         <= 1'b0;
                lock_count   <= 8'd0;
                inj_en       <= 1'b0;
                parked       <= 1'b0;
                start_preset <= 1'b0;
                if (state == STATE_SETTLE) begin
                    wait_count  <= '0;
                    settle      <= 1'b1;
                    boost       <= 1'b1;
                    filter_wait <= 1'b0;
                end else begin
                    enter_trim = 1'b1;
                end
            end else begin
                case (state)

                    // bias wait, then the filter's wait after a preset start
                    STATE_SETTLE: begin
                        if (filter_wait) begin
                            filter_count <= filter_count + 1'b1;
                            if (filter_count == FILTER_LAST) begin
                                filter_wait <= 1'b0;
                                enter_track = 1'b1;
                            end
                        end else if (wait_count == WAIT_LAST) begin
                            boost <= 1'b0;
                            if (start_preset) begin
                                settle       <= 1'b0;
                                filter_count <= '0;
                                if (FILTER_SKIP) enter_track = 1'b1;
                                else             filter_wait <= 1'b1;
                            end else begin
                                enter_trim = 1'b1;
                            end
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    // trim search, upward at band 4, code 126, then the filter's wait
                    STATE_TRIM: begin
                        if (filter_wait) begin
                            filter_count <= filter_count + 1'b1;
                            if (filter_count == FILTER_LAST) begin
                                filter_wait <= 1'b0;
                                enter_band = 1'b1;
                            end
                        end else if (window_done) begin
                            if (window_total >= 14'(WINDOW_COARSE) || trim == 3'd7) begin
                                settle       <= 1'b0;
                                filter_count <= '0;
                                if (FILTER_SKIP) enter_band = 1'b1;
                                else             filter_wait <= 1'b1;
                            end else begin
                                trim           <= trim + 3'd1;
                                window_request <= 1'b1;
                            end
                        end
                    end

                    // band search, upward at code 256
                    STATE_BAND: begin
                        if (window_done) begin
                            if (band_accept && band != 3'd7) begin
                                band           <= band + 3'd1;
                                band_sel       <= thermometer(band + 3'd1);
                                window_request <= 1'b1;
                            end else begin
                                state          <= STATE_CODE;
                                search_band    <= band_choice;
                                band           <= band_choice;
                                band_sel       <= thermometer(band_choice);
                                code           <= 9'd256;
                                search_base    <= 9'd0;
                                search_bit     <= 4'd8;
                                search_limit   <= 14'(WINDOW_COARSE);
                                window_length  <= WINDOW_COARSE;
                                window_request <= 1'b1;
                            end
                        end
                    end

                    // binary code search, then a check at the result
                    STATE_CODE: begin
                        if (window_done) begin
                            if (search_bit == 4'd9) begin
                                if (window_total >= VERIFY_LOW && window_total <= VERIFY_HIGH) begin
                                    state          <= STATE_OFFSET;
                                    pair_down      <= 1'b0;
                                    pair_reference <= 1'b1;
                                    pair_band      <= 3'd0;
                                    band           <= 3'd0;
                                    band_sel       <= thermometer(3'd0);
                                    code           <= CODE_MAX;
                                    window_length  <= offset_fine;
                                    trial_short    <= 1'b0;
                                    window_request <= 1'b1;
                                    for (int i = 0; i < 7; i++) begin
                                        land_up[i]   <= LAND_UP_NOMINAL;
                                        land_down[i] <= LAND_DOWN_NOMINAL;
                                    end
                                end else begin
                                    state    <= STATE_FAIL;
                                    bias_en  <= 1'b0;
                                    cal_fail <= 1'b1;
                                end
                            end else if (search_last) begin
                                search_code    <= search_result;
                                code           <= search_result;
                                search_bit     <= 4'd9;
                                window_length  <= WINDOW_FINE;
                                window_request <= 1'b1;
                            end else begin
                                search_base    <= search_result;
                                search_bit     <= search_bit_next;
                                code           <= search_trial_next;
                                window_length  <= (search_bit_next <= 4'd1) ? WINDOW_FINE
                                                                            : WINDOW_COARSE;
                                search_limit   <= (search_bit_next <= 4'd1) ? 14'(WINDOW_FINE)
                                                                            : 14'(WINDOW_COARSE);
                                window_request <= 1'b1;
                            end
                        end
                    end

                    // landing codes of adjacent bands, up pairs then down pairs
                    STATE_OFFSET: begin
                        if (window_done) begin
                            if (pair_reference) begin
                                pair_reference <= 1'b0;
                                climb          <= 1'b0;
                                search_limit   <= window_total;
                                search_base    <= 9'd0;
                                search_bit     <= 4'd8;
                                band           <= pair_target;
                                band_sel       <= thermometer(pair_target);
                                code           <= 9'd256;
                                window_length  <= WINDOW_OFFSET;
                                trial_short    <= 1'b1;
                                window_request <= 1'b1;
                            end else if (climb_next) begin
                                climb          <= 1'b1;
                                search_base    <= code;
                                search_bit     <= CLIMB_BIT;
                                code           <= code + CLIMB_STEP;
                                window_request <= 1'b1;
                            end else if (!search_last) begin
                                climb          <= 1'b0;
                                search_base    <= search_result;
                                search_bit     <= search_bit_next;
                                code           <= search_trial_next;
                                window_length  <= trial_fine ? offset_fine : WINDOW_OFFSET;
                                trial_short    <= !trial_fine;
                                window_request <= 1'b1;
                            end else begin
                                // Pairs above the last one measured copy its
                                // landing code, because their settings would
                                // run the ring above 1.25 N fref.
                                for (int i = 0; i < 7; i++) begin
                                    if (!pair_down && 3'(i) >= pair_band)
                                        land_up[i] <= search_result;
                                    if (pair_down && 3'(i) >= pair_band - 3'd1)
                                        land_down[i] <= search_result;
                                end

                                if (pair_down && pair_band == down_last) begin
                                    band        <= search_band;
                                    band_sel    <= thermometer(search_band);
                                    code        <= search_code;
                                    accumulator <= {search_code, 4'd0};
                                    enter_track = 1'b1;
                                end else begin
                                    pair_down      <= pair_next_down;
                                    pair_band      <= pair_next_band;
                                    pair_reference <= 1'b1;
                                    band           <= pair_next_band;
                                    band_sel       <= thermometer(pair_next_band);
                                    code           <= pair_next_down ? 9'd0 : CODE_MAX;
                                    window_length  <= offset_fine;
                                    trial_short    <= 1'b0;
                                    window_request <= 1'b1;
                                end
                            end
                        end
                    end

                    // frequency tracking and hold
                    STATE_TRACK: begin
                        inj_en     <= ctrl_inj_en;
                        early_last <= early_sample;
                        band       <= band_next;
                        band_sel   <= thermometer(band_next);

                        if (hop)                blank <= HOP_BLANK;
                        else if (blank != 7'd0) blank <= blank - 7'd1;

                        // landing code learned after each hop
                        if (hop) begin
                            relearn      <= 1'b1;
                            relearn_down <= hop_down;
                        end else if (learn) begin
                            relearn <= 1'b0;
                            if (relearn_down) land_down[band]      <= learn_code;
                            else              land_up[band - 3'd1] <= learn_code;
                        end
                        if (hop)
                            travel_base <= travel_base + $signed({5'd0, accumulator_next}) -
                                           $signed({5'd0, accumulator});

                        // code: parked, parking at the mean, or stepping
                        if (parked && !miss) begin
                            if (recheck_due || hold_resume || !ctrl_hold) begin
                                parked       <= 1'b0;
                                hold_samples <= 6'd0;
                                hold_sum     <= 15'd0;
                            end
                            recheck_count <= recheck_count + 16'd1;
                        end else if (hold_park) begin
                            parked        <= 1'b1;
                            recheck_count <= 16'd0;
                            accumulator   <= hold_total[14:2];
                            code          <= round_code(hold_total[14:5]);
                        end else begin
                            parked      <= 1'b0;
                            accumulator <= learn ? learn_middle : accumulator_next;
                            code        <= learn ? round_code(learn_middle[12:3]) : code_next;
                            // A hop starts the mean again, so a park never
                            // mixes the codes of two bands. So does a run of
                            // equal decisions, so a ring pushed out of the
                            // injection range runs on to the range limit.
                            if (hold_gather && hold_settled && !hop) begin
                                hold_samples <= hold_samples + 6'd1;
                                hold_sum     <= hold_total;
                            end else begin
                                hold_samples <= 6'd0;
                                hold_sum     <= 15'd0;
                            end
                        end

                        // ends of the swing
                        if (hop) begin
                            swing_seen <= 1'b0;
                        end else if (turned && !parked) begin
                            swing_end  <= accumulator;
                            swing_seen <= 1'b1;
                        end

                        // decision run
                        if (hop || hold_resume || hold_park) begin
                            equal_run <= 9'd0;
                            run_moved <= 10'd0;
                        end else begin
                            equal_run <= equal_run_next;
                            run_moved <= run_moved_next;
                        end

                        // divider count over 128 cycles
                        track_cycle <= track_cycle + 7'd1;
                        if (track_cycle == COUNT_LAST) begin
                            track_edges <= 8'd0;
                            lock_seen   <= lock;
                        end else begin
                            track_edges <= (track_total[8]) ? 8'hFF : track_total[7:0];
                            if (lock) lock_seen <= 1'b1;
                        end

                        lose_lock = rail_lost || (lock && range_lost) ||
                                    (track_count_bad && (lock || lock_seen));

                        if (lose_lock) begin
                            lol        <= 1'b1;
                            enter_trim = 1'b1;
                        end else if (miss || !ctrl_inj_en) begin
                            lock       <= 1'b0;
                            lock_count <= 8'd0;
                        end else if (good_cycle) begin
                            lock_count <= lock_count_next;
                            if (lock_count == 8'd0) lock_base <= code;
                            if (lock_count_next >= lock_cycles && (lock || turned)) begin
                                if (lock || window_still) begin
                                    lock <= 1'b1;
                                    // The divider count restarts at lock's rise, so no
                                    // window judged in lock holds a slip of the
                                    // acquisition before it.
                                    if (!lock) begin
                                        run_moved   <= 10'd0;
                                        track_cycle <= 7'd0;
                                        track_edges <= 8'd0;
                                    end
                                    if (!lock && swing_near) begin
                                        accumulator <= swing_mid;
                                        code        <= round_code(swing_mid[12:3]);
                                    end
                                end else begin
                                    lock_count <= 8'd0;
                                end
                            end
                        end else begin
                            lock_count <= 8'd0;
                        end
                    end

                    default: ;
                endcase
            end

            // band search after the filter's wait
            if (enter_band) begin
                state          <= STATE_BAND;
                band           <= 3'd0;
                band_sel       <= thermometer(3'd0);
                code           <= 9'd256;
                window_request <= 1'b1;
            end

            // tracking from the preset or the searched codes
            if (enter_track) begin
                state        <= STATE_TRACK;
                travel_base  <= (state == STATE_OFFSET) ? $signed({5'd0, search_code, 4'd0})
                                                        : $signed({5'd0, accumulator});
                inj_en       <= ctrl_inj_en;
                blank        <= 7'd0;
                equal_run    <= 9'd0;
                run_moved    <= 10'd0;
                relearn      <= 1'b0;
                lock_count   <= 8'd0;
                track_cycle  <= 7'd0;
                track_edges  <= 8'd0;
                lock_seen    <= 1'b0;
                hold_samples <= 6'd0;
                hold_sum     <= 15'd0;
                swing_seen   <= 1'b0;
            end

            // cold start from the trim search
            if (enter_trim) begin
                state          <= STATE_TRIM;
                bias_en        <= 1'b1;
                settle         <= 1'b1;
                boost          <= 1'b0;
                filter_wait    <= 1'b0;
                relearn        <= 1'b0;
                inj_en         <= 1'b0;
                lock           <= 1'b0;
                lock_count     <= 8'd0;
                parked         <= 1'b0;
                trim           <= 3'd0;
                band           <= TRIM_SEARCH_BAND;
                band_sel       <= thermometer(TRIM_SEARCH_BAND);
                code           <= TRIM_SEARCH_CODE;
                accumulator    <= {TRIM_SEARCH_CODE, 4'd0};
                window_length  <= WINDOW_COARSE;
                trial_short    <= 1'b0;
                window_request <= 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Fine DAC bits
    // ------------------------------------------------------------------------
    // In the fine gear a step is 1/16 code, but a DAC that took the rounded code
    // would hold the ring on one code while the accumulator walks through it, and
    // the loop hunts a code either side of where it settles. The DAC therefore
    // takes a first-order sigma-delta of the accumulator's four fraction bits,
    // whose mean over 16 cycles is the accumulator. It runs one cycle behind the
    // accumulator, so its output is a register.
    logic [3:0] residue;
    logic [4:0] residue_sum;
    logic [9:0] dither_sum;
    logic [8:0] dither_code;
    logic       dither_on;
    logic [8:0] dac_code;

    assign residue_sum = {1'b0, residue} + {1'b0, accumulator[3:0]};
    assign dither_sum  = {1'b0, accumulator[12:4]} + {9'd0, residue_sum[4]};
    assign dither_on   = (state == STATE_TRACK) && !coarse;
    assign dac_code    = dither_on ? dither_code : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue     <= 4'd0;
            dither_code <= 9'd0;
        end else if (state != STATE_TRACK) begin
            residue     <= 4'd0;
            dither_code <= code;
        end else begin
            residue     <= residue_sum[3:0];
            dither_code <= dither_sum[9] ? CODE_MAX : dither_sum[8:0];
        end
    end

    assign fine = dac_code[8:3];
    assign sub  = dac_code[2:0];

endmodule
