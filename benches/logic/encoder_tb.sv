// Trafold encoder against the model
`timescale 1ps/1ps

module encoder_tb;

    localparam real PERIOD = 10000.0;  // ps
    localparam real LSB = 0.5 / 64;
    localparam int  LOWEST = -14;
    localparam int  HIGHEST = 77;
    localparam int  ERROR_LSB = 5;
    localparam int  REPORTED = 20;

    logic       clk;
    logic       rst_n = 1'b0;
    real        vin = 1.05;
    logic [5:0] dout;

    int    failures = 0;
    int    checks = 0;
    int    coarse_failures = 0;
    int    bubble_failures [16];
    int    expected_q [$];
    int    tolerance_q [$];
    int    bubble_q [$];
    string case_q [$];

    trafold_model model (.clk(clk), .rst_n(rst_n), .vin(vin), .dout(dout));

    trafold_sample_clock #(.PERIOD(PERIOD)) clock (.clk(clk));

    function automatic int saturated(int x);
        return (x < 0) ? 0 : (x > 63) ? 63 : x;
    endfunction

    // Set one case on the falling edge; its code is checked two falling edges later, after
    // the latch, the capture and the output register
    task automatic apply(real x, int expected, int tolerance, int bubble, string label);
        vin = 0.80 + x * LSB;
        expected_q.push_back(expected);
        tolerance_q.push_back(tolerance);
        bubble_q.push_back(bubble);
        case_q.push_back(label);
        @(negedge clk);
        if (expected_q.size() == 2) check();
    endtask

    task automatic check();
        int expected, tolerance, bubble, difference;
        string label;
        expected = expected_q.pop_front();
        tolerance = tolerance_q.pop_front();
        bubble = bubble_q.pop_front();
        label = case_q.pop_front();
        difference = int'(dout) - expected;
        checks++;
        if (difference > tolerance || difference < -tolerance) begin
            failures++;
            if (bubble >= 0) bubble_failures[bubble]++;
            else coarse_failures++;
            if (failures <= REPORTED)
                $display("encoder_tb: FAIL %s: code %0d, expected %0d (within %0d)", label, dout, expected, tolerance);
        end
    endtask

    // Flush the cases still in flight with a settled mid-scale input
    task automatic flush();
        int pending;
        pending = expected_q.size();
        model.bubble = '0;
        for (int i = 0; i < 3; i++) model.coarse_error[i] = 0.0;
        vin = 1.05;
        repeat (pending) begin
            @(negedge clk);
            check();
        end
    endtask

    initial begin
        string label;
        for (int n = 0; n < 16; n++) bubble_failures[n] = 0;
        #(PERIOD / 4);
        rst_n = 1'b1;
        @(negedge clk);

        // Check a fine sweep of every code with exact coarse decisions
        $display("encoder_tb: fine sweep from %0d to %0d LSB", LOWEST, HIGHEST + 1);
        for (int k = LOWEST; k <= HIGHEST; k++)
            for (int tenth = 1; tenth <= 9; tenth += 2) begin
                $sformat(label, "sweep, x=%.1f LSB", k + tenth / 10.0);
                apply(k + tenth / 10.0, saturated(k), 0, -1, label);
            end

        // Check every mid-code input with every set of coarse errors
        $display("encoder_tb: coarse errors from %0d to %0d LSB", -ERROR_LSB, ERROR_LSB);
        for (int e0 = -ERROR_LSB; e0 <= ERROR_LSB; e0++)
            for (int e1 = -ERROR_LSB; e1 <= ERROR_LSB; e1++)
                for (int e2 = -ERROR_LSB; e2 <= ERROR_LSB; e2++) begin
                    model.coarse_error[0] = e0 * LSB;
                    model.coarse_error[1] = e1 * LSB;
                    model.coarse_error[2] = e2 * LSB;
                    for (int k = LOWEST; k <= HIGHEST; k++) begin
                        $sformat(label, "coarse errors %0d %0d %0d LSB, x=%.1f LSB", e0, e1, e2, k + 0.5);
                        apply(k + 0.5, saturated(k), 0, -1, label);
                    end
                end
        for (int i = 0; i < 3; i++) model.coarse_error[i] = 0.0;

        // Check one inverted fine decision at a time over the whole window
        $display("encoder_tb: single bubbles on each fine comparator from %0d to %0d LSB", LOWEST, HIGHEST + 1);
        for (int n = 0; n < 16; n++) begin
            model.bubble = 16'(1) << n;
            for (int k = LOWEST; k <= HIGHEST; k++)
                for (int tenth = 1; tenth <= 9; tenth += 2) begin
                    $sformat(label, "bubble on fine %0d, x=%.1f LSB", n, k + tenth / 10.0);
                    apply(k + tenth / 10.0, saturated(k), 1, n, label);
                end
        end
        flush();

        for (int n = 0; n < 16; n++)
            if (bubble_failures[n] > 0)
                $display("encoder_tb: a bubble on fine %0d fails %0d of %0d inputs", n, bubble_failures[n],
                         5 * (HIGHEST - LOWEST + 1));
        $display("encoder_tb: %0d checks, %0d coarse or sweep failures", checks, coarse_failures);
        $display("failures = %0d", failures);
        $display("encoder_tb: done");
        $finish;
    end

endmodule
