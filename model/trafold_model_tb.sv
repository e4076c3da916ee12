// Trafold model runs: sine record or static sweep
`timescale 1ps/1ps

module trafold_model_tb;

    localparam real PERIOD = 10000.0;  // ps
    localparam real INPUT_STEP = 250.0;
    localparam real INPUT_OFFSET = 100.0;

    logic       clk;
    logic       rst_n = 1'b0;
    real        vin = 1.05;
    logic [5:0] dout;

    string mode, path;
    real   frequency, amplitude, centre, start, stop, step;
    int    samples, file;
    int    warmup = 8;

    trafold_model model (.clk(clk), .rst_n(rst_n), .vin(vin), .dout(dout));

    trafold_sample_clock #(.PERIOD(PERIOD)) clock (.clk(clk));

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "trafold_model_tb: no +mode=sine or +mode=sweep");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "trafold_model_tb: no +out=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "trafold_model_tb: cannot write %s", path);
        #(PERIOD / 4);
        rst_n = 1'b1;
        if (mode == "sine") record_sine();
        else if (mode == "sweep") record_sweep();
        else $fatal(1, "trafold_model_tb: unknown mode %s", mode);
        $fclose(file);
        $display("trafold_model_tb: %s done", mode);
        $finish;
    end

    // Update the sine every input step, 100 ps off the grid of clock edges and model steps
    // so that no update races the latch, and write one code a cycle after the warm-up. The
    // first code written belongs to the decision at the rising edge of 10 warmup - 5 ns.
    task automatic record_sine();
        int written;
        if (!($value$plusargs("frequency=%f", frequency) && $value$plusargs("amplitude=%f", amplitude)
              && $value$plusargs("centre=%f", centre) && $value$plusargs("samples=%d", samples)))
            $fatal(1, "trafold_model_tb: a sine needs +frequency, +amplitude, +centre and +samples");
        void'($value$plusargs("warmup=%d", warmup));
        if (warmup < 2) $fatal(1, "trafold_model_tb: a warm-up of %0d cycles writes no valid code first", warmup);
        $fdisplay(file, "# code");
        fork
            begin
                #(INPUT_OFFSET);
                forever begin
                    vin = centre + amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1e-12);
                    #(INPUT_STEP);
                end
            end
        join_none
        written = 0;
        repeat (warmup) @(negedge clk);
        while (written < samples) begin
            @(negedge clk);
            $fdisplay(file, "%0d", dout);
            written++;
        end
        disable fork;
    endtask

    // One input level a cycle, set on the falling edge. The next rising edge latches it, the
    // falling edge after that captures it, and the rising edge after that registers its code,
    // so dout read two falling edges later belongs to it.
    task automatic record_sweep();
        int count;
        if (!($value$plusargs("start=%f", start) && $value$plusargs("stop=%f", stop)
              && $value$plusargs("step=%f", step)))
            $fatal(1, "trafold_model_tb: a sweep needs +start, +stop and +step");
        if (step <= 0.0 || stop <= start) $fatal(1, "trafold_model_tb: the sweep does not rise");
        count = $rtoi((stop - start) / step + 0.5) + 1;
        $fdisplay(file, "# vin_v code");
        @(negedge clk);
        for (int k = 0; k < count + 2; k++) begin
            if (k >= 2) $fdisplay(file, "%.9f %0d", start + (k - 2) * step, dout);
            if (k < count) vin = start + k * step;
            @(negedge clk);
        end
    endtask

endmodule
