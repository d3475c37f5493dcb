// Conversion sequencer and digit correction
module seicycle_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       sel_in,
    output logic       valid,
    output logic [9:0] code
);

    localparam int unsigned CYCLES = 10;

    logic [1:0]        reset_sync;
    logic              run_n;
    logic [3:0]        cycle;
    logic              last_cycle;
    logic signed [1:0] digit;
    logic signed [11:0] sum;
    logic signed [11:0] sum_next;
    logic              sampled;

    // synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign run_n = reset_sync[1];

    // count the cycles of a frame
    assign last_cycle = (cycle == 4'(CYCLES - 1));

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n)          cycle <= '0;
        else if (last_cycle) cycle <= '0;
        else                 cycle <= cycle + 4'd1;
    end

    // launch the input select on the falling edge, inside phi2 low
    always_ff @(negedge clk or negedge run_n) begin
        if (!run_n) sel_in <= 1'b0;
        else        sel_in <= last_cycle;
    end

    // decode the thermometer digit: d = hi + lo - 1, the impossible (1, 0) as 0
    always_comb begin
        unique case ({cmp_hi, cmp_lo})
            2'b11:   digit = 2'sd1;
            2'b00:   digit = -2'sd1;
            default: digit = 2'sd0;
        endcase
    end

    // accumulate D = sum of d(k) 2^(10-k) by doubling
    assign sum_next = (cycle == 4'd0) ? 12'(digit) : (sum <<< 1) + 12'(digit);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) sum <= '0;
        else        sum <= sum_next;
    end

    // publish the code of a whole conversion
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            sampled <= 1'b0;
            valid   <= 1'b0;
            code    <= '0;
        end else if (last_cycle) begin
            sampled <= 1'b1;
            valid   <= sampled;
            if (sampled) code <= clamp_code(sum_next);
        end else begin
            valid <= 1'b0;
        end
    end

    function automatic logic [9:0] clamp_code(input logic signed [11:0] total);
        logic signed [12:0] shifted;
        shifted = (13'(total) + 13'sd1024) >>> 1;
        if (shifted < 0)         return 10'd0;
        else if (shifted > 1023) return 10'd1023;
        else                     return shifted[9:0];
    endfunction

endmodule
