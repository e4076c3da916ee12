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
    localparam int  CODES = 64;
    localparam real FIRST_LEVEL = 0.80;
    localparam real LSB = 0.5 / 64;
    localparam int  HISTORY = 1024;  // input changes kept for the delays

    // Parameters read from the file named by +params=
    real    tap_level [TAPS];          // V, tap -40 + 4 t with the frozen trim words
    real    pair_offset [TAPS];        // V, systematic crossing offset of the pair at that tap
    real    width [FOLDERS];           // V, tanh argument scale of every pair of the folder
    real    folder_gain [FOLDERS];     // V, differential folder-node swing of one switched tail
    real    ring_weight [SIGNALS][FOLDERS];
    real    transition_delay [CODES];  // s, lag of transition k (1 to 63) at the latch
    real    transition_shift [CODES];  // V, dynamic move of transition k's level
    real    coarse_delay [3];          // s, lag of each coarse comparator at its latch
    real    coarse_shift [3];          // V, dynamic move of each coarse threshold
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
    real  mean_delay;
    real  history_time [HISTORY];      // s
    real  history_level [HISTORY];
    int   history_count = 0;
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

    // Input at an earlier time, by linear interpolation between the recorded input changes
    function automatic real input_at(real instant);
        int newest, index;
        if (history_count == 0) return vin;
        newest = history_count - 1;
        index = newest;
        while (index > 0 && index > newest - HISTORY + 1 && history_time[index % HISTORY] > instant) index--;
        if (history_time[index % HISTORY] > instant) begin
            if (index > 0) $fatal(1, "trafold_model: the input %g s ago is no longer recorded", $realtime * 1e-12 - instant);
            return history_level[0];
        end
        if (index == newest) return history_level[index % HISTORY];
        return history_level[index % HISTORY]
               + (history_level[(index + 1) % HISTORY] - history_level[index % HISTORY])
                 * (instant - history_time[index % HISTORY])
                 / (history_time[(index + 1) % HISTORY] - history_time[index % HISTORY]);
    endfunction

    // Transition of comparator n nearest an input level, among those whose lag was measured
    function automatic int nearest_transition(int n, real level);
        int k;
        k = n + SIGNALS * $rtoi($floor(((level - FIRST_LEVEL) / LSB - n) / SIGNALS + 0.5));
        while (k < 1) k += SIGNALS;
        while (k > CODES - 1) k -= SIGNALS;
        return k;
    endfunction

    // Read the parameter file
    localparam int KINDS = 14;

    function automatic string kind_name(int kind);
        case (kind)
            0:  return "tap_level";
            1:  return "pair_offset";
            2:  return "width";
            3:  return "folder_gain";
            4:  return "ring_weight";
            5:  return "transition_delay";
            6:  return "transition_shift";
            7:  return "coarse_delay";
            8:  return "coarse_shift";
            9:  return "latch_offset_fine";
            10: return "latch_offset_coarse";
            11: return "noise_fine";
            12: return "noise_coarse";
            default: return "seed";
        endcase
    endfunction

    function automatic int kind_entries(int kind);
        case (kind)
            0, 1:    return TAPS;
            2, 3:    return FOLDERS;
            4:       return SIGNALS * FOLDERS;
            5, 6:    return CODES - 1;
            7, 8, 10: return 3;
            9:       return SIGNALS;
            default: return 1;
        endcase
    endfunction

    // Transitions are numbered from 1, every other kind from 0
    function automatic int kind_first(int kind);
        return (kind == 5 || kind == 6) ? 1 : 0;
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
            if (index < kind_first(kind) || index >= kind_first(kind) + kind_entries(kind))
                $fatal(1, "trafold_model: %s index %0d out of range", name, index);
            case (kind)
                0:  tap_level[index] = value;
                1:  pair_offset[index] = value;
                2:  width[index] = value;
                3:  folder_gain[index] = value;
                4:  ring_weight[index / FOLDERS][index % FOLDERS] = value;
                5:  transition_delay[index] = value;
                6:  transition_shift[index] = value;
                7:  coarse_delay[index] = value;
                8:  coarse_shift[index] = value;
                9:  latch_offset_fine[index] = value;
                10: latch_offset_coarse[index] = value;
                11: noise_fine = value;
                12: noise_coarse = value;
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

    // Load the parameters
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "trafold_model: no +params=FILE given");
        static_mode = $test$plusargs("static");
        load(path);
        mean_delay = 0.0;
        for (int k = 1; k < CODES; k++) begin
            if (transition_delay[k] < 0.0) $fatal(1, "trafold_model: transition %0d has a negative delay", k);
            mean_delay += transition_delay[k] / (CODES - 1);
        end
        bubble = '0;
        for (int i = 0; i < 3; i++) coarse_error[i] = 0.0;
        fine = '0;
        coarse = '0;
        record(0.0, vin);
    end

    // Record every change of the input, from its value at time zero
    function automatic void record(real instant, real level);
        if (history_count > 0 && history_time[(history_count - 1) % HISTORY] == instant)
            history_count--;
        history_time[history_count % HISTORY] = instant;
        history_level[history_count % HISTORY] = level;
        history_count++;
    endfunction

    always @(vin) record($realtime * 1e-12, vin);

    // Latch every comparator on the rising edge
    // A fine comparator sees its static folding signal at the input of one lag ago, the lag of
    // the transition that it is nearest to, and with that transition's level moved by its shift.
    always @(posedge clk) begin
        real now, level, signal;
        int  k;
        now = $realtime * 1e-12;

        for (int n = 0; n < SIGNALS; n++) begin
            level = vin;
            if (!static_mode) begin
                k = nearest_transition(n, input_at(now - mean_delay));
                level = input_at(now - transition_delay[k]) - transition_shift[k];
            end
            evaluate_folders(level);
            signal = ring(n) - latch_offset_fine[n];
            if (!static_mode) signal += noise_fine * gaussian();
            fine[n] <= (signal > 0.0) ^ bubble[n];
        end

        for (int i = 0; i < 3; i++) begin
            level = static_mode ? vin : input_at(now - coarse_delay[i]) - coarse_shift[i];
            signal = level - tap_level[(12 + 20 * i + 40) / 4] - latch_offset_coarse[i] - coarse_error[i];
            if (!static_mode) signal += noise_coarse * gaussian();
            coarse[i] <= signal > 0.0;
        end
    end

endmodule
