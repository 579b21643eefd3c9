`timescale 1ns / 1ps

// vlnggen reorders ports, so d_cosim gets one vector each way.
// The first node of a d_cosim list is the msb.
module ctrl_cosim (
    input  logic [9:0]  in,
    output logic [20:0] out
);

    ctrl core (
        .en    (in[9]),
        .clk   (in[8]),
        .code  (in[7:0]),
        .ready (out[20]),
        .fast  (out[19]),
        .therm (out[18:4]),
        .bin   (out[3:0])
    );

endmodule
