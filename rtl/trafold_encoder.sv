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
    logic [3:0]  low;
    logic [3:0]  high;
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

    // Count ones in each half of the fine code
    always_comb begin
        low  = '0;
        high = '0;
        for (int n = 0; n < 8; n++) begin
            low  = low + 4'(fine_q[n]);
            high = high + 4'(fine_q[n + 8]);
        end
        ones   = 5'(low) + 5'(high);
        region = 2'(coarse_q[0]) + 2'(coarse_q[1]) + 2'(coarse_q[2]);
    end

    // Decode the circular thermometer code to x mod 32
    // ones and 8 + high - low are two triangles of x mod 32, a quarter period apart. Each is
    // read only where it is steep, and the other picks its side, so a single bubble moves the
    // position by one LSB at most.
    always_comb begin
        if (ones >= 5'd4 && ones <= 5'd12) begin
            if (low < high) position = 5'd31 - ones;
            else            position = ones - 5'd1;
        end else begin
            if (ones > 5'd8) position = 5'd15 + 5'(high) - 5'(low);
            else             position = 5'd31 - 5'(high) + 5'(low);
        end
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
