`timescale 1ns / 1ps

// Icarus cannot hand one string parameter to another ("Unable to bind variable"), so
// the parameter file is named by a macro, given on the command line with -D.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/encoder/model_params.txt"
`endif

module encoder_bench;

    localparam string PARAMS = `MODEL_PARAMS;

    // CLOCK, 80 MS/s
    localparam real PHI1_FALL = 8.9;
    localparam real PHI1_LOW  = 3.4;
    localparam real PHI2_RISE = 9.25;
    localparam real PHI2_HIGH = 2.9;
    localparam real PERIOD    = 12.5;

    // Inputs change 1 ns after phi2 falls, clear of the clkd edge and of the next sample.
    localparam real APPLY_DELAY = 1.0;
    localparam real CHECK_DELAY = 0.5;        // after clkd rises
    localparam real FORCE_DELAY = 2.7;        // after phi2 rises, once every decision has landed
    localparam real CLEARANCE   = 0.5;        // uA from a threshold, beyond the hold error
    localparam int  MAX_CONVERSIONS = 4096;
    localparam int  SHOWN = 40;               // mismatches printed in full

    // PARTS
    localparam int NONE    = -1;
    localparam int RESET   = 0;
    localparam int RAMP    = 1;
    localparam int RANDOM  = 2;
    localparam int BUBBLES = 3;
    localparam int PARTS   = 4;

    real        iin;
    logic       phi1;
    logic       phi2;
    logic       rst_n;
    logic [3:0] t;
    logic [2:0] code;

    citmora_quantizer #(.PARAMS(`MODEL_PARAMS)) dut (
        .iin   (iin),
        .phi1  (phi1),
        .phi2  (phi2),
        .rst_n (rst_n),
        .t     (t),
        .code  (code)
    );

    // MODEL PARAMETERS
    real threshold [4];
    real hold_bound;                          // largest held-current error, uA
    real settle;
    real margin;

    initial begin
        int    file;
        int    count;
        string key;
        real   first;
        real   second;

        hold_bound = 0.0;
        settle = -1.0;
        foreach (threshold[k]) threshold[k] = 1.0e30;
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "encoder_bench: cannot open %s", PARAMS);
        forever begin
            count = $fscanf(file, "%s %f %f", key, first, second);
            if (count != 3) begin
                if ($feof(file)) break;
                $fatal(1, "encoder_bench: unreadable line in %s", PARAMS);
            end
            if (key == "threshold" && (first < 0.0 || first > 3.0))
                $fatal(1, "encoder_bench: no threshold %f", first);
            if (key == "threshold") threshold[$rtoi(first)] = second;
            else if (key == "hold" && (second > hold_bound || -second > hold_bound)) hold_bound = second > 0.0 ? second : -second;
            else if (key == "settle") settle = first;
        end
        $fclose(file);
        foreach (threshold[k])
            if (threshold[k] > 1.0e29) $fatal(1, "encoder_bench: threshold %0d missing in %s", k, PARAMS);
        if (settle < 0.0) $fatal(1, "encoder_bench: no settle fraction in %s", PARAMS);
        margin = CLEARANCE + hold_bound;
    end

    // PREDICTION
    function automatic int level_of(input real current);
        int level = 0;
        foreach (threshold[k]) if (current > threshold[k]) level++;
        return level;
    endfunction

    function automatic logic [3:0] thermometer(input int level);
        logic [3:0] word;
        foreach (word[k]) word[k] = k < level;
        return word;
    endfunction

    // The nearest thermometer word is expected. A word one flip from two of them, as
    // 0101 from 0001 and 0111, cannot tell which comparator erred, so the code between
    // the two is expected, at most one code from the true one. The distance is counted
    // bit by bit because Icarus 13 miscounts $countones of an expression holding a call.
    function automatic int corrected_level(input logic [3:0] word);
        logic [3:0] reference;
        int nearest;
        int lowest;
        int highest;
        int distance;
        nearest = 5;
        lowest = 0;
        highest = 0;
        for (int level = 0; level <= 4; level++) begin
            reference = thermometer(level);
            distance = 0;
            foreach (word[k]) if (word[k] !== reference[k]) distance++;
            if (distance < nearest) begin
                nearest = distance;
                lowest = level;
                highest = level;
            end else if (distance == nearest) begin
                highest = level;
            end
        end
        return (lowest + highest)/2;
    endfunction

    // Hand-worked words, so a simulator slip in the prediction stops the bench
    logic [3:0] hand_word [14] = '{4'b0000, 4'b0001, 4'b0011, 4'b0111, 4'b1111, 4'b0010, 4'b0100,
                                   4'b1000, 4'b0101, 4'b1001, 4'b0110, 4'b1011, 4'b1101, 4'b1110};
    int         hand_level [14] = '{0, 1, 2, 3, 4, 1, 0, 0, 2, 1, 3, 3, 4, 4};

    initial begin
        int level;
        foreach (hand_word[k]) begin
            level = corrected_level(hand_word[k]);
            if (level != hand_level[k])
                $fatal(1, "encoder_bench: the prediction gives %0d for %b, not %0d", level, hand_word[k], hand_level[k]);
        end
    end

    // The track phase keeps a settle fraction of the last step, so the held value is
    // predicted as the model forms it and must sit on the input's side of every threshold.
    real tracked;

    function automatic bit clear(input real level);
        real held;
        held = level + settle*(tracked - level);
        if (level_of(held) != level_of(level)) return 0;
        foreach (threshold[k]) begin
            if (held > threshold[k] - margin && held < threshold[k] + margin) return 0;
            if (level > threshold[k] - margin && level < threshold[k] + margin) return 0;
        end
        return 1;
    endfunction

    // CLOCK
    initial begin
        phi1 = 1'b1;
        phi2 = 1'b0;
        forever begin
            #(PHI1_FALL) phi1 = 1'b0;
            #(PHI2_RISE - PHI1_FALL) phi2 = 1'b1;
            #(PHI2_HIGH) phi2 = 1'b0;
            #(PHI1_FALL + PHI1_LOW - PHI2_RISE - PHI2_HIGH) phi1 = 1'b1;
            #(PERIOD - PHI1_FALL - PHI1_LOW);
        end
    end

    // CONVERSION RECORDS
    int         applied_part;
    int         applied_flip;
    int         conversions;
    int         current;                      // conversion now in the comparators
    int         part_of [MAX_CONVERSIONS];
    int         expected [MAX_CONVERSIONS];
    real        input_of [MAX_CONVERSIONS];
    int         flip_of [MAX_CONVERSIONS];
    logic [3:0] word_of [MAX_CONVERSIONS];

    initial begin
        conversions = 0;
        current = -2;
        tracked = 0.0;
    end

    always @(negedge phi1) begin
        tracked = iin + settle*(tracked - iin);
        if (conversions == MAX_CONVERSIONS) $fatal(1, "encoder_bench: more than %0d conversions", MAX_CONVERSIONS);
        current = conversions++;
        part_of[current] = applied_part;
        input_of[current] = iin;
        flip_of[current] = applied_flip;
        word_of[current] = thermometer(level_of(iin));
        if (applied_flip >= 0) word_of[current] ^= 4'(1 << applied_flip);
        expected[current] = corrected_level(word_of[current]);
        applied_part = NONE;
        applied_flip = -1;
    end

    // BUBBLE FORCE
    // One comparator output is overridden across the clkd edge. The model reassigns t
    // when its latches reset, 0.2 ns after phi2 falls, so nothing is left forced.
    logic [3:0] bubble_word;

    always @(posedge phi2) begin
        if (current >= 0 && flip_of[current] >= 0) begin
            bubble_word = word_of[current];
            #(FORCE_DELAY) force dut.t = bubble_word;
            @(negedge phi2);
            #0.1 release dut.t;
        end
    end

    // CHECKS
    // Index -1 is the reset value and -2 a register the bench cannot predict.
    int checks [PARTS];
    int failures [PARTS];
    int shown;
    int sampled;                              // conversion held in the encoder's t_q
    int registered;                           // conversion now on code
    string part_name [PARTS];

    initial begin
        part_name[RESET] = "reset";
        part_name[RAMP] = "ramp";
        part_name[RANDOM] = "random";
        part_name[BUBBLES] = "bubbles";
        foreach (checks[k]) begin
            checks[k] = 0;
            failures[k] = 0;
        end
        shown = 0;
        sampled = -2;
        registered = -2;
    end

    task automatic check_code(input int index);
        int part;
        int want;
        part = index == -1 ? RESET : index >= 0 ? part_of[index] : NONE;
        want = index >= 0 ? expected[index] : 0;
        if (part == NONE) return;
        checks[part]++;
        if (code === 3'(want)) return;
        failures[part]++;
        shown++;
        if (shown > SHOWN) return;
        if (index < 0)
            $display("encoder_bench: mismatch at %0.2f ns in reset, code %b, expected 0", $realtime, code);
        else if (flip_of[index] >= 0)
            $display("encoder_bench: mismatch at %0.2f ns in %s, input %0.2f uA, t forced to %b, code %b, expected %0d",
                     $realtime, part_name[part], input_of[index], word_of[index], code, want);
        else
            $display("encoder_bench: mismatch at %0.2f ns in %s, input %0.2f uA, code %b, expected %0d",
                     $realtime, part_name[part], input_of[index], code, want);
    endtask

    // The encoder takes t on one clkd edge and gives its code on the next.
    always @(negedge phi2) begin
        if (rst_n === 1'b0) begin
            sampled = -1;
            registered = -1;
        end else if (rst_n === 1'b1) begin
            registered = sampled;
            sampled = current;
        end
        #(CHECK_DELAY) check_code(registered);
    end

    always @(negedge rst_n) begin
        sampled = -1;
        registered = -1;
        #0.1 check_code(-1);
    end

    // STIMULUS
    task automatic apply(input real level, input int part, input int flip = -1);
        if (part != NONE && !clear(level)) begin
            failures[part]++;
            $display("encoder_bench: input %0.2f uA in %s is too near a threshold to predict", level, part_name[part]);
        end
        iin = level;
        applied_part = part;
        applied_flip = flip;
        @(negedge phi2);
        #(APPLY_DELAY);
    endtask

    task automatic apply_if_clear(input real level, input int part);
        if (clear(level)) apply(level, part);
    endtask

    task automatic settle_at(input real level, input int part);
        apply(level, clear(level) ? part : NONE);
    endtask

    initial begin
        int  seed;
        real draw;

        iin = 0.0;
        applied_part = NONE;
        applied_flip = -1;
        #1;

        // POWER-UP RESET
        // A declaration initialiser gives no negedge in Icarus, so reset is asserted here.
        // The input sits at code 4 all through it.
        rst_n = 1'b0;
        repeat (4) apply(16.0, RESET);
        rst_n = 1'b1;
        apply(8.0, RESET);
        apply(-8.0, RESET);
        apply(0.0, RESET);
        apply(-16.0, RESET);

        // RAMP
        for (int step = -80; step <= 80; step++) apply_if_clear(step*0.25, RAMP);
        for (int step = 80; step >= -80; step--) apply_if_clear(step*0.25, RAMP);

        // RANDOM LEVELS
        seed = 17;
        repeat (600) begin
            do draw = $dist_uniform(seed, -2000, 2000)/100.0;
            while (!clear(draw));
            apply(draw, RANDOM);
        end

        // RESET WHILE RUNNING
        // Asserted mid-period with code 4 in both registers, so the reset must act at once.
        settle_at(16.0, RANDOM);
        repeat (2) apply(16.0, RANDOM);
        #4 rst_n = 1'b0;
        repeat (3) apply(16.0, RESET);
        rst_n = 1'b1;
        apply(-16.0, RESET);
        apply(0.0, RESET);
        apply(8.0, RESET);

        // BUBBLES
        for (int level = 0; level <= 4; level++) begin
            settle_at((level - 2)*8.0, BUBBLES);
            for (int position = 0; position < 4; position++) apply((level - 2)*8.0, BUBBLES, position);
        end

        // SUMMARY
        repeat (3) @(negedge phi2);
        #(CHECK_DELAY + 0.1);
        foreach (checks[k])
            $display("encoder_bench: part %s checks = %0d failures = %0d", part_name[k], checks[k], failures[k]);
        $display("encoder_bench: summary checks = %0d failures = %0d",
                 checks[RESET] + checks[RAMP] + checks[RANDOM] + checks[BUBBLES],
                 failures[RESET] + failures[RAMP] + failures[RANDOM] + failures[BUBBLES]);
        $finish;
    end

    initial begin
        #100us;
        $fatal(1, "encoder_bench: the stimulus did not finish in 100 us");
    end

endmodule
