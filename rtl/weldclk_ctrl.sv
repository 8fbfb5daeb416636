// ----------------------------------------------------------------------------
// weldclk_ctrl.sv  tracking logic and registers of the clock multiplier
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module weldclk_ctrl #(
    parameter int BIAS_WAIT_CYCLES = 500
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
    localparam logic [2:0]  STATE_IDLE          = 3'd0;
    localparam logic [2:0]  STATE_SETTLE        = 3'd1;
    localparam logic [2:0]  STATE_TRACK         = 3'd2;
    localparam logic [2:0]  STATE_FAIL          = 3'd7;

    localparam logic [4:0]  ADDR_CTRL           = 5'h00;
    localparam logic [4:0]  ADDR_STATUS         = 5'h04;
    localparam logic [4:0]  ADDR_CODES          = 5'h08;
    localparam logic [4:0]  ADDR_LOCKCFG        = 5'h0C;
    localparam logic [4:0]  ADDR_ID             = 5'h10;

    localparam logic [31:0] ID_VALUE            = 32'h5743_4B01;

    localparam logic [4:0]  RATIO_MIN           = 5'd8;
    localparam logic [4:0]  RATIO_MAX           = 5'd16;

    localparam logic [8:0]  CODE_MAX            = 9'd511;
    localparam logic [8:0]  BAND_OFFSET_NOMINAL = 9'd260;
    localparam logic [12:0] MISS_STEP           = 13'd128;    // 8 codes in 9.4
    localparam logic [6:0]  HOP_BLANK           = 7'd64;
    localparam logic [4:0]  EARLY_RUN_MAX       = 5'd16;

    localparam int          WAIT_WIDTH          = $clog2(BIAS_WAIT_CYCLES + 1);
    localparam logic [WAIT_WIDTH-1:0] WAIT_LAST = WAIT_WIDTH'(BIAS_WAIT_CYCLES - 1);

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

    logic [2:0]  preset_trim;
    logic [2:0]  preset_band;
    logic [8:0]  preset_code;

    logic [7:0]  lock_cycles;
    logic [3:0]  recheck;

    logic [2:0]  band;
    logic [8:0]  code;
    logic [12:0] accumulator;
    logic [8:0]  band_offset;

    // ------------------------------------------------------------------------
    // APB decode
    // ------------------------------------------------------------------------
    logic access;
    logic write_ctrl;
    logic write_status;
    logic write_codes;
    logic write_lockcfg;
    logic address_valid;

    assign access        = psel & penable;
    assign write_ctrl    = access & pwrite & (paddr == ADDR_CTRL);
    assign write_status  = access & pwrite & (paddr == ADDR_STATUS);
    assign write_codes   = access & pwrite & (paddr == ADDR_CODES);
    assign write_lockcfg = access & pwrite & (paddr == ADDR_LOCKCFG);
    assign address_valid = (paddr[1:0] == 2'b00) && (paddr <= ADDR_ID);

    assign pready  = 1'b1;
    assign pslverr = access & ~address_valid;

    always_comb begin
        case (paddr)
            ADDR_CTRL:    prdata = {10'd0, ctrl_track_shift, 2'd0, ctrl_pw, 3'd0, ctrl_ratio,
                                    3'd0, ctrl_hold, ctrl_inj_en, ctrl_preset, 1'b0, ctrl_en};
            ADDR_STATUS:  prdata = {25'd0, state, 1'b0, cal_fail, lol, lock};
            ADDR_CODES:   prdata = {13'd0, trim, 1'b0, band, 3'd0, code};
            ADDR_LOCKCFG: prdata = {20'd0, recheck, lock_cycles};
            ADDR_ID:      prdata = ID_VALUE;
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
    assign running       = (state == STATE_SETTLE) || (state == STATE_TRACK);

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
            preset_trim      <= 3'd4;
            preset_band      <= 3'd4;
            preset_code      <= 9'd126;
            lock_cycles      <= 8'd32;
            recheck          <= 4'd10;
        end else begin
            if (write_ctrl) begin
                ctrl_en          <= pwdata[0];
                ctrl_preset      <= pwdata[2];
                ctrl_inj_en      <= pwdata[3];
                ctrl_hold        <= pwdata[4];
                ctrl_pw          <= pwdata[17:16];
                ctrl_track_shift <= pwdata[21:20];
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
            end
        end
    end

    assign pw    = ctrl_pw;
    assign ratio = ctrl_ratio;

    // ------------------------------------------------------------------------
    // Divider edge counter (div_out domain)
    // ------------------------------------------------------------------------
    // rst_n is not synchronised to div_out. A release next to a div_out edge
    // can upset the first count, which is harmless because tracking starts
    // only after the bias wait.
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
    // Accumulator step and rails
    // ------------------------------------------------------------------------
    logic [12:0] step;
    logic [13:0] sum_up;
    logic [13:0] sum_down;
    logic [12:0] up_saturated;
    logic [12:0] down_saturated;
    logic [12:0] stepped;
    logic [12:0] accumulator_next;
    logic [2:0]  band_next;
    logic [8:0]  code_next;
    logic [9:0]  rounded;
    logic [6:0]  blank;
    logic        at_top;
    logic        at_bottom;
    logic        hop_up;
    logic        hop_down;
    logic        rail_lost;
    logic        rail;

    assign step     = 13'd16 >> ctrl_track_shift;
    assign sum_up   = {1'b0, accumulator} + {1'b0, (miss ? MISS_STEP : step)};
    assign sum_down = {1'b0, accumulator} - {1'b0, step};

    assign up_saturated   = sum_up[13] ? 13'h1FFF : sum_up[12:0];
    assign down_saturated = sum_down[13] ? 13'd0 : sum_down[12:0];
    assign stepped        = (miss || !early_sample) ? up_saturated : down_saturated;

    assign at_top    = (blank == 7'd0) && (code == CODE_MAX) && !early_sample;
    assign at_bottom = (blank == 7'd0) && (code == 9'd0) && early_sample;
    assign hop_up    = at_top && (band != 3'd7);
    assign hop_down  = at_bottom && (band != 3'd0);
    assign rail_lost = (at_top && (band == 3'd7)) || (at_bottom && (band == 3'd0));
    assign rail      = at_top || at_bottom;

    // Neither reload can wrap while the band offset stays at or below 510
    // codes. A calibrated offset must be clamped there.
    always_comb begin
        accumulator_next = stepped;
        band_next        = band;
        if (hop_up) begin
            accumulator_next = accumulator - {band_offset, 4'd0};
            band_next        = band + 3'd1;
        end else if (hop_down) begin
            accumulator_next = accumulator + {band_offset, 4'd0};
            band_next        = band - 3'd1;
        end
    end

    // Round half up, then saturate 512 to the top code
    assign rounded   = {1'b0, accumulator_next[12:4]} + {9'd0, accumulator_next[3]};
    assign code_next = rounded[9] ? CODE_MAX : rounded[8:0];

    // ------------------------------------------------------------------------
    // Lock qualification
    // ------------------------------------------------------------------------
    logic       early_last;
    logic [4:0] early_run;
    logic [4:0] early_run_next;
    logic [7:0] lock_count;
    logic [7:0] lock_count_next;
    logic       good_cycle;

    assign early_run_next = (early_run == 5'd0 || early_sample != early_last) ? 5'd1 :
                            (early_run == EARLY_RUN_MAX) ? EARLY_RUN_MAX : early_run + 5'd1;

    assign good_cycle      = (edges == 4'd1) && !rail && (early_run_next != EARLY_RUN_MAX);
    assign lock_count_next = (lock_count == 8'hFF) ? lock_count : lock_count + 8'd1;

    // ------------------------------------------------------------------------
    // Sequencer and tracking
    // ------------------------------------------------------------------------
    logic [WAIT_WIDTH-1:0] wait_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= STATE_IDLE;
            bias_en     <= 1'b0;
            inj_en      <= 1'b0;
            trim        <= 3'd4;
            band        <= 3'd4;
            band_sel    <= thermometer(3'd4);
            code        <= 9'd126;
            accumulator <= {9'd126, 4'd0};
            band_offset <= BAND_OFFSET_NOMINAL;
            wait_count  <= '0;
            blank       <= 7'd0;
            early_last  <= 1'b0;
            early_run   <= 5'd0;
            lock_count  <= 8'd0;
            lock        <= 1'b0;
            lol         <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin

            // status clears, then the sticky sets below win
            if (write_status && pwdata[1]) lol      <= 1'b0;
            if (write_status && pwdata[2]) cal_fail <= 1'b0;
            if (ratio_refused)             cal_fail <= 1'b1;

            if (write_ctrl && !pwdata[0]) begin
                state      <= STATE_IDLE;
                bias_en    <= 1'b0;
                inj_en     <= 1'b0;
                lock       <= 1'b0;
                lock_count <= 8'd0;
            end else if (restart) begin
                lock       <= 1'b0;
                lock_count <= 8'd0;
                inj_en     <= 1'b0;
                // Only the preset start exists. A cold start request ends in
                // FAIL with the bias off.
                if (pwdata[2]) begin
                    state       <= STATE_SETTLE;
                    bias_en     <= 1'b1;
                    trim        <= preset_trim;
                    band        <= preset_band;
                    band_sel    <= thermometer(preset_band);
                    code        <= preset_code;
                    accumulator <= {preset_code, 4'd0};
                    band_offset <= BAND_OFFSET_NOMINAL;
                    wait_count  <= '0;
                end else begin
                    state    <= STATE_FAIL;
                    bias_en  <= 1'b0;
                    cal_fail <= 1'b1;
                end
            end else begin
                case (state)

                    // bias wait
                    STATE_SETTLE: begin
                        if (wait_count == WAIT_LAST) begin
                            state      <= STATE_TRACK;
                            inj_en     <= ctrl_inj_en;
                            blank      <= 7'd0;
                            early_run  <= 5'd0;
                            lock_count <= 8'd0;
                        end else begin
                            wait_count <= wait_count + 1'b1;
                        end
                    end

                    // frequency tracking
                    STATE_TRACK: begin
                        inj_en      <= ctrl_inj_en;
                        accumulator <= accumulator_next;
                        code        <= code_next;
                        band        <= band_next;
                        band_sel    <= thermometer(band_next);
                        early_last  <= early_sample;
                        early_run   <= early_run_next;

                        if (hop_up || hop_down) blank <= HOP_BLANK;
                        else if (blank != 7'd0) blank <= blank - 7'd1;

                        if (rail_lost) lol <= 1'b1;

                        if (miss || rail) begin
                            lock       <= 1'b0;
                            lock_count <= 8'd0;
                        end else if (good_cycle) begin
                            lock_count <= lock_count_next;
                            if (lock_count_next >= lock_cycles) lock <= 1'b1;
                        end else begin
                            lock_count <= 8'd0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Fine DAC bits
    // ------------------------------------------------------------------------
    assign fine = code[8:3];
    assign sub  = code[2:0];

endmodule
