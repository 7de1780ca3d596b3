// ----------------------------------------------------------------------
// fritone_seq_tb.sv  self-checking bench of the power-up sequencer
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fritone_seq_tb;

    // EN moves 10 ns from a clock edge, clear of the pins' 5 ns transitions,
    // inside which the first stage may resolve either way.
    localparam real PERIOD_NS = 30517.578;
    localparam real MARGIN_NS = 10.0;
    localparam real SETTLE_NS = 20.0;
    localparam real STROBE_NS = 100.0;
    localparam int  REPORTED  = 20;

    // ==================================================================
    // Stimulus and device
    // ==================================================================

    logic        clk32k       = 1'b0;
    logic        clock_enable = 1'b1;
    logic        en;
    logic        valid;
    logic [15:0] amplitude_uv = '0;
    logic        cmp;
    logic        ready;
    logic        wake;

    string scenario = "power-down";
    int    failures = 0;
    int    checks   = 0;

    comparator_model comparator (
        .biased             (en & valid),
        .release_integrator (ready),
        .amplitude_uv       (amplitude_uv),
        .cmp                (cmp)
    );

    fritone_seq dut (
        .clk32k (clk32k),
        .en     (en),
        .valid  (valid),
        .cmp    (cmp),
        .ready  (ready),
        .wake   (wake)
    );

    // The clock toggles on a fixed half-period grid and holds its level
    // while stopped, so it resumes in phase.
    always begin
        #(PERIOD_NS / 2);
        if (clock_enable) clk32k = ~clk32k;
    end

    // ==================================================================
    // Reference model
    // ==================================================================

    int      edges       = 0;
    realtime second_edge = 0;
    realtime last_input  = 0;
    logic    expected_ready;

    assign expected_ready = (edges >= 2);

    always @(en or valid)
        if ((en & valid) !== 1'b1) edges = 0;

    always @(posedge clk32k)
        if ((en & valid) === 1'b1 && edges < 2) begin
            edges = edges + 1;
            if (edges == 2) second_edge = $realtime;
        end

    always @(clk32k or en or valid or cmp)
        last_input = $realtime;

    // ==================================================================
    // Checks
    // ==================================================================

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= REPORTED)
            $display("FAIL %10.1f ns  %-24s %s", $realtime, scenario, message);
    endtask

    task automatic compare(input string where);
        checks = checks + 1;
        if ($isunknown(ready) || $isunknown(wake))
            fail($sformatf("%s: unknown output, ready %b wake %b", where, ready, wake));
        else if (ready !== expected_ready)
            fail($sformatf("%s: ready %b, model %b", where, ready, expected_ready));
        else if (wake !== (expected_ready ? cmp : 1'b0))
            fail($sformatf("%s: wake %b with cmp %b, ready %b", where, wake, cmp, ready));
    endtask

    task automatic expect_ready(input logic level, input string what);
        checks = checks + 1;
        if (ready !== level) fail($sformatf("%s: ready %b, expected %b", what, ready, level));
    endtask

    task automatic expect_wake(input logic level, input string what);
        checks = checks + 1;
        if (wake !== level) fail($sformatf("%s: wake %b, expected %b", what, wake, level));
    endtask

    // Outputs compared whenever the inputs have rested
    always #(STROBE_NS)
        if ($realtime - last_input >= SETTLE_NS) compare("strobe");

    // Ready rises on the second edge and no other
    always @(posedge ready) begin
        checks = checks + 1;
        if (edges < 2)
            fail($sformatf("ready rose after %0d clock edges", edges));
        else if ($realtime - second_edge > MARGIN_NS)
            fail($sformatf("ready rose %0.1f ns after the second edge", $realtime - second_edge));
    end

    always @(posedge wake) begin
        checks = checks + 1;
        if (edges < 2) fail($sformatf("wake rose after %0d clock edges", edges));
    end

    // Clear on a falling EN or bias-valid level
    always @(negedge en or negedge valid)
        fork
            begin
                #(MARGIN_NS);
                checks = checks + 1;
                if (ready !== 1'b0 || wake !== 1'b0)
                    fail($sformatf("not cleared %0.0f ns after the fall: ready %b wake %b",
                                   MARGIN_NS, ready, wake));
            end
        join_none

    // ==================================================================
    // Scenario steps
    // ==================================================================

    task automatic before_next_edge(input real lead_ns);
        @(posedge clk32k);
        #(PERIOD_NS - lead_ns);
    endtask

    task automatic after_edge();
        @(posedge clk32k);
        #(MARGIN_NS);
    endtask

    task automatic mid_cycle();
        @(posedge clk32k);
        #(PERIOD_NS / 4);
    endtask

    task automatic periods(input int count);
        #(count * PERIOD_NS);
    endtask

    // Ready low after the first edge and high after the second
    task automatic expect_two_edges(input string what);
        after_edge();
        expect_ready(1'b0, {what, ", first edge"});
        after_edge();
        expect_ready(1'b1, {what, ", second edge"});
    endtask

    // ==================================================================
    // Scenarios
    // ==================================================================

    int cmp_rises  = 0;
    int wake_rises = 0;

    always @(posedge cmp)  if (scenario == "wake follows cmp") cmp_rises  = cmp_rises + 1;
    always @(posedge wake) if (scenario == "wake follows cmp") wake_rises = wake_rises + 1;

    initial begin
        // The pins start unknown and are driven low at 1 ns, so that the
        // asynchronous clear sees a falling edge as on a real power-up.
        #1 en = 1'b0;
        valid = 1'b0;

        // Powered down, comparator unbiased
        amplitude_uv = 6000;
        periods(3);

        // Enable with a burst present, bias valid 8 us after EN
        scenario = "enable";
        mid_cycle();
        en = 1'b1;
        #8000 valid = 1'b1;
        expect_two_edges("enable");
        #20000 expect_wake(1'b1, "burst after ready");
        amplitude_uv = 0;
        #25000 expect_wake(1'b0, "burst ended");
        amplitude_uv = 5000;
        #20000 expect_wake(1'b1, "second burst");

        // EN falls while WAKE is high
        scenario = "EN falls";
        en = 1'b0;
        #(MARGIN_NS) expect_wake(1'b0, "EN low");
        periods(2);

        // EN rises just before a clock edge, which then counts
        scenario = "EN before edge";
        before_next_edge(MARGIN_NS);
        en = 1'b1;
        expect_two_edges("EN 10 ns before an edge");

        // Bias-valid falls and returns
        scenario = "valid falls";
        #20000 valid = 1'b0;
        periods(2);
        mid_cycle();
        valid = 1'b1;
        expect_two_edges("valid back");

        // EN rises just after a clock edge, which then does not count
        scenario = "EN after edge";
        en = 1'b0;
        periods(2);
        after_edge();
        en = 1'b1;
        expect_two_edges("EN 10 ns after an edge");

        // Clock stopped low before any edge
        scenario = "clock stopped low";
        en = 1'b0;
        @(negedge clk32k);
        clock_enable = 1'b0;
        #1000 en = 1'b1;
        periods(5);
        expect_ready(1'b0, "no edge while stopped");
        clock_enable = 1'b1;
        expect_two_edges("clock resumed");

        // Clock stopped high, EN toggled with no edge
        scenario = "clock stopped high";
        after_edge();
        clock_enable = 1'b0;
        #1000 en = 1'b0;
        #1000 en = 1'b1;
        periods(4);
        expect_ready(1'b0, "EN again with the clock stopped");
        #1000 valid = 1'b0;
        #1000 valid = 1'b1;
        periods(1);
        clock_enable = 1'b1;
        expect_two_edges("clock resumed high");

        // Clock stopped after one edge
        scenario = "clock stopped after one";
        en = 1'b0;
        mid_cycle();
        en = 1'b1;
        after_edge();
        clock_enable = 1'b0;
        periods(3);
        expect_ready(1'b0, "one edge, clock stopped");
        clock_enable = 1'b1;
        after_edge();
        expect_ready(1'b1, "second edge after the stop");

        // EN pulses shorter than a period
        scenario = "short EN pulse";
        en = 1'b0;
        periods(2);
        @(posedge clk32k);
        #1000 en = 1'b1;
        #10000 en = 1'b0;
        periods(3);

        scenario = "EN pulse over an edge";
        before_next_edge(5000);
        en = 1'b1;
        #15000 en = 1'b0;
        periods(3);

        // The pulse spans one edge, then EN returns before the next: the
        // count must start again from zero.
        scenario = "EN pulse then EN";
        before_next_edge(5000);
        en = 1'b1;
        #10000 en = 1'b0;
        #1000 en = 1'b1;
        expect_two_edges("EN after a pulse");

        scenario = "EN glitch";
        #5000 en = 1'b0;
        #1000 en = 1'b1;
        expect_ready(1'b0, "after a 1 us EN glitch");
        expect_two_edges("EN glitch");

        scenario = "valid glitch";
        #5000 valid = 1'b0;
        #100 valid = 1'b1;
        expect_ready(1'b0, "after a 100 ns bias-valid glitch");
        expect_two_edges("valid glitch");

        // WAKE follows cmp once ready
        scenario = "wake follows cmp";
        repeat (4) begin
            amplitude_uv = 6000;
            #10000 amplitude_uv = 0;
            #10000;
        end
        checks = checks + 1;
        if (cmp_rises < 4 || wake_rises != cmp_rises)
            fail($sformatf("cmp rose %0d times and wake %0d times", cmp_rises, wake_rises));
        periods(1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
