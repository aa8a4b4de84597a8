// -----------------------------------------------------------------------------
// kerpa_seq_tb.sv -- self-checking and reset bench of the sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kerpa_seq_tb;

    localparam real PERIOD_NS = 31.25;

    logic clk = 1'b0;
    logic en;
    logic pwr0 = 1'bx;
    logic pwr1 = 1'bx;
    logic clk_running = 1'b1;
    wire  bias_on, fast_charge, seg0, seg1, seg2, seg3, ready;
    wire  [3:0] segments = {seg3, seg2, seg1, seg0};
    int   failures = 0;
    int   checks   = 0;

    kerpa_seq dut (
        .clk        (clk),
        .en         (en),
        .pwr0       (pwr0),
        .pwr1       (pwr1),
        .bias_on    (bias_on),
        .fast_charge(fast_charge),
        .seg0       (seg0),
        .seg1       (seg1),
        .seg2       (seg2),
        .seg3       (seg3),
        .ready      (ready)
    );

    always #(PERIOD_NS / 2) if (clk_running) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic expect_outputs(input logic [3:0] want, input string what);
        logic [3:0] got;
        got = {ready, seg0, fast_charge, bias_on};
        checks++;
        if (got !== want) begin
            failures++;
            $display("FAIL %s: {ready,seg0,fast,bias} = %b, expected %b at %0.2f ns",
                     what, got, want, $realtime);
        end
    endtask

    task automatic expect_segments(input logic [3:0] want, input string what);
        checks++;
        if (segments !== want) begin
            failures++;
            $display("FAIL %s: seg3..seg0 = %b, expected %b at %0.2f ns",
                     what, segments, want, $realtime);
        end
    endtask

    task automatic expect_known(input string what);
        checks++;
        if ((^{ready, seg3, seg2, seg1, seg0, fast_charge, bias_on}) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output in {ready,seg3..seg0,fast,bias} = %b at %0.2f ns",
                     what, {ready, seg3, seg2, seg1, seg0, fast_charge, bias_on}, $realtime);
        end
    endtask

    // seg0 with every code, segment k from code k
    function automatic logic [3:0] enables_for(input logic [1:0] code);
        return {code == 2'd3, code >= 2'd2, code >= 2'd1, 1'b1};
    endfunction

    task automatic set_code(input logic [1:0] code);
        {pwr1, pwr0} = code;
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

    always @(bias_on or fast_charge or seg0 or seg1 or seg2 or seg3 or ready) begin
        if (!first_en_seen && $realtime > 0) expect_known("reset, output change");
    end

    // Times of each output's last edge
    realtime en_rise, bias_rise, fast_fall, release_rise, ready_rise, segments_moved;

    always @(posedge en)          en_rise        = $realtime;
    always @(posedge bias_on)     bias_rise      = $realtime;
    always @(negedge fast_charge) fast_fall      = $realtime;
    always @(posedge seg0)        release_rise   = $realtime;
    always @(posedge ready)       ready_rise     = $realtime;
    always @(segments)            segments_moved = $realtime;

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
    // Segment enables in every state
    // -------------------------------------------------------------------------
    // Sampled in the middle of every cycle and after every move of an enable
    // while a wake-up runs with a fixed code.
    logic       sweeping = 1'b0;
    logic [1:0] sweep_code;
    int         state_samples [5];

    function automatic string state_name(input int index);
        case (index)
            0:       return "OFF";
            1:       return "CHARGE";
            2:       return "SETTLE";
            3:       return "RELEASE";
            default: return "ON";
        endcase
    endfunction

    function automatic int state_index();
        case ({ready, seg0, fast_charge, bias_on})
            4'b0000: return 0;
            4'b0011: return 1;
            4'b0001: return 2;
            4'b0101: return 3;
            4'b1101: return 4;
            default: return -1;
        endcase
    endfunction

    task automatic expect_sweep(input string when);
        int index;
        index = state_index();
        checks++;
        if (index < 0) begin
            failures++;
            $display("FAIL code %0d, %s: no state shows {ready,seg0,fast,bias} = %b at %0.2f ns",
                     sweep_code, when, {ready, seg0, fast_charge, bias_on}, $realtime);
            return;
        end
        state_samples[index]++;
        expect_segments(index >= 3 ? enables_for(sweep_code) : 4'b0000,
                        $sformatf("code %0d in %s, %s", sweep_code, state_name(index), when));
    endtask

    always @(negedge clk) if (sweeping) expect_sweep("mid-cycle");
    always @(segments) if (sweeping) #0.01 expect_sweep("enable change");

    task automatic sweep_states(input logic [1:0] code);
        foreach (state_samples[index]) state_samples[index] = 0;
        set_code(code);
        sweep_code = code;
        sweeping = 1'b1;
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 5);
        en = 1'b1;
        wait (ready === 1'b1);
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 3);
        en = 1'b0;
        #0.1;
        expect_segments(4'b0000, $sformatf("code %0d, EN falls in ON", code));
        repeat (2) @(posedge clk);
        sweeping = 1'b0;
        foreach (state_samples[index]) begin
            checks++;
            if (state_samples[index] == 0) begin
                failures++;
                $display("FAIL code %0d: enables never sampled in %s", code, state_name(index));
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Code changes in ON
    // -------------------------------------------------------------------------
    // While a change is watched, the enables may show only the old or the new
    // code, at both clock edges and at every move, and READY must stay high.
    logic       watching = 1'b0;
    logic [3:0] old_enables, new_enables;
    string      watch_name;

    // {from, to} of each skewed change, the first in the low bits
    localparam logic [15:0] SKEWED = 16'b11_00_00_11_10_01_01_10;

    task automatic expect_old_or_new(input string when);
        checks++;
        if (segments !== old_enables && segments !== new_enables) begin
            failures++;
            $display("FAIL %s, %s: seg3..seg0 = %b, expected %b or %b at %0.2f ns", watch_name,
                     when, segments, old_enables, new_enables, $realtime);
        end
        checks++;
        if (ready !== 1'b1) begin
            failures++;
            $display("FAIL %s, %s: READY = %b at %0.2f ns", watch_name, when, ready, $realtime);
        end
    endtask

    always @(posedge clk or negedge clk) if (watching) #0.5 if (watching) expect_old_or_new("clock edge");
    always @(segments) if (watching) #0.01 expect_old_or_new("enable change");
    always @(ready) if (watching) expect_old_or_new("READY change");

    task automatic hold_code(input logic [1:0] code);
        set_code(code);
        repeat (6) @(posedge clk);
        #0.5;
        expect_segments(enables_for(code), $sformatf("code %0d held in ON", code));
    endtask

    // The first bit moves at phase_ns after a rising edge and the second skew_ns
    // later. The bound counts from the second.
    task automatic change_code(input logic [1:0] from_code, input logic [1:0] to_code,
                               input real phase_ns, input real skew_ns, input int first_bit,
                               input string name);
        realtime changed;
        int      loaded_edge;

        hold_code(from_code);
        @(posedge clk);
        #(phase_ns);
        old_enables = enables_for(from_code);
        new_enables = enables_for(to_code);
        watch_name  = name;
        watching    = 1'b1;
        if (first_bit == 0) pwr0 = to_code[0];
        else                pwr1 = to_code[1];
        #(skew_ns);
        set_code(to_code);
        changed = $realtime;

        loaded_edge = 0;
        for (int edge_count = 1; edge_count <= 4; edge_count++) begin
            @(posedge clk);
            #0.5;
            if (loaded_edge == 0 && segments === new_enables) loaded_edge = edge_count;
        end
        checks++;
        if (loaded_edge == 0) begin
            failures++;
            $display("FAIL %s: enables %b four rising edges after the change, expected %b",
                     name, segments, new_enables);
        end else begin
            expect_between(segments_moved - changed, 0.0, 4.0 * PERIOD_NS, {name, ", latency"});
        end

        repeat (4) @(posedge clk);
        #0.5;
        expect_segments(new_enables, {name, ", settled"});
        watching = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        // power-up with EN low and the clock running for 16 cycles, PWR
        // unknown for the first four and then stepping through every code
        en = 1'b0;
        #1;
        expect_known("reset with EN low");
        expect_outputs(4'b0000, "OFF after reset");
        for (int cycle = 0; cycle < 16; cycle++) begin
            @(posedge clk);
            #(PERIOD_NS / 3);
            if (cycle >= 4) set_code(2'(cycle));
        end
        expect_outputs(4'b0000, "OFF with the clock running");
        expect_segments(4'b0000, "OFF with the clock running");
        checks++;
        if (reset_edges < 30) begin
            failures++;
            $display("FAIL reset test saw %0d clock edges, expected at least 30", reset_edges);
        end

        set_code(2'd3);
        wake_up(3.0);
        expect_segments(4'b1111, "ON state, code 3");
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
        wait (seg0 === 1'b1);
        #1;
        expect_outputs(4'b0101, "RELEASE state");
        expect_segments(4'b1111, "RELEASE state, code 3");
        #(PERIOD_NS / 3);
        en = 1'b0;
        #0.1;
        expect_outputs(4'b0000, "EN falls in RELEASE");
        expect_segments(4'b0000, "EN falls in RELEASE");

        // stopped clock with EN low holds OFF
        clk_running = 1'b0;
        #2000;
        expect_outputs(4'b0000, "OFF with the clock stopped");

        // EN high with the clock stopped: nothing moves until the clock returns
        en = 1'b1;
        #500;
        expect_outputs(4'b0000, "EN high, clock stopped");
        expect_segments(4'b0000, "EN high, clock stopped");
        en = 1'b0;
        #50;
        clk_running = 1'b1;

        wake_up(17.3);
        en = 1'b0;
        #0.1;
        expect_outputs(4'b0000, "EN falls in ON");
        expect_segments(4'b0000, "EN falls in ON");

        // each code held through a whole wake-up
        for (int code = 0; code < 4; code++) begin
            #200;
            sweep_states(2'(code));
        end

        // a code changed in CHARGE is the one applied at RELEASE
        #200;
        set_code(2'd1);
        en = 1'b1;
        wait (fast_charge === 1'b1);
        repeat (10) @(posedge clk);
        #(PERIOD_NS / 3);
        set_code(2'd2);
        wait (seg0 === 1'b1);
        #0.5;
        expect_segments(enables_for(2'd2), "code changed in CHARGE, at RELEASE");
        wait (ready === 1'b1);

        // every change between two codes in ON, both bits at once and at a
        // different phase each
        for (int from_code = 0; from_code < 4; from_code++) begin
            for (int to_code = 0; to_code < 4; to_code++) begin
                if (to_code == from_code) continue;
                change_code(2'(from_code), 2'(to_code), 1.0 + 1.9 * (4 * from_code + to_code), 0.0, 0,
                            $sformatf("ON, code %0d to %0d", from_code, to_code));
            end
        end

        // both bits moving, one 2 ns before a rising edge and the other 2 ns after
        for (int index = 0; index < 4; index++) begin
            logic [3:0] pair;
            pair = SKEWED[4 * index +: 4];
            for (int first_bit = 0; first_bit < 2; first_bit++) begin
                change_code(pair[3:2], pair[1:0], PERIOD_NS - 2.0, 4.0, first_bit,
                            $sformatf("skew, code %0d to %0d, bit %0d first", pair[3:2], pair[1:0],
                                      first_bit));
            end
        end

        en = 1'b0;
        #0.1;
        expect_segments(4'b0000, "EN falls after the code changes");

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
