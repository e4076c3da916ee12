// Encoder reset test
`timescale 1ns/1ps

module reset_tb;

    logic        clk;
    logic        rst_n;
    logic [15:0] fine;
    logic [2:0]  coarse;
    logic [5:0]  dout;
    integer      seed = 20261221;
    int          unknown_bits = 0;
    int          checks = 0;

    trafold_encoder dut (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .dout(dout));

    // Count the output bits that are X or Z
    task automatic check(string where);
        int count = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            if (dout[bit_index] === 1'bx || dout[bit_index] === 1'bz) count++;
        checks++;
        unknown_bits += count;
        if (count != 0) $display("reset_tb: %0d unknown bits in %b at %0.1f ns (%s)", count, dout, $realtime, where);
    endtask

    task automatic unknown_inputs();
        fine   = 'x;
        coarse = 'x;
    endtask

    task automatic random_inputs();
        fine   = 16'($random(seed));
        coarse = 3'($random(seed));
    endtask

    // Run clock cycles from low, checking after every edge
    task automatic cycles(int count, string where);
        repeat (count) begin
            #5 clk = 1'b1;
            #1 check(where);
            #4 clk = 1'b0;
            #1 check(where);
            #4;
        end
    endtask

    // Run clock cycles from low with new random inputs after every rising edge
    task automatic random_cycles(int count, string where);
        repeat (count) begin
            #5 clk = 1'b1;
            #1 check(where);
            random_inputs();
            #4 clk = 1'b0;
            #5;
        end
    endtask

    initial begin
        clk    = 1'b0;
        rst_n  = 1'bx;
        unknown_inputs();

        $display("reset_tb: reset asserted with the clock stopped low and unknown inputs");
        #5 rst_n = 1'b0;
        #1 check("clock stopped low");
        #14 check("clock stopped low");

        $display("reset_tb: clock running in reset with unknown inputs");
        cycles(3, "clock running in reset");

        $display("reset_tb: clock stopped high in reset");
        #5 clk = 1'b1;
        #1 check("clock stopped high");
        #19 check("clock stopped high");
        clk = 1'b0;
        #5;

        // Release while CLK is low and the inputs are still unknown, so the first rising edge
        // registers the decode of the reset capture registers.
        $display("reset_tb: reset released while the clock is low");
        rst_n = 1'b1;
        #5 clk = 1'b1;
        #1 check("first rising edge after release");
        random_inputs();
        #4 clk = 1'b0;
        #5;
        random_cycles(8, "running after release");

        $display("reset_tb: reset asserted while the clock is high with random inputs");
        #5 clk = 1'b1;
        #2 rst_n = 1'b0;
        #1 check("reset asserted with clock high");
        #2 clk = 1'b0;
        #1 check("reset asserted with clock high");
        #4;
        cycles(2, "clock running in reset");
        #5 clk = 1'b1;
        #2 rst_n = 1'b1;
        #3 clk = 1'b0;
        #5;
        random_cycles(4, "running after release in the high phase");

        $display("reset_tb: reset asserted with the clock stopped low after operation");
        unknown_inputs();
        rst_n = 1'b0;
        #1 check("clock stopped low after operation");
        #20 check("clock stopped low after operation");

        $display("reset_tb: %0d checks", checks);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
