// Self-checking testbench of trim_sar around a behavioural model of the trim loop

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD_NS = 100.0;
    localparam real SETTLE_LIMIT_NS = 2000.0;
    localparam real DECIDE_NS = 8.0;
    localparam int  RANDOM_TARGETS = 48;
    localparam int  HOLD_CYCLES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       comp;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    trim_sar dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .enable (enable),
        .comp   (comp),
        .code   (code),
        .strobe (strobe),
        .done   (done)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Fixed seed, so every run draws the same targets and phases
    int seed = 32'h5a17;

    function automatic int draw(input int limit);
        return $unsigned($random(seed)) % (limit + 1);
    endfunction

    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // Replica current in uA, monotonic with a slight bow
    function automatic real current_ua(input int value);
        return 2000.0 + 15.5 * value + 0.04 * value * value;
    endfunction

    function automatic int expected_code(input real target);
        int best = 0;
        for (int value = 0; value < 64; value++)
            if (current_ua(value) < target)
                best = value;
        return best;
    endfunction

    // Latch model
    // The decision follows the strobe rise by DECIDE_NS and is held while
    // strobe is low, as the NOR SR latch does. comp can be overridden to show
    // that the code ignores it once the search is over.
    real  target = 0.0;
    logic comp_latch = 1'b0;
    logic comp_override = 1'b0;
    logic comp_forced = 1'b0;

    always @(posedge strobe) begin
        #(DECIDE_NS);
        if (strobe === 1'b1)
            comp_latch <= current_ua(code) < target;
    end

    assign comp = comp_override ? comp_forced : comp_latch;

    // Monitors
    int  strobe_pulses = 0;
    int  done_rises = 0;
    int  strobes_at_done = 0;
    real enable_time = 0.0;
    real done_time = 0.0;

    always @(posedge strobe) begin
        strobe_pulses++;
        check(clk === 1'b0, "strobe rose while clk was high");
    end

    always @(posedge done) begin
        done_rises++;
        done_time = $realtime;
        strobes_at_done = strobe_pulses;
    end

    always @(code)
        if (rst_n === 1'b1)
            check(strobe !== 1'b1, "code changed while strobe was high");

    // One search
    real settle_max = 0.0;
    real settle_min = 1.0e9;

    task automatic search(input real target_value, input real phase_ns);
        int  expected;
        int  waited;
        logic [5:0] final_code;

        expected = expected_code(target_value);

        enable = 1'b0;
        repeat (4) @(posedge clk);
        target = target_value;
        #(phase_ns);
        strobe_pulses = 0;
        done_rises = 0;
        enable = 1'b1;
        enable_time = $realtime;

        waited = 0;
        while (done_rises == 0 && waited < 40) begin
            @(negedge clk);
            waited++;
        end
        check(done_rises == 1, $sformatf("done did not rise (target %0.2f)", target_value));
        if (done_rises == 0)
            return;

        settle_max = (done_time - enable_time > settle_max) ? done_time - enable_time : settle_max;
        settle_min = (done_time - enable_time < settle_min) ? done_time - enable_time : settle_min;
        check(done_time - enable_time <= SETTLE_LIMIT_NS,
              $sformatf("search took %0.1f ns", done_time - enable_time));
        check(strobes_at_done == 6, $sformatf("%0d strobe pulses before done", strobes_at_done));
        check(code == expected[5:0],
              $sformatf("target %0.2f uA: code %0d, expected %0d", target_value, code, expected));

        // Hold with comp toggled and enable dropped
        final_code = code;
        comp_override = 1'b1;
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            comp_forced = draw(1);
            if (cycle == HOLD_CYCLES / 2)
                enable = 1'b0;
            @(posedge clk);
            #1;
        end
        comp_override = 1'b0;
        check(code == final_code, "code moved after done");
        check(done === 1'b1, "done fell after the search");
        check(done_rises == 1, $sformatf("done rose %0d times", done_rises));
        check(strobe_pulses == 6, $sformatf("%0d strobe pulses in all", strobe_pulses));
    endtask

    // Asynchronous reset in the middle of a search
    task automatic reset_during_search(input real phase_ns);
        enable = 1'b0;
        repeat (4) @(posedge clk);
        target = current_ua(5) + 1.0;
        enable = 1'b1;
        repeat (5) @(posedge clk);
        #(phase_ns);
        rst_n = 1'b0;
        #1;
        check(code == 6'b100000, "code not at mid-scale during reset");
        check(done === 1'b0 && strobe === 1'b0, "done or strobe high during reset");
        enable = 1'b0;
        repeat (2) @(posedge clk);
        #(phase_ns);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #1;
        check(code == 6'b100000 && done === 1'b0 && strobe === 1'b0, "outputs moved after reset with enable low");
    endtask

    // Stimulus
    localparam int PHASES = 9;
    real phases [PHASES] = '{0.5, 1.0, 13.7, 25.0, 49.9, 50.1, 63.0, 87.5, 99.5};
    int  runs = 0;

    initial begin
        #(3.3 * PERIOD_NS);
        check(code == 6'b100000 && done === 1'b0 && strobe === 1'b0, "power-up state");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        check(code == 6'b100000 && done === 1'b0 && strobe === 1'b0, "idle state after reset");

        // Every code boundary
        for (int value = 0; value < 64; value++) begin
            search(current_ua(value) - 0.25, phases[runs++ % PHASES]);
            search(current_ua(value), phases[runs++ % PHASES]);
            search(current_ua(value) + 0.25, phases[runs++ % PHASES]);
        end

        // Out of range
        search(current_ua(0) - 200.0, phases[runs++ % PHASES]);
        search(0.0, phases[runs++ % PHASES]);
        search(current_ua(63) + 0.01, phases[runs++ % PHASES]);
        search(current_ua(63) + 500.0, phases[runs++ % PHASES]);

        // Random targets and phases
        for (int index = 0; index < RANDOM_TARGETS; index++) begin
            real span;
            span = current_ua(63) - current_ua(0) + 100.0;
            search(current_ua(0) - 50.0 + span * draw(100000) / 100000.0,
                   draw(9990) / 100.0);
            runs++;
        end

        // Reset hits a running search, then the search runs again
        reset_during_search(17.0);
        search(current_ua(40) + 3.0, 42.0);
        reset_during_search(71.0);
        search(current_ua(21) - 3.0, 5.0);

        $display("runs = %0d", runs + 2);
        $display("settle_min_ns = %0.1f", settle_min);
        $display("settle_max_ns = %0.1f", settle_max);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog in simulated time
    initial begin
        #(1.0e6);
        $display("FAIL: watchdog expired");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
