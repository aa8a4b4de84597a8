// -----------------------------------------------------------------------------
// kerpa_seq.sv -- wake-up sequencer of the kerpa amplifier
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kerpa_seq (
    input  logic clk,
    input  logic en,
    output logic bias_on,
    output logic fast_charge,
    output logic clamp_release,
    output logic ready
);

    // -------------------------------------------------------------------------
    // State lengths in clock cycles
    // -------------------------------------------------------------------------
    localparam int CHARGE_CYCLES  = 40;
    localparam int SETTLE_CYCLES  = 6;
    localparam int RELEASE_CYCLES = 4;

    // Each state bit is one output: {ready, clamp_release, fast_charge, bias_on}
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
    state_t     state;
    logic [5:0] count;

    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            state <= OFF;
            count <= '0;
        end else begin
            case (state)
                OFF: if (running) begin
                    state <= CHARGE;
                    count <= 6'(CHARGE_CYCLES - 1);
                end
                CHARGE: if (count == 0) begin
                    state <= SETTLE;
                    count <= 6'(SETTLE_CYCLES - 1);
                end else count <= count - 1'b1;
                SETTLE: if (count == 0) begin
                    state <= RELEASE;
                    count <= 6'(RELEASE_CYCLES - 1);
                end else count <= count - 1'b1;
                RELEASE: if (count == 0) begin
                    state <= ON;
                end else count <= count - 1'b1;
                ON:      state <= ON;
                default: state <= OFF;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // Outputs come straight from state flops to avoid decode glitches on the
    // analog switches.
    assign bias_on       = state[0];
    assign fast_charge   = state[1];
    assign clamp_release = state[2];
    assign ready         = state[3];

endmodule
