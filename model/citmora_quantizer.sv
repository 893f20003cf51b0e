// Real-number model of the Citmora quantizer, with the project's encoder.

`timescale 1ns / 1ps

module citmora_quantizer #(
    parameter string PARAMS     = "",   // written by the model bench for one corner
    parameter real   SIGMA_UA   = 0.0,  // threshold offset sigma, for Monte Carlo
    parameter int    SEED       = 1,
    parameter real   OFFSET_M12 = 0.0,  // uA, added to each threshold
    parameter real   OFFSET_M4  = 0.0,
    parameter real   OFFSET_P4  = 0.0,
    parameter real   OFFSET_P12 = 0.0
) (
    input  real        iin,             // differential input current, uA
    input  logic       phi1,            // track while high
    input  logic       phi2,            // latches released while high
    input  logic       rst_n,
    output logic [3:0] t,
    output logic [2:0] code
);

    localparam int MAX_ROWS = 32;

    real threshold [4];
    real hold_input [MAX_ROWS];
    real hold_error [MAX_ROWS];
    real delay_overdrive [MAX_ROWS];
    real delay_ns [MAX_ROWS];
    int  hold_rows;
    int  delay_rows;
    real settle_fraction;
    real node_fraction;

    real tracked;
    real held;
    real seen;                          // held current at the latch release, uA
    int  conversion;

    // PARAMETERS
    // Each line of the file holds a key and two numbers: "threshold K UA",
    // "hold INPUT_UA ERROR_UA" and "delay OVERDRIVE_UA NS" (each table in rising
    // order), "settle FRACTION 0" and "node FRACTION 0".
    initial begin
        int    file;
        int    count;
        int    index;
        string key;
        real   first;
        real   second;
        int    seed;
        real   offset [4];

        hold_rows = 0;
        delay_rows = 0;
        settle_fraction = -1.0;
        node_fraction = 1.0e30;
        foreach (threshold[k]) threshold[k] = 1.0e30;
        if (PARAMS == "") $fatal(1, "citmora_quantizer: PARAMS names no parameter file");
        file = $fopen(PARAMS, "r");
        if (file == 0) $fatal(1, "citmora_quantizer: cannot open %s", PARAMS);
        forever begin
            count = $fscanf(file, "%s %f %f", key, first, second);
            if (count != 3) begin
                if ($feof(file)) break;
                $fatal(1, "citmora_quantizer: unreadable line in %s", PARAMS);
            end
            if (key == "threshold") begin
                index = $rtoi(first);
                if (index < 0 || index > 3 || index != first)
                    $fatal(1, "citmora_quantizer: no threshold %f", first);
                threshold[index] = second;
            end else if (key == "hold") begin
                if (hold_rows == MAX_ROWS) $fatal(1, "citmora_quantizer: too many hold rows");
                hold_input[hold_rows] = first;
                hold_error[hold_rows] = second;
                hold_rows++;
            end else if (key == "delay") begin
                if (delay_rows == MAX_ROWS) $fatal(1, "citmora_quantizer: too many delay rows");
                if (first <= 0.0) $fatal(1, "citmora_quantizer: delay overdrive must be positive");
                delay_overdrive[delay_rows] = first;
                delay_ns[delay_rows] = second;
                delay_rows++;
            end else if (key == "settle") begin
                settle_fraction = first;
            end else if (key == "node") begin
                node_fraction = first;
            end else begin
                $fatal(1, "citmora_quantizer: unknown key %s in %s", key, PARAMS);
            end
        end
        $fclose(file);
        foreach (threshold[k])
            if (threshold[k] > 1.0e29) $fatal(1, "citmora_quantizer: threshold %0d missing in %s", k, PARAMS);
        if (hold_rows < 1 || delay_rows < 2 || settle_fraction < 0.0 || settle_fraction >= 1.0)
            $fatal(1, "citmora_quantizer: %s needs a hold row, two delay rows and a settle fraction in [0, 1)", PARAMS);
        if (node_fraction <= -1.0 || node_fraction >= 1.0)
            $fatal(1, "citmora_quantizer: %s needs a summing-node fraction in (-1, 1)", PARAMS);
        for (int row = 1; row < hold_rows; row++)
            if (hold_input[row] <= hold_input[row-1]) $fatal(1, "citmora_quantizer: hold rows out of order");
        for (int row = 1; row < delay_rows; row++)
            if (delay_overdrive[row] <= delay_overdrive[row-1]) $fatal(1, "citmora_quantizer: delay rows out of order");

        // MISMATCH
        offset[0] = OFFSET_M12;
        offset[1] = OFFSET_M4;
        offset[2] = OFFSET_P4;
        offset[3] = OFFSET_P12;
        seed = SEED;
        foreach (threshold[k]) begin
            if (SIGMA_UA > 0.0) offset[k] += $dist_normal(seed, 0, $rtoi(SIGMA_UA*1.0e4))/1.0e4;
            threshold[k] += offset[k];
        end
    end

    // Held-current error, linear between the table's inputs and flat beyond them.
    function automatic real hold_error_at(input real input_ua);
        if (input_ua <= hold_input[0]) return hold_error[0];
        for (int row = 1; row < hold_rows; row++)
            if (input_ua <= hold_input[row])
                return hold_error[row-1] + (hold_error[row] - hold_error[row-1])
                       *(input_ua - hold_input[row-1])/(hold_input[row] - hold_input[row-1]);
        return hold_error[hold_rows-1];
    endfunction

    // Decision delay, linear in the log of the overdrive between the table's rows. Below
    // the smallest row it grows on the first two rows' slope, as a latch regenerates.
    function automatic real delay_at(input real overdrive_ua);
        real x;
        int  row;
        if (overdrive_ua < 1.0e-9) return 1.0e6;
        x = $ln(overdrive_ua);
        if (overdrive_ua >= delay_overdrive[delay_rows-1]) return delay_ns[delay_rows-1];
        row = 1;
        while (row < delay_rows - 1 && overdrive_ua > delay_overdrive[row]) row++;
        return delay_ns[row-1] + (delay_ns[row] - delay_ns[row-1])
               *(x - $ln(delay_overdrive[row-1]))/($ln(delay_overdrive[row]) - $ln(delay_overdrive[row-1]));
    endfunction

    // MEMORY AND SUMMING NODES
    // The track phase leaves settle_fraction of the previous step in the copy. At the
    // latch release the summing nodes still hold node_fraction of what they held in the
    // previous conversion, so the two fractions settle in cascade.
    initial begin
        tracked = 0.0;
        held = 0.0;
        seen = 0.0;
        conversion = 0;
    end

    always @(negedge phi1) begin
        tracked = iin + settle_fraction*(tracked - iin);
        held = tracked + hold_error_at(tracked);
        seen = held + node_fraction*(seen - held);
        conversion++;
    end

    // COMPARATORS
    // Each decision lands after its delay, tagged with its conversion. One that lands
    // after phi2 falls is lost, as the latch is reset under it. The latches reset
    // 0.2 ns after phi2 falls, so the encoder clock on that fall still sees them.
    int   decided [4];
    logic decision [4];
    logic released;

    initial released = 1'b0;
    always @(posedge phi2) released = 1'b1;
    always @(negedge phi2) released <= #0.2 1'b0;

    for (genvar k = 0; k < 4; k++) begin : g_comparator
        real overdrive;

        initial decided[k] = -1;

        always @(posedge phi2) begin
            overdrive = seen - threshold[k];
            decision[k] <= #(delay_at(overdrive > 0.0 ? overdrive : -overdrive)) overdrive > 0.0;
            decided[k] <= #(delay_at(overdrive > 0.0 ? overdrive : -overdrive)) conversion;
        end

        always @* t[k] = released && decided[k] == conversion && decision[k];
    end

    // ENCODER
    // The quantizer's encoder clock rises when phi2 falls.
    encoder u_encoder (
        .clkd  (!phi2),
        .rst_n (rst_n),
        .t     (t),
        .code  (code)
    );

endmodule
