// Threshold search on the quantizer model, one settled conversion a trial.

`timescale 1ns / 1ps

module model_thresholds;

    real        iin;
    logic       phi1 = 1'b1;
    logic       phi2 = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] t;
    logic [2:0] code;
    logic [3:0] decisions;

    citmora_quantizer #(.PARAMS("model_params.txt")) quantizer (.*);

    // One period of the transistor bench's clocks; t is read 0.3 ns before phi2 falls.
    task automatic convert();
        #8.9  phi1 = 1'b0;
        #0.35 phi2 = 1'b1;
        #2.6  decisions = t;
        #0.3  phi2 = 1'b0;
        #0.15 phi1 = 1'b1;
        #0.2;
    endtask

    // SEARCH
    // Four conversions a trial leave the previous trial's level settled to well under
    // the search's resolution.
    initial begin
        real   nominal [4];
        string names [4];
        real   low;
        real   high;
        real   middle;

        nominal = '{-12.0, -4.0, 4.0, 12.0};
        names = '{"thr_m12", "thr_m4", "thr_p4", "thr_p12"};
        for (int k = 0; k < 4; k++) begin
            low = nominal[k] - 3.2;
            high = nominal[k] + 3.2;
            while (high - low > 0.005) begin
                middle = (low + high)/2.0;
                iin = middle;
                repeat (4) convert();
                if (decisions[k] === 1'b1) high = middle;
                else if (decisions[k] === 1'b0) low = middle;
                else $fatal(1, "model_thresholds: decision %0d is unknown at %f uA", k, middle);
            end
            $display("%s = %.4f", names[k], (low + high)/2.0);
        end
        $display("model_thresholds: done");
        $finish;
    end

endmodule
