// ----------------------------------------------------------------------
// fritone_seq_reset_tb.sv  reset test of the power-up sequencer
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module fritone_seq_reset_tb;

    localparam real PERIOD_NS = 30517.578;
    localparam real SETTLE_NS = 20.0;
    localparam real STROBE_NS = 100.0;
    localparam int  CASES     = 3;

    // ==================================================================
    // Devices
    // ==================================================================
    // Each case has its own sequencer, so that every one starts with its
    // flops unknown. Every pin is unknown until the case drives it.

    logic        clk32k [CASES];
    logic        en     [CASES];
    logic        valid  [CASES];
    logic [15:0] amplitude_uv [CASES];
    logic        cmp    [CASES];
    logic        ready  [CASES];
    logic        wake   [CASES];

    string   name     [CASES] = '{"EN low", "bias-valid low with EN high", "clock unknown in reset"};
    realtime reset_at [CASES] = '{-1.0, -1.0, -1.0};
    bit      unknown  [CASES][2];
    int      checks = 0;

    for (genvar i = 0; i < CASES; i++) begin : cases
        comparator_model comparator (
            .biased             (en[i] & valid[i]),
            .release_integrator (ready[i]),
            .amplitude_uv       (amplitude_uv[i]),
            .cmp                (cmp[i])
        );

        fritone_seq dut (
            .clk32k (clk32k[i]),
            .en     (en[i]),
            .valid  (valid[i]),
            .cmp    (cmp[i]),
            .ready  (ready[i]),
            .wake   (wake[i])
        );
    end

    // ==================================================================
    // Checks
    // ==================================================================

    always #(STROBE_NS)
        for (int i = 0; i < CASES; i++)
            if (reset_at[i] >= 0.0 && $realtime - reset_at[i] >= SETTLE_NS) begin
                checks = checks + 1;
                if ($isunknown(ready[i]) && !unknown[i][0]) begin
                    unknown[i][0] = 1'b1;
                    $display("UNKNOWN %10.1f ns  %-28s ready %b", $realtime, name[i], ready[i]);
                end
                if ($isunknown(wake[i]) && !unknown[i][1]) begin
                    unknown[i][1] = 1'b1;
                    $display("UNKNOWN %10.1f ns  %-28s wake %b", $realtime, name[i], wake[i]);
                end
            end

    // ==================================================================
    // Stimulus
    // ==================================================================

    task automatic run_clock(input int i, input int half_periods);
        repeat (half_periods) begin
            #(PERIOD_NS / 2);
            clk32k[i] = (clk32k[i] === 1'b1) ? 1'b0 : 1'b1;
        end
    endtask

    // Enable with a burst that wakes the channel after ready
    task automatic enable(input int i);
        amplitude_uv[i] = 6000;
        valid[i]        = 1'b0;
        en[i]           = 1'b1;
        #5000 valid[i]  = 1'b1;
        run_clock(i, 10);
    endtask

    // EN low clears the flops with the clock running
    initial begin
        #200 clk32k[0] = 1'b0;
        #50  en[0] = 1'b0;
        reset_at[0] = $realtime;
        run_clock(0, 4);
        enable(0);
    end

    // EN is high through the supply ramp and only the bias-valid level
    // clears the flops, with the comparator unbiased
    initial begin
        en[1] = 1'b1;
        #200 clk32k[1] = 1'b0;
        #50  valid[1] = 1'b0;
        reset_at[1] = $realtime;
        run_clock(1, 4);
        amplitude_uv[1] = 6000;
        valid[1] = 1'b1;
        run_clock(1, 10);
    end

    // The clock stays unknown until the clear has been held for a period
    initial begin
        #250 en[2] = 1'b0;
        reset_at[2] = $realtime;
        #(PERIOD_NS) clk32k[2] = 1'b0;
        run_clock(2, 4);
        enable(2);
    end

    initial begin
        int count;

        #(10 * PERIOD_NS);
        count = 0;
        for (int i = 0; i < CASES; i++)
            count = count + unknown[i][0] + unknown[i][1];
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
