// Trafold sample clock for the model testbenches
`timescale 1ps/1ps

module trafold_sample_clock #(
    parameter real PERIOD = 10000.0  // ps
) (
    output logic clk = 1'b0
);

    // Raise the first edge half a period after time zero
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

endmodule
