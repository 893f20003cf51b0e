`timescale 1ns / 1ps

module reset_test;

    // CLOCK, the quantizer's phi2 at 80 MS/s
    localparam real PHI2_RISE = 9.25;
    localparam real PHI2_HIGH = 2.9;
    localparam real PERIOD    = 12.5;

    // Inputs change 5 ns into a period, clear of every clkd edge.
    localparam real SLOT  = 5.0;
    localparam int  SHOWN = 20;

    logic       phi2;
    logic       clkd;
    logic       rst_n;                        // unknown until asserted, as at power-up
    logic [3:0] t;
    logic [2:0] code;

    assign clkd = !phi2;

    encoder dut (
        .clkd  (clkd),
        .rst_n (rst_n),
        .t     (t),
        .code  (code)
    );

    initial begin
        phi2 = 1'b0;
        forever begin
            #(PHI2_RISE) phi2 = 1'b1;
            #(PHI2_HIGH) phi2 = 1'b0;
            #(PERIOD - PHI2_RISE - PHI2_HIGH);
        end
    end

    // UNKNOWN OUTPUTS
    // Each edge reads code as it arrives, before the registers update, which is the
    // value a register downstream takes on the same edge.
    int edges;
    int held;                                 // edges with reset asserted
    int unknown_outputs;
    bit armed;

    initial begin
        edges = 0;
        held = 0;
        unknown_outputs = 0;
        armed = 1'b0;
    end

    always @(negedge rst_n) armed = 1'b1;

    always @(posedge clkd) begin
        if (armed) begin
            edges++;
            if (rst_n === 1'b0) held++;
            foreach (code[k]) begin
                if (code[k] !== 1'b0 && code[k] !== 1'b1) begin
                    unknown_outputs++;
                    if (unknown_outputs <= SHOWN)
                        $display("reset_test: code[%0d] is %b at the clkd edge at %0.2f ns", k, code[k], $realtime);
                end
            end
        end
    end

    // STIMULUS
    // The comparators' state is unknown at power-up and stays so while reset is held.
    // Their first decisions arrive with the release, and any word may follow, bubbles too.
    initial begin
        int seed;

        seed = 5;
        t = 'x;
        #(SLOT);

        // POWER-UP
        repeat (2) #(PERIOD);

        // A declaration initialiser gives no negedge in Icarus, so reset goes from x to 0 here.
        rst_n = 1'b0;
        repeat (4) #(PERIOD);
        rst_n = 1'b1;
        t = 4'($random(seed));
        repeat (20) begin
            #(PERIOD);
            t = 4'($random(seed));
        end

        // RESET WHILE RUNNING
        rst_n = 1'b0;
        t = 'x;
        repeat (3) #(PERIOD);
        rst_n = 1'b1;
        t = 4'($random(seed));
        repeat (8) begin
            #(PERIOD);
            t = 4'($random(seed));
        end

        #(PERIOD);
        $display("reset_test: summary edges = %0d held = %0d unknown_outputs = %0d", edges, held, unknown_outputs);
        $finish;
    end

endmodule
