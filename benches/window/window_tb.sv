// Encoder decode of a sweep
`timescale 1ns/1ps

module window_tb;

    localparam int HOLD = 3;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [15:0] fine = '0;
    logic [2:0]  coarse = '0;
    logic [5:0]  dout;
    string       decisions_name;
    string       codes_name;
    int          decisions;
    int          codes;
    int          count = 0;
    int          fields;

    trafold_encoder encoder (.clk(clk), .rst_n(rst_n), .fine(fine), .coarse(coarse), .dout(dout));

    initial begin
        if (!$value$plusargs("decisions=%s", decisions_name) || !$value$plusargs("codes=%s", codes_name)) begin
            $display("window_tb: ERROR give +decisions=FILE and +codes=FILE");
            $finish;
        end
        decisions = $fopen(decisions_name, "r");
        codes = $fopen(codes_name, "w");
        if (decisions == 0 || codes == 0) begin
            $display("window_tb: ERROR cannot open %s or %s", decisions_name, codes_name);
            $finish;
        end

        // Release the reset while the clock is high
        #2 rst_n = 1'b1;
        #3;

        // Hold each point for three cycles, so that the code does not depend on the encoder's latency
        while (!$feof(decisions)) begin
            fields = $fscanf(decisions, "%b %b\n", fine, coarse);
            if (fields != 2) begin
                $display("window_tb: ERROR line %0d of %s is not two binary words", count + 1, decisions_name);
                $finish;
            end
            repeat (HOLD) begin
                #5 clk = 1'b0;
                #5 clk = 1'b1;
            end
            #1 $fdisplay(codes, "%0d", dout);
            count++;
        end

        $fclose(codes);
        $display("window_tb: %0d points decoded", count);
        $finish;
    end

endmodule
