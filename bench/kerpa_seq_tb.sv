// -----------------------------------------------------------------------------
// kerpa_seq_tb.sv -- self-checking and reset bench of the sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kerpa_seq_tb;

    localparam real PERIOD_NS = 31.25;

    logic clk = 1'b0;
    logic en;
    logic clk_running = 1'b1;
    wire  bias_on, fast_charge, clamp_release, ready;
    int   failures = 0;
    int   checks   = 0;

    kerpa_seq dut (
        .clk          (clk),
        .en           (en),
        .bias_on      (bias_on),
        .fast_charge  (fast_charge),
        .clamp_release(clamp_release),
        .ready        (ready)
    );

    always #(PERIOD_NS / 2) if (clk_running) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic expect_outputs(input logic [3:0] want, input string what);
        logic [3:0] got;
        got = {ready, clamp_release, fast_charge, bias_on};
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: {ready,release,fast,bias} = %b, expected %b at %0.2f ns",
                     what, got, want, $realtime);
        end
    endtask

    task automatic expect_known(input string what);
        checks++;
        if ((^{ready, clamp_release, fast_charge, bias_on}) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output %b at %0.2f ns", what,
                     {ready, clamp_release, fast_charge, bias_on}, $realtime);
        end
    endtask

    // -------------------------------------------------------------------------
    // Reset test
    // -------------------------------------------------------------------------
    // From power-up until the first EN every output must be known, at both
    // clock edges of every cycle and whenever an output moves.
    logic first_en_seen = 1'b0;
    int   reset_edges   = 0;

    always @(posedge en) first_en_seen = 1'b1;

    always @(posedge clk or negedge clk) begin
        if (!first_en_seen) begin
            reset_edges++;
            #0.01 expect_known($sformatf("reset, clock edge %0d", reset_edges));
        end
    end

    always @(bias_on or fast_charge or clamp_release or ready) begin
        if (!first_en_seen && $realtime > 0) expect_known("reset, output change");
    end

    // Times of each output's rising edge after the last EN rise
    realtime en_rise, bias_rise, fast_fall, release_rise, ready_rise;

    always @(posedge en)          en_rise      = $realtime;
    always @(posedge bias_on)     bias_rise    = $realtime;
    always @(negedge fast_charge) fast_fall    = $realtime;
    always @(posedge clamp_release) release_rise = $realtime;
    always @(posedge ready)       ready_rise   = $realtime;

    task automatic expect_between(input realtime value, input real low, input real high,
                                  input string what);
        checks++;
        if (value < low || value > high) begin
            failures++;
            $display("FAIL %s: %0.2f ns, expected %0.2f to %0.2f ns", what, value, low, high);
        end
    endtask

    // One full wake-up from EN rising at a given phase of the clock
    task automatic wake_up(input real phase_ns);
        #(phase_ns);
        en = 1'b1;
        wait (ready === 1'b1);
        #1;
        expect_outputs(4'b1101, "ON state");
        expect_between(ready_rise - en_rise, 1590.0, 1660.0, "EN to READY");
        expect_between(bias_rise - en_rise, 2.0 * PERIOD_NS - 1.0, 3.0 * PERIOD_NS + 1.0,
                       "EN to bias_on");
        expect_between(fast_fall - bias_rise, 40.0 * PERIOD_NS - 0.5, 40.0 * PERIOD_NS + 0.5,
                       "CHARGE length");
        expect_between(release_rise - fast_fall, 6.0 * PERIOD_NS - 0.5, 6.0 * PERIOD_NS + 0.5,
                       "SETTLE length");
        expect_between(ready_rise - release_rise, 4.0 * PERIOD_NS - 0.5, 4.0 * PERIOD_NS + 0.5,
                       "RELEASE length");
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        // power-up with EN low and the clock running for 16 cycles
        en = 1'b0;
        #1;
        expect_known("reset with EN low");
        expect_outputs(4'b0000, "OFF after reset");
        repeat (16) @(posedge clk);
        expect_outputs(4'b0000, "OFF with the clock running");
        checks++;
        if (reset_edges < 30) begin
            failures++;
            $display("FAIL reset test saw %0d clock edges, expected at least 30", reset_edges);
        end

        wake_up(3.0);
        wake_up_from_off(10.0);

        // EN falling in CHARGE clears every output at once, without a clock edge
        en = 1'b0;
        #100;
        en = 1'b1;
        wait (fast_charge === 1'b1);
        repeat (10) @(posedge clk);
        #1;
        expect_outputs(4'b0011, "CHARGE state");
        #(PERIOD_NS / 4);
        en = 1'b0;
        #0.1;
        expect_outputs(4'b0000, "EN falls in CHARGE");

        // EN falling in SETTLE
        #100;
        en = 1'b1;
        wait (bias_on === 1'b1 && fast_charge === 1'b0);
        expect_outputs(4'b0001, "SETTLE state");
        #(PERIOD_NS * 3.3);
        en = 1'b0;
        #0.1;
        expect_outputs(4'b0000, "EN falls in SETTLE");

        // EN falling in RELEASE
        #100;
        en = 1'b1;
        wait (clamp_release === 1'b1);
        #1;
        expect_outputs(4'b0101, "RELEASE state");
        #(PERIOD_NS / 3);
        en = 1'b0;
        #0.1;
        expect_outputs(4'b0000, "EN falls in RELEASE");

        // stopped clock with EN low holds OFF
        clk_running = 1'b0;
        #2000;
        expect_outputs(4'b0000, "OFF with the clock stopped");

        // EN high with the clock stopped: nothing moves until the clock returns
        en = 1'b1;
        #500;
        expect_outputs(4'b0000, "EN high, clock stopped");
        en = 1'b0;
        #50;
        clk_running = 1'b1;

        wake_up(17.3);
        en = 1'b0;
        #0.1;
        expect_outputs(4'b0000, "EN falls in ON");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    task automatic wake_up_from_off(input real phase_ns);
        en = 1'b0;
        #200;
        expect_outputs(4'b0000, "OFF between wake-ups");
        wake_up(phase_ns);
    endtask

    // watchdog by cycle count
    initial begin
        repeat (4000) @(posedge clk or negedge clk_running);
        if (clk_running) begin
            $display("FAIL bench did not finish within 4000 clock edges");
            $display("failures = %0d", failures + 1);
            $finish;
        end
    end

endmodule
