// Wake-up sequencer
`timescale 1ns / 1ps

module wake_seq (
    input  logic CLK,
    input  logic PD,
    input  logic ABOVE,
    output logic RUN,
    output logic PUMP_ON,
    output logic BIAS_ON,
    output logic DISCH,
    output logic READY,
    input  logic RANGE,
    output logic LOW
);

    logic       reset;
    logic       gated_clock;
    logic [1:0] release_sync;
    logic [2:0] shift;
    logic       feedback;

    assign reset = PD;

    // Hold the clock high in power-down and once READY is high, so that the
    // logic only leaks. PD can only hold this gate high, so its release never
    // starts a clock pulse partway through a high phase of CLK.
    assign gated_clock = CLK | PD | READY;

    // The shift register counts the eight bias cycles through every 3-bit
    // state (000 001 010 101 011 111 110 100) and is back at 000 when PUMP_ON
    // rises. From RUN on, its two lower stages synchronise ABOVE, so a trip
    // seen during the bias cycles can never raise READY.
    assign feedback = shift[2] ^ (shift[1] | ~shift[0]);

    always_ff @(posedge gated_clock or posedge reset)
        if (reset) begin
            release_sync <= 2'b00;
            shift        <= 3'b000;
            PUMP_ON      <= 1'b0;
            RUN          <= 1'b0;
            READY        <= 1'b0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            shift        <= {shift[1:0], RUN ? ABOVE : (BIAS_ON && !PUMP_ON && feedback)};
            PUMP_ON      <= PUMP_ON || (shift == 3'b100);
            RUN          <= PUMP_ON;
            READY        <= READY || (RUN && shift[1]);
        end

    assign BIAS_ON = release_sync[1];
    assign DISCH   = ~release_sync[1];

    // Let PD open the range latch, so that LOW takes no clocked sample after
    // release and a short PD pulse in the same range switches nothing. RANGE
    // must be steady around the fall of PD.
    always_latch
        if (PD)
            LOW <= RANGE;

endmodule
