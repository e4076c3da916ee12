// Encoder decode test
`timescale 1ns/1ps

module encoder_tb;

    logic        clk = 0;
    logic        rst_n = 0;
    logic [15:0] fine;
    logic [2:0]  coarse;
    logic [5:0]  dout;
    int          failures = 0;
    int          checks = 0;

    trafold_encoder dut (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .dout(dout));

    always #5 clk = ~clk;

    // Fine comparator n is 1 when (x - n) mod 32 lies in (0, 16)
    function automatic logic [15:0] fine_code(real x);
        real phase;
        for (int n = 0; n < 16; n++) begin
            phase = x - n - 32.0 * $floor((x - n) / 32.0);
            fine_code[n] = (phase > 0.0) && (phase < 16.0);
        end
    endfunction

    // Coarse thresholds at 12, 32 and 52 LSB, each moved by its own error
    function automatic logic [2:0] coarse_code(real x, real error0, real error1, real error2);
        coarse_code[0] = x > 12.0 + error0;
        coarse_code[1] = x > 32.0 + error1;
        coarse_code[2] = x > 52.0 + error2;
    endfunction

    function automatic int expected(real x);
        int level = int'($floor(x));
        return level < 0 ? 0 : level > 63 ? 63 : level;
    endfunction

    // Apply one input and compare the code one cycle later
    task automatic apply(real x, real error0, real error1, real error2);
        @(posedge clk);
        #1 fine = fine_code(x);
        coarse = coarse_code(x, error0, error1, error2);
        @(posedge clk);
        @(posedge clk);
        #1 checks++;
        if (dout !== 6'(expected(x))) begin
            failures++;
            if (failures < 20)
                $display("FAIL x=%0.2f errors=%0.1f %0.1f %0.1f dout=%0d expected=%0d", x, error0, error1, error2, dout, expected(x));
        end
    endtask

    // Apply a fine code in one coarse region and check that the code lies in [lowest, highest]
    task automatic apply_code(logic [15:0] code, logic [2:0] region_code, int lowest, int highest, int state, int bubble);
        @(posedge clk);
        #1 fine = code;
        coarse = region_code;
        @(posedge clk);
        @(posedge clk);
        #1 checks++;
        if (dout < 6'(lowest) || dout > 6'(highest) || $isunknown(dout)) begin
            failures++;
            if (failures < 20)
                $display("FAIL state=%0d bubble=%0d coarse=%b dout=%0d expected %0d to %0d", state, bubble, region_code, dout, lowest, highest);
        end
    endtask

    function automatic int saturate(int level);
        return level < 0 ? 0 : level > 63 ? 63 : level;
    endfunction

    // Check every state and every single bubble in each window, one LSB away from its edges
    task automatic sweep_bubbles();
        int first[4] = '{-15, 6, 26, 47};
        logic [2:0] region_code[4] = '{3'b000, 3'b001, 3'b011, 3'b111};
        logic [15:0] code;
        int x;
        for (int region = 0; region < 4; region++)
            for (int state = 0; state < 32; state++) begin
                x = state;
                while (x < first[region]) x += 32;
                while (x >= first[region] + 32) x -= 32;
                if (x == first[region] || x == first[region] + 31) continue;
                code = fine_code(state + 0.5);
                apply_code(code, region_code[region], saturate(x), saturate(x), state, -1);
                for (int bubble = 0; bubble < 16; bubble++)
                    apply_code(code ^ (16'd1 << bubble), region_code[region], saturate(x - 1), saturate(x + 1), state, bubble);
            end
    endtask

    initial begin
        static real errors[5] = '{-5.0, -2.5, 0.0, 2.5, 5.0};
        fine = '0;
        coarse = '0;
        #12 rst_n = 1;
        $display("encoder_tb: sweeping x from -14 to 78 LSB with coarse errors up to 5 LSB");
        for (real x = -13.75; x < 78.0; x += 0.5)
            foreach (errors[a]) apply(x, errors[a], errors[(a + 1) % 5], errors[(a + 3) % 5]);
        $display("encoder_tb: %0d checks, %0d failures", checks, failures);
        $display("encoder_tb: every state and every single bubble in each coarse window");
        sweep_bubbles();
        $display("encoder_tb: %0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("ENCODER PASS");
        else $display("ENCODER FAIL");
        $finish;
    end

endmodule
