// -----------------------------------------------------------------------------
// kerpa_seq.sv -- wake-up sequencer of the kerpa amplifier
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kerpa_seq (
    input  logic clk,
    input  logic en,
    input  logic pwr0,
    input  logic pwr1,
    output logic bias_on,
    output logic fast_charge,
    output logic seg0,
    output logic seg1,
    output logic seg2,
    output logic seg3,
    output logic ready
);

    // -------------------------------------------------------------------------
    // State lengths in clock cycles
    // -------------------------------------------------------------------------
    localparam int CHARGE_CYCLES  = 40;
    localparam int SETTLE_CYCLES  = 6;
    localparam int RELEASE_CYCLES = 4;

    // Each state bit is one output: {ready, seg0, fast_charge, bias_on}
    typedef enum logic [3:0] {
        OFF     = 4'b0000,
        CHARGE  = 4'b0011,
        SETTLE  = 4'b0001,
        RELEASE = 4'b0101,
        ON      = 4'b1101
    } state_t;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------
    // EN stops the clock at the input, so no flop toggles in power-down and a
    // stopped clock cannot hold the macro on.
    logic enable_latched;
    logic gated_clk;

    always_latch begin
        if (!clk) enable_latched = en;
    end

    assign gated_clk = clk & enable_latched;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] sync;

    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    wire running = sync[1];

    // -------------------------------------------------------------------------
    // State and counter
    // -------------------------------------------------------------------------
    state_t     state, state_next;
    logic [5:0] count, count_next;

    always_comb begin
        state_next = state;
        count_next = count;
        case (state)
            OFF: if (running) begin
                state_next = CHARGE;
                count_next = 6'(CHARGE_CYCLES - 1);
            end
            CHARGE: if (count == 0) begin
                state_next = SETTLE;
                count_next = 6'(SETTLE_CYCLES - 1);
            end else count_next = count - 1'b1;
            SETTLE: if (count == 0) begin
                state_next = RELEASE;
                count_next = 6'(RELEASE_CYCLES - 1);
            end else count_next = count - 1'b1;
            RELEASE: if (count == 0) begin
                state_next = ON;
            end else count_next = count - 1'b1;
            ON:      state_next = ON;
            default: state_next = OFF;
        endcase
    end

    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            state <= OFF;
            count <= '0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // -------------------------------------------------------------------------
    // Power code synchroniser
    // -------------------------------------------------------------------------
    // The two PWR bits can be sampled on different edges, which passes an
    // intermediate code for one cycle (01 to 10 gives 11 or 00). The code is
    // therefore taken only when two successive synchronised samples agree.
    logic [1:0] pwr_meta, pwr_sync, pwr_last, code;

    wire       agreed    = (pwr_sync == pwr_last);
    wire [1:0] code_next = agreed ? pwr_sync : code;

    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            pwr_meta <= 2'b00;
            pwr_sync <= 2'b00;
            pwr_last <= 2'b00;
            code     <= 2'b00;
        end else begin
            pwr_meta <= {pwr1, pwr0};
            pwr_sync <= pwr_meta;
            pwr_last <= pwr_sync;
            code     <= code_next;
        end
    end

    // -------------------------------------------------------------------------
    // Segment enables
    // -------------------------------------------------------------------------
    // The segments load from the next state and code, so they move on the same
    // edge as the state and the agreed code.
    logic [3:1] segments;

    always_ff @(posedge gated_clk or negedge en) begin
        if (!en)                segments <= 3'b000;
        else if (state_next[2]) segments <= {code_next == 2'd3, code_next >= 2'd2, code_next >= 2'd1};
        else                    segments <= 3'b000;
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // Outputs come straight from flops to avoid decode glitches on the analog
    // switches.
    assign bias_on     = state[0];
    assign fast_charge = state[1];
    assign seg0        = state[2];
    assign seg1        = segments[1];
    assign seg2        = segments[2];
    assign seg3        = segments[3];
    assign ready       = state[3];

endmodule
