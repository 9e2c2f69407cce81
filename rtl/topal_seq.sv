`timescale 1ns / 1ps

// Power-up sequencer and trim-code latch for the TOPAL reference. A rising en is brought
// into the clk domain by two flip-flops, the second one releases power-down (pd_n), and
// ready is asserted READY_COUNT clock cycles later, when the reference has settled. A low en
// or rst_n clears these flops at once, so the macro powers down with the clock stopped. The
// trim flops copy trim_in at every clock edge that finds pd_n low and hold while it is high,
// so the macro runs on the code taken at the edge that raised pd_n, and only rst_n clears them.
module topal_seq #(
    parameter int READY_COUNT = 96
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] trim_in,
    output logic       pd_n,
    output logic       ready,
    output logic [3:0] trim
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

    // trim code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     trim <= 4'b0000;
        else if (!pd_n) trim <= trim_in;
    end

endmodule
