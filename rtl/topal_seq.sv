`timescale 1ns / 1ps

// Power-up sequencer for the TOPAL reference. A rising en is brought into the clk
// domain by two flip-flops, and the second one releases power-down (pd_n). ready is
// asserted READY_COUNT clock cycles later, when the reference has settled. A low en
// or rst_n clears every flop at once, so the macro powers down with the clock stopped.
module topal_seq #(
    parameter int READY_COUNT = 96
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd_n,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_COUNT + 1);

    logic             clear_n;
    logic [1:0]       sync;
    logic [WIDTH-1:0] count;

    assign clear_n = rst_n & en;
    assign pd_n    = sync[1];

    // enable synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    // settling count
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (pd_n && !ready) begin
            count <= count + 1'b1;
            ready <= (count == WIDTH'(READY_COUNT - 1));
        end
    end

endmodule
