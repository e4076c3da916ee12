// Encoder for ngspice co-simulation
`timescale 1ns/1ps

// Pack the ports into one input and one output vector
module trafold_encoder_cosim (
    input  wire [20:0] pins,
    output wire [5:0]  code
);
    trafold_encoder encoder (
        .clk(pins[20]),
        .rst_n(pins[19]),
        .coarse(pins[18:16]),
        .fine(pins[15:0]),
        .dout(code)
    );
endmodule
