// ----------------------------------------------------------------------------
// divider_model.sv  behavioural divider for the loop's settling run
// ----------------------------------------------------------------------------
`timescale 1ps/1ps

module divider_model #(
    parameter int CLK_TO_OUT_PS = 80,
    parameter int START_COUNT   = 0
) (
    input  logic       clk,
    input  logic       load,
    input  logic [4:0] ratio,
    output logic       div_out
);

    logic [4:0] count = START_COUNT;
    logic       armed = 1'b0;
    logic       out_now = 1'b0;

    // Load catch
    // The pulse may hold no clock edge, so its rising edge arms the reload.
    always @(posedge load) armed <= 1'b1;

    // Count and reload
    // count holds the clock edges since the last terminal count or injected edge.
    // The reload edge is the first edge after the pulse, one edge past the
    // injected one, and it wins over a terminal count on the same edge.
    always @(posedge clk) begin
        if (armed && !load) begin
            armed <= 1'b0;
            count <= 5'd1;
            if (count + 5'd1 == ratio / 2) out_now <= 1'b0;
        end else if (count + 5'd1 >= ratio) begin
            count   <= 5'd0;
            out_now <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count + 5'd1 == ratio / 2) out_now <= 1'b0;
        end
    end

    always @(out_now) div_out <= #(CLK_TO_OUT_PS) out_now;

endmodule
