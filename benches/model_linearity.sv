// Transfer curve of the quantizer model, a slow ramp up and back down.

`timescale 1ns / 1ps

module model_linearity;

    real        iin;
    logic       phi1 = 1'b1;
    logic       phi2 = 1'b0;
    logic       rst_n;
    logic [3:0] t;
    logic [2:0] code;

    citmora_quantizer #(.PARAMS("model_params.txt")) quantizer (.*);

    task automatic convert();
        #8.9  phi1 = 1'b0;
        #0.35 phi2 = 1'b1;
        #2.9  phi2 = 1'b0;
        #0.15 phi1 = 1'b1;
        #0.2;
    endtask

    // RAMP
    // Steps of 0.01 uA, each held for four conversions so that the code, two clock
    // periods late, belongs to it.
    initial begin
        logic [2:0] last;
        int         steps;

        rst_n = 1'b0;
        iin = -20.0;
        repeat (4) convert();
        rst_n = 1'b1;
        repeat (4) convert();
        last = code;
        steps = 4000;
        for (int n = 0; n <= 2*steps; n++) begin
            iin = (n <= steps) ? -20.0 + 0.01*n : 20.0 - 0.01*(n - steps);
            repeat (4) convert();
            if (code !== last) begin
                $display("transition %s %0d %0d %.3f", n <= steps ? "up" : "down", last, code, iin);
                last = code;
            end
        end
        $display("model_linearity: done");
        $finish;
    end

endmodule
