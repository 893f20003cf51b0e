// The quantizer model on a sequence of levels, one conversion each.

`timescale 1ns / 1ps

module model_sequence;

    localparam int MAX_LEVELS = 1024;
    localparam int LEAD_IN = 4;               // conversions at the first level, as the DC point

    real        iin;
    logic       phi1 = 1'b1;
    logic       phi2 = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] t;
    logic [2:0] code;

    citmora_quantizer #(.PARAMS("model_params.txt")) quantizer (.*);

    // One period of the transistor bench's clocks, the input set at its start.
    task automatic convert(input real level);
        iin = level;
        #8.9  phi1 = 1'b0;
        #0.35 phi2 = 1'b1;
        #2.9  phi2 = 1'b0;
        #0.15 phi1 = 1'b1;
        #0.2;
    endtask

    // SEQUENCE
    // The code of a conversion is registered two phi2 falls after its sample, so it
    // is read at the end of the next conversion.
    initial begin
        real   levels [MAX_LEVELS];
        int    count;
        int    file;
        real   level;
        string codes;

        file = $fopen("levels.txt", "r");
        if (file == 0) $fatal(1, "model_sequence: cannot open levels.txt");
        count = 0;
        while ($fscanf(file, "%f", level) == 1) begin
            if (count == MAX_LEVELS) $fatal(1, "model_sequence: more than %0d levels", MAX_LEVELS);
            levels[count++] = level;
        end
        if (!$feof(file)) $fatal(1, "model_sequence: unreadable level in levels.txt");
        $fclose(file);
        if (count < 1) $fatal(1, "model_sequence: no level in levels.txt");

        repeat (LEAD_IN) convert(levels[0]);
        rst_n = 1'b1;
        convert(levels[0]);
        codes = "";
        for (int n = 1; n <= count; n++) begin
            convert(levels[n < count ? n : count - 1]);
            if (^code === 1'bx) $fatal(1, "model_sequence: code of conversion %0d unknown", n - 1);
            codes = {codes, $sformatf(" %0d", code)};
        end
        $display("model_sequence: codes%s", codes);
        $finish;
    end

endmodule
