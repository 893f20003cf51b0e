// Thermometer to binary encoder for the five-level quantizer.

module encoder (
    input  logic       clkd,   // rises when phi2 falls
    input  logic       rst_n,
    input  logic [3:0] t,
    output logic [2:0] code
);

    logic [3:0] t_q;
    logic [3:0] corrected;
    logic [2:0] count;

    // SAMPLE COMPARATORS
    always_ff @(posedge clkd or negedge rst_n) begin
        if (!rst_n) t_q <= '0;
        else        t_q <= t;
    end

    // BUBBLE CORRECTION
    always_comb begin
        logic below, above;
        for (int k = 0; k < 4; k++) begin
            below = (k == 0) ? 1'b1 : t_q[k-1];
            above = (k == 3) ? 1'b0 : t_q[k+1];
            corrected[k] = (below & t_q[k]) | (below & above) | (t_q[k] & above);
        end
    end

    // ONES COUNT
    always_comb begin
        count = '0;
        for (int k = 0; k < 4; k++) count = count + 3'(corrected[k]);
    end

    // Code trails the sampled thermometer by one more clkd period.
    always_ff @(posedge clkd or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else        code <= count;
    end

endmodule
