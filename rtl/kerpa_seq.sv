// -----------------------------------------------------------------------------
// kerpa_seq.sv -- wake-up sequencer of the kerpa amplifier
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kerpa_seq (
    input  logic clk,
    input  logic en,
    output logic bias_on,
    output logic fast_charge,
    output logic ready
);

    // -------------------------------------------------------------------------
    // State lengths in clock cycles
    // -------------------------------------------------------------------------
    localparam int CHARGE_CYCLES = 40;
    localparam int SETTLE_CYCLES = 10;

    // Each state bit is one output: {ready, fast_charge, bias_on}
    typedef enum logic [2:0] {
        OFF    = 3'b000,
        CHARGE = 3'b011,
        SETTLE = 3'b001,
        ON     = 3'b101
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
    assign bias_on     = state[0];
    assign fast_charge = state[1];
    assign ready       = state[2];

endmodule
