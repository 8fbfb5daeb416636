// ----------------------------------------------------------------------------
// divider_model.sv  behavioural divider for the loop's settling run
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module divider_model #(
    parameter int CLK_TO_OUT_PS    = 80,
    parameter int RELOAD_AFTER_PS  = 400,
    parameter int SAMPLE_AFTER_PS  = 190,
    parameter int START_COUNT      = 0
) (
    input  logic       clk,
    input  logic       load,
    input  logic [4:0] ratio,
    output logic       div_out
);

    logic [4:0] count = START_COUNT;
    logic       armed = 1'b0;
    logic       counted_level = 1'b1;
    logic       out_now = 1'b0;
    realtime    ready_at = 0.0;

    initial div_out = 1'b0;

    // Load catch and tap choice
    // The tap that is high SAMPLE_AFTER_PS after the pulse ends is counted from
    // then on: clk rising while clk is high, clk falling (tapn rising) while it
    // is low. The reload is decided RELOAD_AFTER_PS after the pulse ends.
    always @(negedge load) begin
        armed    <= 1'b1;
        ready_at <= $realtime + RELOAD_AFTER_PS;
        #(SAMPLE_AFTER_PS) counted_level <= clk;
    end

    // Count and reload
    // count holds the counted edges since the injected edge or the last terminal
    // count. The reload edge is one edge past the injected one, and it wins over a
    // terminal count on the same edge.
    always @(clk) begin
        if (clk === counted_level) begin
            if (armed && $realtime >= ready_at) begin
                armed <= 1'b0;
                count <= 5'd1;
                if (5'd1 == ratio / 2) out_now <= 1'b0;
            end else if (count + 5'd1 >= ratio) begin
                count   <= 5'd0;
                out_now <= 1'b1;
            end else begin
                count <= count + 5'd1;
                if (count + 5'd1 == ratio / 2) out_now <= 1'b0;
            end
        end
    end

    always @(out_now) div_out <= #(CLK_TO_OUT_PS) out_now;

endmodule
