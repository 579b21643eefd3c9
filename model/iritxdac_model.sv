`timescale 1ns / 1ps

module iritxdac_model #(
    parameter string PARAMETERS = "model_parameters.txt",
    parameter bit    NOISE      = 1'b1,
    parameter int    SEED       = 1,
    parameter realtime GRID     = 0.01
) (
    input  logic       clk,
    input  logic       en,
    input  logic [7:0] code,
    input  real        iref,
    input  real        vdda,
    input  real        vddd,
    input  real        vss,
    output real        outp,
    output real        outn,
    output logic       ready
);

    localparam int ELEMENTS = 19;
    localparam int UNARY = 15;
    localparam int UNITS = 255;
    localparam int WAKE_POINTS = 256;
    localparam logic [ELEMENTS-1:0] MID = 19'h000ff;

    // parameters from the block simulations
    real r_load_p, r_load_n, drop_ref, vdda_nominal, iref_nominal;
    real current_p [ELEMENTS];
    real current_n [ELEMENTS];
    real leak_p, leak_n;
    real conductance_p_empty, conductance_p_unit, conductance_n_empty, conductance_n_unit;
    real ripple_p_fixed, ripple_p_unit, ripple_n_fixed, ripple_n_unit;
    real delay_rise [ELEMENTS];
    real delay_fall [ELEMENTS];
    real tau_rise [ELEMENTS];
    real tau_fall [ELEMENTS];
    real glitch_rise [ELEMENTS];
    real glitch_fall [ELEMENTS];
    real noise_rms;
    real noise_bias;
    real wake_step;
    real wake [WAKE_POINTS];
    int  wake_points;

    int weight [ELEMENTS];

    // output delay after the falling edge, the units' mean element delay
    // over both directions, on the output grid; the output holds a code from
    // there to the next edge's
    realtime latency;

    initial begin
        int file, index, count;
        logic [8*24-1:0] name;
        real value;

        for (int k = 0; k < ELEMENTS; k++)
            weight[k] = k < UNARY ? 16 : 1 << (k - UNARY);
        wake_points = 0;

        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "iritxdac_model: cannot open %s", PARAMETERS);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count != 3) $fatal(1, "iritxdac_model: unreadable line in %s", PARAMETERS);
            case (name)
                "r_load_p": r_load_p = value;
                "r_load_n": r_load_n = value;
                "drop_ref": drop_ref = value;
                "vdda_nominal": vdda_nominal = value;
                "iref_nominal": iref_nominal = value;
                "current_p": current_p[index] = value;
                "current_n": current_n[index] = value;
                "leak_p": leak_p = value;
                "leak_n": leak_n = value;
                "conductance_p_empty": conductance_p_empty = value;
                "conductance_p_unit": conductance_p_unit = value;
                "conductance_n_empty": conductance_n_empty = value;
                "conductance_n_unit": conductance_n_unit = value;
                "ripple_p_fixed": ripple_p_fixed = value;
                "ripple_p_unit": ripple_p_unit = value;
                "ripple_n_fixed": ripple_n_fixed = value;
                "ripple_n_unit": ripple_n_unit = value;
                "delay_rise": delay_rise[index] = value;
                "delay_fall": delay_fall[index] = value;
                "tau_rise": tau_rise[index] = value;
                "tau_fall": tau_fall[index] = value;
                "glitch_rise": glitch_rise[index] = value;
                "glitch_fall": glitch_fall[index] = value;
                "noise_rms": noise_rms = value;
                "noise_bias": noise_bias = value;
                "wake_step": wake_step = value;
                "wake": begin
                    if (index != wake_points || index >= WAKE_POINTS)
                        $fatal(1, "iritxdac_model: wake point %0d out of order", index);
                    wake[index] = value;
                    wake_points++;
                end
                default: $fatal(1, "iritxdac_model: unknown parameter %s", name);
            endcase
        end
        $fclose(file);
        if (wake_points < 2) $fatal(1, "iritxdac_model: no wake-up envelope in %s", PARAMETERS);

        latency = 0.0;
        for (int k = 0; k < ELEMENTS; k++) latency += weight[k] * (delay_rise[k] + delay_fall[k]);
        latency = GRID * $floor(latency / (2 * UNITS) / GRID + 0.5);
    end

    // control logic
    logic        fast;
    logic [14:0] therm;
    logic [3:0]  bin;

    ctrl control (.clk(clk), .en(en), .code(code), .ready(ready), .fast(fast),
                  .therm(therm), .bin(bin));

    // latches on the falling edge, set to code 128 while en is low
    logic [ELEMENTS-1:0] state;
    logic [ELEMENTS-1:0] latched;
    realtime             switched [ELEMENTS];
    realtime             enabled_at;
    real                 noise_p, noise_n, noise_gain;
    int                  seed;

    assign latched = {bin, therm};

    initial begin
        for (int k = 0; k < ELEMENTS; k++) switched[k] = -1.0e9;
        enabled_at = 0.0;
        noise_p = 0.0;
        noise_n = 0.0;
        noise_gain = 0.0;
        seed = SEED;
    end

    // The output grid runs half a step off the clock edges, so this block
    // and the grid never share a time step.
    always @(negedge clk or negedge en) begin
        if (!en) begin
            state = MID;
        end else begin
            for (int k = 0; k < ELEMENTS; k++)
                if (latched[k] != state[k]) switched[k] = $realtime;
            state = latched;
        end
    end

    // Output noise, one draw a period on each side, and one of the bias,
    // which scales every unit alike and so reaches the output in proportion
    // to the code's distance from mid-scale. The draws land with the output's
    // own change, so a sample over the period that holds a code takes
    // exactly one of each.
    always @(negedge clk) begin
        if (NOISE) fork
            begin
                #(latency);
                noise_p = noise_rms / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) * 1.0e-6;
                noise_n = noise_rms / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) * 1.0e-6;
                noise_gain = noise_bias * $dist_normal(seed, 0, 1000000) * 1.0e-6;
            end
        join_none
    end

    always @(posedge en) enabled_at = $realtime;

    // bias envelope after en, from the wake-up transient
    function automatic real envelope(input realtime since);
        real position;
        int below;
        if (!en) return 0.0;
        position = since / wake_step;
        below = int'($floor(position));
        if (below >= wake_points - 1) return 1.0;
        if (below < 0) return 0.0;
        return wake[below] + (position - below) * (wake[below + 1] - wake[below]);
    endfunction

    // an element's last transition: rising to outp or falling to outn
    function automatic real delay_of(input int k);
        return state[k] ? delay_rise[k] : delay_fall[k];
    endfunction

    function automatic real tau_of(input int k);
        return state[k] ? tau_rise[k] : tau_fall[k];
    endfunction

    // share of an element's current that has arrived, x after its clock edge
    function automatic real arrived(input int k, input realtime x);
        if (x < delay_of(k)) return 0.0;
        return 1.0 - $exp(-(x - delay_of(k)) / tau_of(k));
    endfunction

    // glitch in sink_p - sink_n, its area (A ns) spread evenly over one
    // time constant after the delay
    function automatic real glitch_current(input int k, input realtime x);
        if (x < delay_of(k) || x >= delay_of(k) + tau_of(k)) return 0.0;
        return (state[k] ? glitch_rise[k] : glitch_fall[k]) / tau_of(k);
    endfunction

    // a transition is within 1e-6 of its end 14 time constants after its delay
    function automatic bit moving(input int k, input realtime now);
        return now - switched[k] < delay_of(k) + 14.0 * tau_of(k);
    endfunction

    // output currents and load voltages
    task automatic evaluate();
        realtime now;
        real scale, share, sink_p, sink_n, conductance_p, conductance_n, ripple;
        int units_p;

        now = $realtime;
        scale = envelope(now - enabled_at);
        sink_p = 0.0;
        sink_n = 0.0;
        units_p = 0;
        for (int k = 0; k < ELEMENTS; k++) begin
            share = moving(k, now) ? arrived(k, now - switched[k]) : 1.0;
            if (state[k]) begin
                sink_p += current_p[k] * share;
                sink_n += current_n[k] * (1.0 - share);
                units_p += weight[k];
            end else begin
                sink_p += current_p[k] * (1.0 - share);
                sink_n += current_n[k] * share;
            end
            if (moving(k, now)) begin
                sink_p += 0.5 * glitch_current(k, now - switched[k]);
                sink_n -= 0.5 * glitch_current(k, now - switched[k]);
            end
        end
        sink_p = scale * (1.0 + noise_gain) * (iref / iref_nominal) * sink_p + leak_p;
        sink_n = scale * (1.0 + noise_gain) * (iref / iref_nominal) * sink_n + leak_n;

        // vdda ripple through the bias and the array, gain taken at 10 MHz
        ripple = vdda - vdda_nominal;
        sink_p += (ripple_p_fixed + ripple_p_unit * units_p) * ripple;
        sink_n += (ripple_n_fixed + ripple_n_unit * (UNITS - units_p)) * ripple;

        // output conductance against the load, referred to mid-scale's drop
        conductance_p = conductance_p_empty + conductance_p_unit * units_p;
        conductance_n = conductance_n_empty + conductance_n_unit * (UNITS - units_p);
        sink_p = (sink_p + noise_p + conductance_p * drop_ref) / (1.0 + conductance_p * r_load_p);
        sink_n = (sink_n + noise_n + conductance_n * drop_ref) / (1.0 + conductance_n * r_load_n);

        outp = vdda - r_load_p * sink_p;
        outn = vdda - r_load_n * sink_n;
    endtask

    // output grid, half a step off the clock edges
    initial begin
        #(GRID / 2);
        forever begin
            evaluate();
            #(GRID);
        end
    end

endmodule
