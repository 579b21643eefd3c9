`timescale 1ns / 1ps

module harness;

    localparam realtime PERIOD = 5.0;
    localparam real PI = 3.14159265358979;

    // record length, start-up and tone cycles, from the model bench
    int length, start_up, tone_cycles, low_cycles, high_cycles;

    // en falls before the first clock edge, because a simulator takes the
    // asynchronous reset of ctrl's gated registers from the fall of en alone
    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic [7:0] code = 8'd128;
    real        iref = 100.0e-6;
    real        vdda = 1.2;
    real        vddd = 1.2;
    real        vss = 0.0;
    real        quiet_p, quiet_n, outp, outn;
    logic       quiet_ready, ready;

    // Each sample is the mean differential output over the period that holds
    // its code, from a falling edge plus the model's output delay to the next
    // edge plus the same, so settling and glitches count and a common delay
    // only shifts the record. Sampled on the models' grid between their updates.
    localparam realtime GRID = 0.01;
    localparam int STEPS = int'(PERIOD / GRID);

    iritxdac_model #(.NOISE(1'b0), .GRID(GRID)) quiet (
        .clk(clk), .en(en), .code(code), .iref(iref), .vdda(vdda), .vddd(vddd), .vss(vss),
        .outp(quiet_p), .outn(quiet_n), .ready(quiet_ready));

    iritxdac_model #(.NOISE(1'b1), .GRID(GRID)) dut (
        .clk(clk), .en(en), .code(code), .iref(iref), .vdda(vdda), .vddd(vddd), .vss(vss),
        .outp(outp), .outn(outn), .ready(ready));

    always #(PERIOD / 2) clk = ~clk;

    // means of the window that starts at falling edge w, and the last one done
    real quiet_means [int];
    real means [int];
    int  done = 0;

    initial begin
        real quiet_sum, sum;
        #(PERIOD);
        if (dut.latency != quiet.latency) $fatal(1, "harness: the two models disagree on their delay");
        #(dut.latency);
        for (int w = 1; ; w++) begin
            quiet_sum = 0.0;
            sum = 0.0;
            for (int step = 0; step < STEPS; step++) begin
                #(GRID);
                quiet_sum += quiet_n - quiet_p;
                sum += outn - outp;
            end
            quiet_means[w] = quiet_sum / STEPS;
            means[w] = sum / STEPS;
            done = w;
        end
    end

    // window of a code set just after a rising edge: ctrl registers it on the
    // next rising edge and the latches take it on the falling edge after that
    function automatic int window_of_code();
        return int'($floor($realtime / PERIOD)) + 2;
    endfunction

    function automatic logic [7:0] quantised(input real level);
        int rounded = int'($floor(level + 0.5));
        if (rounded < 0) rounded = 0;
        if (rounded > 255) rounded = 255;
        return 8'(rounded);
    endfunction

    // one tone: start_up codes, then length codes whose windows make the record
    task automatic tone(input int low, input int high, input real amplitude, output int first);
        for (int n = 0; n < start_up + length; n++) begin
            @(posedge clk);
            #0.1;
            code = quantised(127.5 + amplitude * ($sin(2.0 * PI * low * (n % length) / length)
                                               + (high > 0 ? $sin(2.0 * PI * high * (n % length) / length) : 0.0)));
            if (n == start_up) first = window_of_code();
        end
    endtask

    task automatic write_record(input string name, input int first);
        int file = $fopen(name, "w");
        if (file == 0) $fatal(1, "harness: cannot write %s", name);
        for (int w = first; w < first + length; w++) $fdisplay(file, "%.12e", means[w]);
        $fclose(file);
    endtask

    initial begin
        int file;
        int settled [256];
        int tone_first, two_tone_first;
        realtime en_at, ready_at;

        // supplies of the corner and the records
        if (!$value$plusargs("vdda=%f", vdda) || !$value$plusargs("vddd=%f", vddd))
            $fatal(1, "harness: +vdda= and +vddd= must be given");
        if (!$value$plusargs("length=%d", length) || !$value$plusargs("start_up=%d", start_up)
                || !$value$plusargs("tone=%d", tone_cycles) || !$value$plusargs("low=%d", low_cycles)
                || !$value$plusargs("high=%d", high_cycles))
            $fatal(1, "harness: +length=, +start_up=, +tone=, +low= and +high= must be given");

        // wake-up
        #0.5 en = 1'b0;
        repeat (4) @(posedge clk);
        #1.0 en = 1'b1;
        en_at = $realtime;
        @(posedge ready);
        ready_at = $realtime;
        $display("harness: ready %0.1f ns after en", ready_at - en_at);
        $display("harness: output delay %0.2f ns after the falling edge", dut.latency);
        repeat (8) @(posedge clk);

        // Static transfer, the third of four periods at each code, where an
        // element quicker than the output's delay cannot yet carry the next
        // code into the window; then the tones. The codes run on without a
        // break, and the files are written once the last window is done, so
        // that the output's delay moves no code and no noise draw against the
        // clock.
        for (int c = 0; c < 256; c++) begin
            @(posedge clk);
            #0.1 code = 8'(c);
            settled[c] = window_of_code() + 2;
            repeat (3) @(posedge clk);
        end
        tone(tone_cycles, 0, 127.5, tone_first);
        tone(low_cycles, high_cycles, 63.75, two_tone_first);
        wait (done >= two_tone_first + length - 1);

        file = $fopen("model_static.txt", "w");
        if (file == 0) $fatal(1, "harness: cannot write model_static.txt");
        for (int c = 0; c < 256; c++) $fdisplay(file, "%0d %.12e", c, quiet_means[settled[c]]);
        $fclose(file);
        write_record("model_tone.txt", tone_first);
        write_record("model_two_tone.txt", two_tone_first);
        $display("harness: done");
        $finish;
    end

endmodule
