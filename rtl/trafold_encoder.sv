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
    logic [4:0]  ones;
    logic [1:0]  region;
    logic [4:0]  position;
    logic signed [7:0] level;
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

    // Count ones, so a bubble moves the code by one step only
    always_comb begin
        ones = '0;
        for (int n = 0; n < 16; n++) ones = ones + 5'(fine_q[n]);
        region = 2'(coarse_q[0]) + 2'(coarse_q[1]) + 2'(coarse_q[2]);
    end

    // Decode the circular thermometer code to x mod 32
    always_comb begin
        if (fine_q[0]) position = ones - 5'd1;
        else           position = 5'd31 - ones;
    end

    // Place x in the 32 LSB window of the coarse region
    always_comb begin
        unique case (region)
            2'd0: level = (position < 5'd18) ? 8'(position) : 8'(position) - 8'sd32;
            2'd1: level = (position >= 5'd6) ? 8'(position) : 8'(position) + 8'sd32;
            2'd2: level = (position >= 5'd26) ? 8'(position) : 8'(position) + 8'sd32;
            default: level = (position >= 5'd14) ? 8'(position) + 8'sd32 : 8'(position) + 8'sd64;
        endcase
    end

    // Saturate to the code range
    always_comb begin
        if (level < 0)        code = 6'd0;
        else if (level > 63)  code = 6'd63;
        else                  code = level[5:0];
    end

    // Register the output
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) dout <= '0;
        else        dout <= code;
    end

endmodule
