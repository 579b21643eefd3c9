`timescale 1ns / 1ps

module ctrl #(
    parameter int WAKE_CYCLES = 30,
    parameter int FAST_LEAD   = 4
) (
    input  logic        clk,
    input  logic        en,
    input  logic [7:0]  code,
    output logic        ready,
    output logic        fast,
    output logic [14:0] therm,
    output logic [3:0]  bin
);

    localparam int COUNT_WIDTH = $clog2(WAKE_CYCLES + 1);
    localparam logic [COUNT_WIDTH-1:0] COUNT_END  = COUNT_WIDTH'(WAKE_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] COUNT_FAST = COUNT_WIDTH'(WAKE_CYCLES - FAST_LEAD);

    // code 128
    localparam logic [14:0] THERM_MID = 15'h00ff;
    localparam logic [3:0]  BIN_MID   = 4'h0;

    // clock gate
    logic clk_gated;

    clock_gate gate (.clk(clk), .en(en), .clk_gated(clk_gated));

    // enable synchroniser
    logic en_meta, en_sync;

    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // wake-up counter
    logic [COUNT_WIDTH-1:0] count;

    always_ff @(posedge clk_gated or negedge en) begin
        if (!en)
            count <= '0;
        else if (en_sync && count != COUNT_END)
            count <= count + 1'b1;
    end

    // ready and fast
    logic ready_next, fast_next;

    always_comb begin
        ready_next = ready | (count == COUNT_END);
        fast_next  = fast & (count != COUNT_FAST);
    end

    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            ready <= 1'b0;
            fast  <= 1'b1;
        end else begin
            ready <= ready_next;
            fast  <= fast_next;
        end
    end

    // thermometer decode
    // The hold is released by ready_next, not ready, so the first code
    // reaches the outputs on the same edge as ready.
    logic [3:0]  code_high, code_low;
    logic [14:0] therm_next;
    logic [3:0]  bin_next;

    assign code_high = code[7:4];
    assign code_low  = code[3:0];

    always_comb begin
        for (int k = 0; k < 15; k++)
            therm_next[k] = (code_high > 4'(k));
        bin_next = code_low;
        if (!ready_next) begin
            therm_next = THERM_MID;
            bin_next   = BIN_MID;
        end
    end

    // output register
    always_ff @(posedge clk_gated or negedge en) begin
        if (!en) begin
            therm <= THERM_MID;
            bin   <= BIN_MID;
        end else begin
            therm <= therm_next;
            bin   <= bin_next;
        end
    end

endmodule
