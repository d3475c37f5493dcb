// Model and logic on a list of input samples
`timescale 1ns / 1ps

module seicycle_model_run;

    localparam real PERIOD_NS = 500.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_hi;
    logic       cmp_lo;
    logic       sel_in;
    logic       valid;
    logic [9:0] code;
    real        vin = 0.0;

    real        inputs[];
    int         taken = 0;
    int         published = 0;
    int         count;
    int         codes_file;

    seicycle_model model (.clk, .sel_in, .vin, .cmp_hi, .cmp_lo);

    seicycle_logic logic_core (.clk, .rst_n, .cmp_hi, .cmp_lo, .sel_in, .valid, .code);

    always #(PERIOD_NS / 2) clk = ~clk;

    // read the samples, a 'count N' line and N numbered rows
    initial begin
        string path;
        string word;
        int    file;
        int    index;
        real   value;

        if (!$value$plusargs("inputs=%s", path)) $fatal(1, "run: no +inputs=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "run: cannot open %s", path);
        if ($fscanf(file, "%s %d\n", word, count) != 2 || word != "count")
            $fatal(1, "run: %s does not start with 'count N'", path);
        inputs = new[count];
        for (int row = 0; row < count; row++) begin
            if ($fscanf(file, "%d %f\n", index, value) != 2 || index != row)
                $fatal(1, "run: %s row %0d is missing or garbled", path, row);
            inputs[row] = value;
        end
        $fclose(file);

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "run: no +codes=FILE");
        codes_file = $fopen(path, "w");
        if (codes_file == 0) $fatal(1, "run: cannot write %s", path);
        $fwrite(codes_file, "count %0d\n", count);
        vin = inputs[0];

        // release the reset between clock edges
        #(3.3 * PERIOD_NS) rst_n = 1'b1;
    end

    // present the next sample once the SHA has taken this one
    always @(posedge clk) begin
        if (sel_in && rst_n && taken < count) begin
            taken <= taken + 1;
            #1 vin = inputs[(taken < count) ? taken : count - 1];
        end
    end

    // write each code, the k-th VALID carrying the k-th sample
    always @(posedge clk) begin
        #2;
        if (valid) begin
            $fwrite(codes_file, "%0d %0d\n", published, code);
            published++;
            if (published == count) begin
                $fclose(codes_file);
                $display("run: %0d conversions", count);
                $finish;
            end
        end
    end

endmodule
