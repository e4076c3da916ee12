// Trafold real-number model
`timescale 1ps/1ps

module trafold_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic [5:0] dout
);

    localparam int  TAPS = 36;
    localparam int  FOLDERS = 4;
    localparam int  SIGNALS = 16;
    localparam real STEP = 250.0;  // ps

    // Parameters read from the file named by +params=
    real    tap_level [TAPS];          // V, tap -40 + 4 t with the frozen trim words
    real    pair_offset [TAPS];        // V, systematic crossing offset of the pair at that tap
    real    width [FOLDERS];           // V, tanh argument scale of every pair of the folder
    real    folder_gain [FOLDERS];     // V, differential folder-node swing of one switched tail
    real    ring_weight [SIGNALS][FOLDERS];
    real    lag_time [4];              // s, fine path time constant of ring node 4 j + m, by m
    real    coarse_delay;              // s, RC copy in front of the coarse comparators
    real    latch_offset_fine [SIGNALS];
    real    latch_offset_coarse [3];
    real    noise_fine;                // V RMS at a fine comparator input
    real    noise_coarse;              // V RMS at a coarse comparator input
    integer seed;

    // Test hooks, zero in normal operation
    real         coarse_error [3];     // V added to each coarse threshold
    logic [15:0] bubble;               // fine decisions inverted after the latch
    bit          static_mode;          // no lag, no delay and no noise

    real  folder_now [FOLDERS];
    real  lagged [SIGNALS];
    real  delayed_vin;
    real  last_step;
    logic [15:0] fine;
    logic [2:0]  coarse;

    trafold_encoder encoder (
        .clk   (clk),
        .rst_n (rst_n),
        .fine  (fine),
        .coarse(coarse),
        .dout  (dout)
    );

    // Transfer of folder j: its nine pairs, alternating in sign as their drains cross
    function automatic real folder(int j, real v);
        int  first, tap, index;
        real sum;
        first = (j < 2) ? -2 : -3;
        sum = 0.0;
        for (int i = first; i < first + 9; i++) begin
            tap = 4 * j + 16 * i;
            index = (tap + 40) / 4;
            sum += ((i % 2 == 0) ? 1.0 : -1.0)
                   * $tanh((v - tap_level[index] - pair_offset[index]) / width[j]);
        end
        return folder_gain[j] * sum;
    endfunction

    // Step a first-order lag for dt seconds towards a held target
    function automatic real relax(real state, real target, real dt, real tau);
        if (tau <= 0.0) return target;
        return target + (state - target) * $exp(-dt / tau);
    endfunction

    // Differential ring signal n, R(n) against R(n + 16), from the folder values in folder_now
    function automatic real ring(int n);
        real sum;
        sum = 0.0;
        for (int j = 0; j < FOLDERS; j++) sum += ring_weight[n][j] * folder_now[j];
        return sum;
    endfunction

    function automatic void evaluate_folders(real v);
        for (int j = 0; j < FOLDERS; j++) folder_now[j] = folder(j, v);
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Read the parameter file
    localparam int KINDS = 12;

    function automatic string kind_name(int kind);
        case (kind)
            0:  return "tap_level";
            1:  return "pair_offset";
            2:  return "width";
            3:  return "folder_gain";
            4:  return "ring_weight";
            5:  return "lag_time";
            6:  return "coarse_delay";
            7:  return "latch_offset_fine";
            8:  return "latch_offset_coarse";
            9:  return "noise_fine";
            10: return "noise_coarse";
            default: return "seed";
        endcase
    endfunction

    function automatic int kind_entries(int kind);
        case (kind)
            0, 1:    return TAPS;
            2, 3, 5: return FOLDERS;
            4:       return SIGNALS * FOLDERS;
            7:       return SIGNALS;
            8:       return 3;
            default: return 1;
        endcase
    endfunction

    int found [KINDS];

    task automatic load(string path);
        integer file, count, index, kind;
        real    value;
        string  line, name;
        for (int k = 0; k < KINDS; k++) found[k] = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "trafold_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            count = $sscanf(line, "%s %d %f", name, index, value);
            if (count != 3) $fatal(1, "trafold_model: unreadable parameter line: %s", line);
            kind = -1;
            for (int k = 0; k < KINDS; k++) if (name == kind_name(k)) kind = k;
            if (kind < 0) $fatal(1, "trafold_model: unknown parameter %s", name);
            if (index < 0 || index >= kind_entries(kind)) $fatal(1, "trafold_model: %s index %0d out of range", name, index);
            case (kind)
                0:  tap_level[index] = value;
                1:  pair_offset[index] = value;
                2:  width[index] = value;
                3:  folder_gain[index] = value;
                4:  ring_weight[index / FOLDERS][index % FOLDERS] = value;
                5:  lag_time[index] = value;
                6:  coarse_delay = value;
                7:  latch_offset_fine[index] = value;
                8:  latch_offset_coarse[index] = value;
                9:  noise_fine = value;
                10: noise_coarse = value;
                default: seed = $rtoi(value);
            endcase
            found[kind]++;
        end
        $fclose(file);

        // Check that every parameter has all its entries
        for (int k = 0; k < KINDS; k++)
            if (found[k] != kind_entries(k))
                $fatal(1, "trafold_model: parameter %s needs %0d entries, the file has %0d",
                       kind_name(k), kind_entries(k), found[k]);
    endtask

    // Load the parameters and start from the settled state
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "trafold_model: no +params=FILE given");
        static_mode = $test$plusargs("static");
        load(path);
        bubble = '0;
        for (int i = 0; i < 3; i++) coarse_error[i] = 0.0;
        fine = '0;
        coarse = '0;
        #1;
        evaluate_folders(vin);
        for (int n = 0; n < SIGNALS; n++) lagged[n] = ring(n);
        delayed_vin = vin;
        last_step = $realtime;
    end

    // Advance the ring and the coarse path on the model's own time step, half a step off the
    // clock grid, so that no step falls on a clock edge
    initial begin
        #(STEP / 2);
        while (!static_mode) begin
            evaluate_folders(vin);
            for (int n = 0; n < SIGNALS; n++) lagged[n] = relax(lagged[n], ring(n), STEP * 1e-12, lag_time[n % 4]);
            delayed_vin = relax(delayed_vin, vin, STEP * 1e-12, coarse_delay);
            last_step = $realtime;
            #(STEP);
        end
    end

    // Latch every comparator on the rising edge
    always @(posedge clk) begin
        real dt, coarse_input, signal;
        dt = ($realtime - last_step) * 1e-12;
        evaluate_folders(vin);
        coarse_input = static_mode ? vin : relax(delayed_vin, vin, dt, coarse_delay);

        for (int n = 0; n < SIGNALS; n++) begin
            signal = static_mode ? ring(n) : relax(lagged[n], ring(n), dt, lag_time[n % 4]);
            signal -= latch_offset_fine[n];
            if (!static_mode) signal += noise_fine * gaussian();
            fine[n] <= (signal > 0.0) ^ bubble[n];
        end

        for (int i = 0; i < 3; i++) begin
            signal = coarse_input - tap_level[(12 + 20 * i + 40) / 4] - latch_offset_coarse[i] - coarse_error[i];
            if (!static_mode) signal += noise_coarse * gaussian();
            coarse[i] <= signal > 0.0;
        end
    end

endmodule
