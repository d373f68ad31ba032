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
    output logic READY
);

    logic       reset;
    logic       clock_in;
    logic       clock_enable;
    logic       gated_clock;
    logic [1:0] release_sync;
    logic [1:0] above_sync;
    logic [2:0] bias_count;

    assign reset = PD;

    // Take CLK in at one gate. It is held high in power-down and once READY
    // is high, so that the latch behind it stops too and the logic only leaks.
    assign clock_in = CLK | PD | READY;

    // Latch the enable in the low phase, so that PD release cannot start a
    // clock pulse halfway through
    always_latch
        if (reset)
            clock_enable = 1'b0;
        else if (!clock_in)
            clock_enable = ~READY;

    assign gated_clock = clock_in & clock_enable;

    // Release and ABOVE synchronisers
    // Hold the ABOVE synchroniser clear until RUN is high, so that a trip
    // seen during the bias cycles can never raise READY.
    always_ff @(posedge gated_clock or posedge reset)
        if (reset) begin
            release_sync <= 2'b00;
            above_sync   <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            above_sync   <= RUN ? {above_sync[0], ABOVE} : 2'b00;
        end

    assign BIAS_ON = release_sync[1];
    assign DISCH   = ~release_sync[1];

    // Bias settling, then pump, run and ready
    always_ff @(posedge gated_clock or posedge reset)
        if (reset) begin
            bias_count <= 3'd0;
            PUMP_ON    <= 1'b0;
            RUN        <= 1'b0;
            READY      <= 1'b0;
        end else begin
            if (BIAS_ON && !PUMP_ON) begin
                bias_count <= bias_count + 3'd1;
                PUMP_ON    <= bias_count == 3'd7;
            end
            RUN <= PUMP_ON;
            if (RUN && above_sync[1])
                READY <= 1'b1;
        end

endmodule
