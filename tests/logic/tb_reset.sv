`timescale 1ns / 1ps

module tb_reset;

    // Initialised in the declarations so that nothing fires at time zero.
    // en falls at 0.5 ns, before the first clock edge, because the gated
    // clock gives the registers no edge while en is low and a simulator
    // takes their asynchronous reset from the fall of en, where the
    // silicon's registers follow its level.
    logic        clk = 1'b0;
    logic        en = 1'b1;
    logic        clock_running = 1'b1;
    logic [7:0]  code = 8'h3c;
    logic        ready, fast;
    logic [14:0] therm;
    logic [3:0]  bin;

    ctrl dut (.clk(clk), .en(en), .code(code), .ready(ready), .fast(fast),
              .therm(therm), .bin(bin));

    localparam logic [20:0] MID = {1'b0, 1'b1, 15'h00ff, 4'h0};

    // bits off the reset value, x included
    function automatic int bad_bits(input logic [20:0] value);
        int count = 0;
        for (int i = 0; i < 21; i++)
            if (value[i] !== MID[i]) count++;
        return count;
    endfunction

    // 200 MHz clock, stops low
    always begin
        #2.5;
        if (clock_running) clk = ~clk;
        else clk = 1'b0;
    end

    int bad_running, bad_stopped, woke;
    realtime en_time, fast_time, ready_time;

    always @(negedge fast) fast_time = $realtime;
    always @(posedge ready) ready_time = $realtime;

    initial begin
        fast_time = 0.0;
        ready_time = 0.0;
        woke = 0;
        #0.5 en = 1'b0;
        #0.5;
        $display("t=%0t before any edge: ready fast therm bin = %b %b %b %b",
                 $realtime, ready, fast, therm, bin);

        // two edges with en low
        repeat (2) @(posedge clk);
        #1;
        bad_running = bad_bits({ready, fast, therm, bin});
        $display("t=%0t after 2 edges with en low: %b %b %b %b (bad bits %0d)",
                 $realtime, ready, fast, therm, bin, bad_running);

        // wake up with a code
        #1.2 en = 1'b1;
        en_time = $realtime;
        code = 8'hc7;
        repeat (36) @(posedge clk);
        #1;
        woke = int'(ready === 1'b1 && fast === 1'b0 && therm === 15'h0fff && bin === 4'h7);
        $display("t=%0t awake: %b %b %b %b, fast fell %0.2f ns and ready rose %0.2f ns after en",
                 $realtime, ready, fast, therm, bin, fast_time - en_time, ready_time - en_time);

        // stop the clock, then drop en
        clock_running = 1'b0;
        #10;
        en = 1'b0;
        #1;
        bad_stopped = bad_bits({ready, fast, therm, bin});
        $display("t=%0t en low, clock stopped: %b %b %b %b (bad bits %0d)",
                 $realtime, ready, fast, therm, bin, bad_stopped);

        $display("RESULT running=%0d stopped=%0d woke=%0d", bad_running, bad_stopped, woke);
        $finish;
    end

endmodule
