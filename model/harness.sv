`timescale 1ns / 1ps

module harness;

    localparam realtime PERIOD = 5.0;
    localparam int LENGTH = 4096;
    localparam int START_UP = 64;
    localparam int TONE_CYCLES = 199;
    localparam int LOW_CYCLES = 199;
    localparam int HIGH_CYCLES = 211;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [7:0] code = 8'd128;
    real        iref = 100.0e-6;
    real        vdda = 1.2;
    real        vddd = 1.2;
    real        vss = 0.0;
    real        quiet_p, quiet_n, outp, outn;
    logic       quiet_ready, ready;

    // mean differential output over each latch period, falling edge to
    // falling edge, sampled on the models' grid between their updates
    localparam realtime GRID = 0.01;
    localparam int STEPS = int'(PERIOD / GRID);

    iritxdac_model #(.NOISE(1'b0), .GRID(GRID)) quiet (
        .clk(clk), .en(en), .code(code), .iref(iref), .vdda(vdda), .vddd(vddd), .vss(vss),
        .outp(quiet_p), .outn(quiet_n), .ready(quiet_ready));

    iritxdac_model #(.NOISE(1'b1), .GRID(GRID)) dut (
        .clk(clk), .en(en), .code(code), .iref(iref), .vdda(vdda), .vddd(vddd), .vss(vss),
        .outp(outp), .outn(outn), .ready(ready));

    always #(PERIOD / 2) clk = ~clk;

    real quiet_mean, mean;

    initial begin
        real quiet_sum, sum;
        quiet_mean = 0.0;
        mean = 0.0;
        #(PERIOD);
        forever begin
            quiet_sum = 0.0;
            sum = 0.0;
            for (int step = 0; step < STEPS; step++) begin
                #(GRID);
                quiet_sum += quiet_n - quiet_p;
                sum += outn - outp;
            end
            quiet_mean = quiet_sum / STEPS;
            mean = sum / STEPS;
        end
    end

    function automatic logic [7:0] quantised(input real level);
        int rounded = int'($floor(level + 0.5));
        if (rounded < 0) rounded = 0;
        if (rounded > 255) rounded = 255;
        return 8'(rounded);
    endfunction

    // one record: START_UP periods dropped, then LENGTH period means
    task automatic record(input string name, input int low, input int high, input real amplitude);
        int file;
        file = $fopen(name, "w");
        if (file == 0) $fatal(1, "harness: cannot write %s", name);
        for (int n = 0; n < START_UP + LENGTH; n++) begin
            @(posedge clk);
            #0.1;
            code = quantised(127.5 + amplitude * ($sin(2.0 * PI * low * (n % LENGTH) / LENGTH)
                                               + (high > 0 ? $sin(2.0 * PI * high * (n % LENGTH) / LENGTH) : 0.0)));
            @(negedge clk);
            #0.01;
            if (n >= START_UP + 2) $fdisplay(file, "%.12e", mean);
        end
        // the two periods still in the pipeline
        repeat (2) begin
            @(negedge clk);
            #0.01;
            $fdisplay(file, "%.12e", mean);
        end
        $fclose(file);
    endtask

    initial begin
        int file;
        realtime en_at, ready_at;

        // supplies of the corner
        if (!$value$plusargs("vdda=%f", vdda) || !$value$plusargs("vddd=%f", vddd))
            $fatal(1, "harness: +vdda= and +vddd= must be given");

        // wake-up
        repeat (4) @(posedge clk);
        #1.0 en = 1'b1;
        en_at = $realtime;
        @(posedge ready);
        ready_at = $realtime;
        $display("harness: ready %0.1f ns after en", ready_at - en_at);
        repeat (8) @(posedge clk);

        // static transfer, the last of four periods at each code
        file = $fopen("model_static.txt", "w");
        if (file == 0) $fatal(1, "harness: cannot write model_static.txt");
        for (int c = 0; c < 256; c++) begin
            @(posedge clk);
            #0.1 code = 8'(c);
            repeat (4) @(negedge clk);
            #0.01 $fdisplay(file, "%0d %.12e", c, quiet_mean);
        end
        $fclose(file);

        // tones
        record("model_tone.txt", TONE_CYCLES, 0, 127.5);
        record("model_two_tone.txt", LOW_CYCLES, HIGH_CYCLES, 63.75);
        $display("harness: done");
        $finish;
    end

endmodule
