`timescale 1ns / 1ps

module tb_ctrl;

    localparam realtime PERIOD = 5.0;
    localparam realtime GRID = 0.5;
    localparam realtime TIME_OUT = 20000.0;
    localparam real     VDDA = 1.2;
    localparam int      MID_CODE = 128;
    localparam int      SYNC_EDGES = 2;
    localparam int      SHOWN = 20;

    // Initialised in the declarations so that nothing fires at time zero.
    // en falls at 0.5 ns, before the first clock edge, because the gated
    // clock gives the registers no edge while en is low and a simulator
    // takes their asynchronous reset from the fall of en alone.
    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic       clock_running = 1'b1;
    logic [7:0] code = 8'h3c;
    real        iref = 100.0e-6;
    real        vdda = VDDA;
    real        vddd = 1.2;
    real        vss = 0.0;
    real        outp, outn;
    logic       ready;

    // The output grid is coarse because Icarus is slow on the default one.
    // It stays half a step off the clock edges.
    iritxdac_model #(.NOISE(1'b0), .GRID(GRID)) dut (
        .clk(clk), .en(en), .code(code), .iref(iref), .vdda(vdda), .vddd(vddd), .vss(vss),
        .outp(outp), .outn(outn), .ready(ready));

    always begin
        #(PERIOD / 2);
        if (clock_running) clk = ~clk;
        else clk = 1'b0;
    end

    // ideal elements, from the parameter file the script writes
    real unit, load, lsb;
    int  ready_edge, fast_edge;

    initial begin
        if (!$value$plusargs("unit=%f", unit)) $fatal(1, "tb_ctrl: no +unit=");
        if (!$value$plusargs("load=%f", load)) $fatal(1, "tb_ctrl: no +load=");
        lsb = 2.0 * load * unit;

        // synchroniser, count, then the output register
        ready_edge = SYNC_EDGES + dut.control.WAKE_CYCLES + 1;
        fast_edge = ready_edge - dut.control.FAST_LEAD;
        $display("tb_ctrl: ready expected on rising edge %0d after en, fast falling on edge %0d",
                 ready_edge, fast_edge);
    end

    // reference decode
    function automatic logic [14:0] thermometer(input int value);
        return 15'((16'(1) << (value >> 4)) - 16'(1));
    endfunction

    function automatic logic [3:0] binary(input int value);
        return 4'(value & 15);
    endfunction

    // reference pipeline
    int edges = 0;
    int registered = MID_CODE;
    int held = MID_CODE;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            edges = 0;
            registered = MID_CODE;
        end else begin
            edges++;
            registered = edges >= ready_edge ? int'(code) : MID_CODE;
        end
    end

    always @(negedge clk or negedge en) begin
        if (!en) held = MID_CODE;
        else held = registered;
    end

    // ready against the edges since en, for the log
    always @(posedge dut.control.ready)
        $display("tb_ctrl: t=%0.2f ns ready rose on edge %0d after en", $realtime, edges);
    always @(negedge dut.control.fast)
        $display("tb_ctrl: t=%0.2f ns fast fell on edge %0d after en", $realtime, edges);

    // checks
    int failures = 0;
    int checks = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= SHOWN) $display("FAIL t=%0.2f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit near(input real value, input real expected);
        return value - expected < 1.0e-3 * lsb && expected - value < 1.0e-3 * lsb;
    endfunction

    task automatic check_control(input string phase);
        logic expected_ready, expected_fast;
        logic [14:0] expected_therm;
        logic [3:0]  expected_bin;

        expected_ready = en && edges >= ready_edge;
        expected_fast = !(en && edges >= fast_edge);
        expected_therm = thermometer(registered);
        expected_bin = binary(registered);
        check(dut.control.ready === expected_ready,
              $sformatf("%s: ready %b, expected %b (edge %0d)", phase, dut.control.ready, expected_ready, edges));
        check(dut.control.fast === expected_fast,
              $sformatf("%s: fast %b, expected %b (edge %0d)", phase, dut.control.fast, expected_fast, edges));
        check(dut.control.therm === expected_therm,
              $sformatf("%s: therm %h, expected %h for code %0d", phase, dut.control.therm, expected_therm, registered));
        check(dut.control.bin === expected_bin,
              $sformatf("%s: bin %h, expected %h for code %0d", phase, dut.control.bin, expected_bin, registered));
    endtask

    // en low means zero current, so both outputs sit at vdda
    task automatic check_model(input string phase);
        logic [18:0] expected_state;
        real expected_p, expected_n;

        expected_state = {binary(held), thermometer(held)};
        expected_p = en ? vdda - load * unit * held : vdda;
        expected_n = en ? vdda - load * unit * (255 - held) : vdda;
        check(dut.state === expected_state,
              $sformatf("%s: latches %h, expected %h for code %0d", phase, dut.state, expected_state, held));
        check(near(outp, expected_p),
              $sformatf("%s: outp %.6f V, expected %.6f V for code %0d", phase, outp, expected_p, held));
        check(near(outn, expected_n),
              $sformatf("%s: outn %.6f V, expected %.6f V for code %0d", phase, outn, expected_n, held));
        if (en)
            check(near(outn - outp, (held - 127.5) * lsb),
                  $sformatf("%s: differential %.3f LSB, expected %.1f LSB", phase, (outn - outp) / lsb, held - 127.5));
    endtask

    // ctrl is checked on both sides of each rising edge, the model on both
    // sides of each falling edge, so a code seen one edge early also fails
    bit checking = 1'b0;

    always @(posedge clk) if (checking) begin
        #0.5 check_control("after the rising edge");
        #1.9 check_model("before the falling edge");
    end

    always @(negedge clk) if (checking) begin
        #0.5 check_model("after the falling edge");
        #1.9 check_control("before the rising edge");
    end

    // en low with no clock edge: ctrl and the latches at once, the outputs
    // from the model's next grid point
    task automatic check_reset(input string when);
        #0.1;
        check(dut.control.ready === 1'b0 && dut.control.fast === 1'b1,
              $sformatf("%s: ready %b fast %b", when, dut.control.ready, dut.control.fast));
        check(dut.control.therm === thermometer(MID_CODE) && dut.control.bin === binary(MID_CODE),
              $sformatf("%s: therm %h bin %h", when, dut.control.therm, dut.control.bin));
        check(dut.state === {binary(MID_CODE), thermometer(MID_CODE)},
              $sformatf("%s: latches %h", when, dut.state));
        #(GRID);
        check(near(outp, vdda) && near(outn, vdda),
              $sformatf("%s: outp %.6f V outn %.6f V", when, outp, outn));
    endtask

    // stimulus: a new code 1 ns after every rising edge, from a full-period
    // generator so that the held code is rarely 128
    logic [7:0] scramble = 8'h3c;

    task automatic cycles(input int count);
        repeat (count) begin
            @(posedge clk);
            #1.0;
            scramble = scramble * 8'd5 + 8'd77;
            code = scramble;
        end
    endtask

    bit counting = 1'b0;
    int clock_edges = 0;

    always @(clk) if (counting) clock_edges++;

    // times of en's rise after a rising edge of clk
    realtime en_phases [10] = '{0.3, 0.8, 1.3, 1.8, 3.1, 3.5, 3.9, 4.3, 4.7, 4.9};

    // rising edges that reach the registers while en is low
    int disabled_edges = 0;

    always @(posedge dut.control.clk_gated) if (!en) disabled_edges++;

    initial begin
        // reset from the unknown state, then two edges with en low
        #0.5 en = 1'b0;
        repeat (2) @(posedge clk);
        #0.2 checking = 1'b1;
        cycles(4);

        // en falls during the count, after fast, and in the synchroniser
        en = 1'b1;
        cycles(12);
        en = 1'b0;
        check_reset("en fell during the count");
        cycles(3);

        en = 1'b1;
        cycles(fast_edge + 1);
        en = 1'b0;
        check_reset("en fell after fast");
        cycles(2);

        en = 1'b1;
        cycles(1);
        en = 1'b0;
        check_reset("en fell in the synchroniser");
        cycles(2);

        // a pulse low between two edges must restart the count as well
        en = 1'b1;
        cycles(20);
        en = 1'b0;
        check_reset("en pulsed low during the count");
        en = 1'b1;

        // whole wake-up
        cycles(ready_edge + 2);

        // every code, with consecutive codes far apart
        for (int k = 0; k < 256; k++) begin
            @(posedge clk);
            #1.0 code = 8'(k * 167);
        end
        cycles(3);
        @(posedge clk);
        #1.0 code = 8'hc7;
        repeat (2) @(posedge clk);

        // en falls mid-run with the clock stopped
        #1.0 clock_running = 1'b0;
        counting = 1'b1;
        #(2 * PERIOD) en = 1'b0;
        check_reset("en fell mid-run, clock stopped");
        #(PERIOD) counting = 1'b0;
        check(clock_edges == 1, $sformatf("clock stopped: %0d edges, expected the last falling one", clock_edges));

        // clock back with en low
        clock_running = 1'b1;
        cycles(4);

        // en rises at ten phases of the clock, four while it is high and six
        // while it is low. None lies within an output grid step before a
        // check of the model, whose outputs follow en from their next grid
        // point.
        foreach (en_phases[phase]) begin
            @(posedge clk);
            #(en_phases[phase]) en = 1'b1;
            cycles(ready_edge + 2);
            @(posedge clk);
            #1.0 en = 1'b0;
            check_reset($sformatf("en fell after the wake-up from phase %0d", phase));
        end
        check(disabled_edges == 0, $sformatf("%0d rising edges reached the registers with en low", disabled_edges));

        checking = 1'b0;
        $display("RESULT failures=%0d checks=%0d", failures, checks);
        $finish;
    end

    initial begin
        #(TIME_OUT);
        $fatal(1, "tb_ctrl: time-out at %0.1f ns", $realtime);
    end

endmodule
