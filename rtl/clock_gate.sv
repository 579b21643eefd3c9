`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic en,
    output logic clk_gated
);

    // The gate opens in the first low phase of clk after en rises, so an en
    // that rises while clk is high gives the registers no early edge, and it
    // shuts as en falls. While en is low, clk reaches only a nor and an and
    // that en holds, so no node behind them follows the clock.
    logic gate_open;

`ifdef SYNTHESIS
    // Kit cells, because synthesis folds the reset of the behavioural latch
    // into its data and opens it with a nand of clk and en, so an en that
    // rises while clk is high races the latch's closing and can give the
    // registers an early edge.
    logic low_phase;

    sg13g2_nor2b_1 low (.A(clk), .B_N(en), .Y(low_phase));
    sg13g2_dlhrq_1 hold (.D(en), .GATE(low_phase), .RESET_B(en), .Q(gate_open));
    sg13g2_and2_1 gate (.A(clk), .B(gate_open), .X(clk_gated));
`else
    always_latch begin
        if (!en)
            gate_open = 1'b0;
        else if (!clk)
            gate_open = 1'b1;
    end

    assign clk_gated = clk & gate_open;
`endif

endmodule
