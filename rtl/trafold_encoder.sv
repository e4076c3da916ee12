// Trafold encoder

module trafold_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fine,
    input  logic [2:0]  coarse,
    output logic [5:0]  dout
);

    logic [15:0] fine_q;
    logic [2:0]  coarse_q;
    logic [17:0] ring;
    logic [15:0] corrected;
    logic [31:0] circle;
    logic [31:0] boundary;
    logic [4:0]  position;
    logic [1:0]  region;
    logic [1:0]  fold;
    logic [5:0]  code;

    // Capture the SR latches while they hold
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_q   <= '0;
            coarse_q <= '0;
        end else begin
            fine_q   <= fine;
            coarse_q <= coarse;
        end
    end

    // Correct single bubbles
    // The fine code and its inverse form a circle of 32 bits with one run of 16 ones. Each bit
    // takes the majority of itself and its two neighbours on that circle, which removes a
    // bubble inside a run and leaves one at the edge of a run as a move of one LSB.
    always_comb begin
        ring = {~fine_q[0], fine_q, ~fine_q[15]};
        for (int n = 0; n < 16; n++)
            corrected[n] = (ring[n] & ring[n + 1]) | (ring[n] & ring[n + 2]) | (ring[n + 1] & ring[n + 2]);
        circle = {~corrected, corrected};
        region = 2'(coarse_q[0]) + 2'(coarse_q[1]) + 2'(coarse_q[2]);
    end

    // Find the top of the run of ones
    always_comb begin
        for (int m = 0; m < 32; m++)
            boundary[m] = circle[m] & ~circle[(m + 1) % 32];
    end

    // Encode it as x mod 32
    always_comb begin
        position = '0;
        for (int m = 0; m < 32; m++)
            if (boundary[m]) position = position | 5'(m);
    end

    // Place x in the 32 LSB window of the coarse region
    // Folds 1 and 2 put x at position and at position + 32. Fold 0 lies below code 0 and
    // fold 3 above code 63. The outer windows, [-15, 17) and [47, 79), reach one LSB past the
    // -14 and 78 LSB ends, so that a bubble there still saturates; they still hold a coarse
    // error of 5 LSB on their inner side.
    always_comb begin
        unique case (region)
            2'd0:    fold = (position < 5'd17) ? 2'd1 : 2'd0;
            2'd1:    fold = (position >= 5'd6) ? 2'd1 : 2'd2;
            2'd2:    fold = (position >= 5'd26) ? 2'd1 : 2'd2;
            default: fold = (position >= 5'd15) ? 2'd2 : 2'd3;
        endcase
    end

    // Saturate to the code range
    always_comb begin
        unique case (fold)
            2'd0:    code = 6'd0;
            2'd1:    code = {1'b0, position};
            2'd2:    code = {1'b1, position};
            default: code = 6'd63;
        endcase
    end

    // Register the output
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout <= '0;
        else        dout <= code;
    end

endmodule
