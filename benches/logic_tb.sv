// Logic bench around the model
`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS     = 500.0;
    localparam real REFERENCE_V   = 0.6;
    localparam real WATCHDOG_NS   = 60.0e6;
    localparam int  CYCLES        = 10;
    localparam int  MODEL         = 0;
    localparam int  PATTERN       = 1;
    localparam int  RESET_HOLD    = 3;
    localparam int  FIRST_VALID_LIMIT = 3 * CYCLES + 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       model_hi;
    logic       model_lo;
    logic       drive = 1'b0;
    logic [1:0] driven_pair = 2'b01;
    logic       cmp_hi;
    logic       cmp_lo;
    logic       sel_in;
    logic       valid;
    logic [9:0] code;
    real        vin = 0.0;

    seicycle_model model (.clk, .sel_in, .vin, .cmp_hi(model_hi), .cmp_lo(model_lo));

    seicycle_logic logic_core (.clk, .rst_n, .cmp_hi, .cmp_lo, .sel_in, .valid, .code);

    // choose the comparator source
    assign cmp_hi = drive ? driven_pair[1] : model_hi;
    assign cmp_lo = drive ? driven_pair[0] : model_lo;

    always #(PERIOD_NS / 2) clk = ~clk;

    // stimuli waiting to be presented
    int          stimulus_kinds[$];
    real         stimulus_values[$];
    logic [19:0] stimulus_digits[$];
    string       stimulus_labels[$];

    // presented, then taken by the SHA
    int          presented_kind = MODEL;
    real         presented_value = 0.0;
    logic [19:0] presented_digits = '0;
    string       presented_label = "power-up";
    int          driven_kind = MODEL;
    logic [19:0] driven_digits = '0;

    // conversions in flight, oldest first
    int          expected_codes[$];
    int          expected_edges[$];
    int          expected_kinds[$];
    string       expected_labels[$];

    // figures
    int failures = 0;
    int ideal_checks = 0;
    int pattern_checks = 0;
    int period_checks = 0;
    int reset_unknowns = 0;
    int reset_value_checks = 0;
    int reset_positions = 0;
    int reset_releases = 0;
    int high_low_digits = 0;
    int edge_checks = 0;
    int first_valid_cycles = 0;

    // frame state
    int edges = 0;
    int position = CYCLES;
    int last_valid_edge = -1;
    bit in_reset_window = 1'b1;
    int digit_seed = 7;

    // count and print a failure
    function automatic void fail(input string message);
        failures++;
        $display("FAIL at %.1f ns: %s", $realtime, message);
    endfunction

    // weigh the digit pairs as the correction should
    function automatic int pattern_code(input logic [19:0] digits);
        int total;
        int d;
        logic [1:0] pair;

        total = 0;
        for (int k = 0; k < CYCLES; k++) begin
            pair = digits[2 * k +: 2];
            d = (pair == 2'b10) ? 0 : int'(pair[1]) + int'(pair[0]) - 1;
            total = 2 * total + d;
        end
        total = (total + 1024) >>> 1;
        return (total < 0) ? 0 : (total > 1023) ? 1023 : total;
    endfunction

    // spell the pairs, first digit first
    function automatic string pattern_text(input logic [19:0] digits);
        string text;
        text = "";
        for (int k = 0; k < CYCLES; k++)
            text = {text, $sformatf("%b%b", digits[2 * k + 1], digits[2 * k])};
        return text;
    endfunction

    // queue stimuli
    function automatic void add_input(input real value, input string label);
        stimulus_kinds.push_back(MODEL);
        stimulus_values.push_back(value);
        stimulus_digits.push_back('0);
        stimulus_labels.push_back(label);
    endfunction

    function automatic void add_pattern(input logic [19:0] digits, input string label);
        stimulus_kinds.push_back(PATTERN);
        stimulus_values.push_back(0.0);
        stimulus_digits.push_back(digits);
        stimulus_labels.push_back(label);
    endfunction

    function automatic void add_ramp(input real first_v, input real last_v, input int count, input string label);
        for (int n = 0; n < count; n++)
            add_input(first_v + (last_v - first_v) * n / (count - 1), $sformatf("%s %0d", label, n));
    endfunction

    function automatic void add_sine(input real amplitude_v, input real offset_v, input int count,
                                     input int periods, input real phase, input string label);
        for (int n = 0; n < count; n++)
            add_input(offset_v + amplitude_v * $sin(2.0 * 3.14159265358979 * periods * n / count + phase),
                      $sformatf("%s %0d", label, n));
    endfunction

    // repeat one pair over a frame
    function automatic logic [19:0] repeated_pair(input logic [1:0] pair);
        return {CYCLES{pair}};
    endfunction

    // take each sample, then present the next stimulus
    always @(posedge clk) begin
        edges++;
        position++;
        if (sel_in === 1'b1) begin
            position = 0;
            expected_edges.push_back(edges);
            expected_kinds.push_back(presented_kind);
            if (presented_kind == PATTERN) begin
                expected_codes.push_back(pattern_code(presented_digits));
                expected_labels.push_back($sformatf("%s, pairs %s", presented_label, pattern_text(presented_digits)));
            end else begin
                expected_codes.push_back(model.ideal_code(vin, REFERENCE_V));
                expected_labels.push_back($sformatf("%s, vin %.6f V", presented_label, vin));
            end
            driven_kind = presented_kind;
            driven_digits = presented_digits;

            if (stimulus_kinds.size() > 0) begin
                presented_kind = stimulus_kinds.pop_front();
                presented_value = stimulus_values.pop_front();
                presented_digits = stimulus_digits.pop_front();
                presented_label = stimulus_labels.pop_front();
            end else begin
                presented_kind = MODEL;
                presented_value = 0.0;
                presented_label = "idle";
            end
            #1 vin = presented_value;
        end
    end

    // drive a pattern's pairs, one each cycle while CLK is low
    always @(negedge clk) begin
        drive = (driven_kind == PATTERN) && position < CYCLES;
        if (drive) begin
            driven_pair = driven_digits[2 * position +: 2];
            if (driven_pair == 2'b10) high_low_digits++;
        end
    end

    // check each code at the falling edge after its VALID
    always @(negedge clk) begin
        bit due;

        due = expected_codes.size() > 0 && edges - expected_edges[0] >= CYCLES;
        if (valid === 1'b1) begin
            if (rst_n !== 1'b1) fail("VALID high while RST_N is low");
            if (last_valid_edge >= 0) begin
                period_checks++;
                if (edges - last_valid_edge != CYCLES)
                    fail($sformatf("VALID period: expected %0d cycles, seen %0d", CYCLES, edges - last_valid_edge));
            end
            last_valid_edge = edges;
            in_reset_window = 1'b0;
        end

        if (valid === 1'b1 && !due) begin
            fail($sformatf("VALID with code %0d: expected none, as no whole conversion was due", code));
        end else if (due) begin
            if (expected_kinds[0] == PATTERN) pattern_checks++;
            else ideal_checks++;
            if (valid !== 1'b1)
                fail($sformatf("%s: expected VALID with code %0d %0d cycles after the sample, seen none",
                               expected_labels[0], expected_codes[0], CYCLES));
            else if (code !== expected_codes[0])
                fail($sformatf("%s: expected code %0d, seen %0d", expected_labels[0], expected_codes[0], code));
            void'(expected_codes.pop_front());
            void'(expected_edges.pop_front());
            void'(expected_kinds.pop_front());
            void'(expected_labels.pop_front());
        end
    end

    // look for unknown outputs on every clock edge
    always @(clk) begin
        int unknown;

        edge_checks++;
        unknown = $isunknown(sel_in) + $isunknown(valid) + $isunknown(code);
        if (unknown > 0) begin
            if (in_reset_window) reset_unknowns += unknown;
            else failures += unknown;
            $display("FAIL at %.1f ns: expected known outputs, seen sel_in %b, valid %b, code %b%s",
                     $realtime, sel_in, valid, code, in_reset_window ? " (reset test)" : "");
        end
        if (rst_n === 1'b0 && (sel_in === 1'b1 || valid === 1'b1))
            fail($sformatf("RST_N low: expected sel_in and valid low, seen %b and %b", sel_in, valid));
    end

    // drop the conversions that a reset cuts short
    task automatic assert_reset;
        rst_n = 1'b0;
        in_reset_window = 1'b1;
        last_valid_edge = -1;
        expected_codes.delete();
        expected_edges.delete();
        expected_kinds.delete();
        expected_labels.delete();
        driven_kind = MODEL;

        #10;
        reset_value_checks++;
        if ($isunknown(sel_in) || $isunknown(valid) || $isunknown(code)) begin
            reset_unknowns++;
            $display("FAIL at %.1f ns: expected known outputs 10 ns into RST_N low, seen sel_in %b, valid %b, code %b",
                     $realtime, sel_in, valid, code);
        end
    endtask

    // release RST_N and wait for the first VALID
    task automatic release_reset;
        int start;

        rst_n = 1'b1;
        reset_releases++;
        start = edges;
        do @(negedge clk); while (valid !== 1'b1 && edges - start < FIRST_VALID_LIMIT);
        if (valid !== 1'b1) fail($sformatf("expected a VALID within %0d cycles of the release, seen none", FIRST_VALID_LIMIT));
        else if (edges - start > first_valid_cycles) first_valid_cycles = edges - start;
    endtask

    // wait for an edge at which the SHA takes VIN
    task automatic wait_sample_edge;
        do @(posedge clk); while (sel_in !== 1'b1);
    endtask

    // let the queued stimuli run out and their codes arrive
    task automatic drain;
        while (stimulus_kinds.size() > 0) @(posedge clk);
        repeat (3) wait_sample_edge();
        @(negedge clk);
    endtask

    // stop a hung run with a failure
    initial begin
        #(WATCHDOG_NS);
        fail($sformatf("expected the bench to end within %.0f ns, seen it still running", WATCHDOG_NS));
        report();
        $finish;
    end

    // print the figures between the summary marks
    task automatic report;
        $display("logic_tb: summary");
        $display("failures = %0d", failures);
        $display("checks = %0d", ideal_checks + pattern_checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("ideal_checks = %0d", ideal_checks);
        $display("pattern_checks = %0d", pattern_checks);
        $display("period_checks = %0d", period_checks);
        $display("edge_checks = %0d", edge_checks);
        $display("high_low_digits = %0d", high_low_digits);
        $display("reset_positions = %0d", reset_positions);
        $display("reset_releases = %0d", reset_releases);
        $display("reset_value_checks = %0d", reset_value_checks);
        $display("first_valid_cycles = %0d", first_valid_cycles);
        $display("logic_tb: finished");
    endtask

    initial begin
        logic [1:0] pair;
        logic [19:0] digits;
        real phase_ns;

        // Start RST_N unknown and pull it low 1 ns in, as the pad does while the supply rises:
        // a variable that starts at 0 gives the asynchronous resets no edge in simulation.
        #1 rst_n = 1'b0;

        // release from power-up inside a cycle
        #(3 * PERIOD_NS + 170.0);
        release_reset();
        $display("logic_tb: power-up release, first VALID after %0d cycles", first_valid_cycles);

        // ramps, sines and both ends on the model
        add_ramp(-0.63, 0.63, 1300, "rising ramp");
        add_ramp(0.6271, -0.6329, 700, "falling ramp");
        add_sine(0.59, 0.0, 512, 37, 0.0, "sine");
        add_sine(0.66, 0.013, 256, 11, 0.7, "clipped sine");
        add_input(0.6, "top end");
        add_input(-0.6, "bottom end");
        add_input(0.59999, "top end");
        add_input(-0.59999, "bottom end");
        add_input(0.6001, "above top");
        add_input(-0.6001, "below bottom");
        add_input(0.5994, "top end");
        add_input(-0.5994, "bottom end");
        add_input(0.62, "above top");
        add_input(-0.62, "below bottom");
        add_input(0.7, "above top");
        add_input(-0.7, "below bottom");
        add_input(0.9, "above top");
        add_input(-0.9, "below bottom");
        add_input(1.2, "above top");
        add_input(-1.2, "below bottom");
        add_input(0.15, "threshold");
        add_input(-0.15, "threshold");
        add_input(0.0, "threshold");
        add_input(0.3, "threshold");
        add_input(-0.3, "threshold");
        drain();
        $display("logic_tb: model stimuli done, %0d ideal checks, %0d failures", ideal_checks, failures);

        // every pair everywhere, on both zero backgrounds
        for (int p = 0; p < 4; p++) begin
            pair = 2'(p);
            add_pattern(repeated_pair(pair), $sformatf("pattern all %b", pair));
            for (int k = 0; k < CYCLES; k++) begin
                digits = repeated_pair(2'b01);
                digits[2 * k +: 2] = pair;
                add_pattern(digits, $sformatf("pattern %b at %0d", pair, k));
                digits = repeated_pair(2'b10);
                digits[2 * k +: 2] = pair;
                add_pattern(digits, $sformatf("pattern %b at %0d on 10", pair, k));
            end
        end

        // both ends of the code range and their neighbours
        for (int p = 0; p < 4; p++) begin
            pair = 2'(p);
            for (int k = 0; k < 3; k++) begin
                digits = repeated_pair(2'b11);
                digits[2 * (CYCLES - 1 - k) +: 2] = pair;
                add_pattern(digits, $sformatf("pattern top end, %b at %0d", pair, CYCLES - 1 - k));
                digits = repeated_pair(2'b00);
                digits[2 * (CYCLES - 1 - k) +: 2] = pair;
                add_pattern(digits, $sformatf("pattern bottom end, %b at %0d", pair, CYCLES - 1 - k));
            end
        end

        // random pairs
        for (int n = 0; n < 400; n++) begin
            for (int k = 0; k < CYCLES; k++) digits[2 * k +: 2] = 2'($random(digit_seed));
            add_pattern(digits, $sformatf("random pattern %0d", n));
        end
        drain();
        $display("logic_tb: digit patterns done, %0d pattern checks, %0d failures", pattern_checks, failures);

        // Assert RST_N in each cycle of a frame and release it three cycles on, both at
        // phases inside a cycle, so that assertion and release each meet all ten positions.
        for (int p = 0; p < CYCLES; p++) begin
            add_ramp(-0.55 + 0.11 * p, 0.55 - 0.09 * p, 8, $sformatf("reset %0d ramp", p));
            wait_sample_edge();
            repeat (p) @(posedge clk);
            phase_ns = PERIOD_NS * (0.07 + 0.09 * p);
            #(phase_ns);
            assert_reset();
            repeat (RESET_HOLD) @(posedge clk);
            #(PERIOD_NS * (0.93 - 0.085 * p));
            release_reset();
            reset_positions++;
            drain();
        end

        // a reset pulse that spans no clock edge
        add_ramp(0.2, -0.2, 6, "short reset ramp");
        wait_sample_edge();
        repeat (4) @(posedge clk);
        #120;
        assert_reset();
        #80;
        release_reset();
        drain();
        $display("logic_tb: reset tests done, %0d releases, %0d failures", reset_releases, failures);

        report();
        $finish;
    end

endmodule
