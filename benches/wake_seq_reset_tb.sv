// Wake-up sequencer reset test
`timescale 1ns / 1ps

module wake_seq_reset_tb;

    parameter real PERIOD = 20.0;
    parameter real SETTLE = 5.0;
    parameter int CYCLES = 5;

    // CLK, ABOVE and PD unknown at the start, RANGE driven
    logic clock_unknown;
    logic above_unknown;
    logic pd_unknown;
    logic range_unknown = 1'b1;
    wire  [5:0] outputs_unknown;

    wake_seq dut_unknown (
        .CLK(clock_unknown),
        .PD(pd_unknown),
        .ABOVE(above_unknown),
        .RUN(outputs_unknown[5]),
        .PUMP_ON(outputs_unknown[4]),
        .BIAS_ON(outputs_unknown[3]),
        .DISCH(outputs_unknown[2]),
        .READY(outputs_unknown[1]),
        .RANGE(range_unknown),
        .LOW(outputs_unknown[0])
    );

    // clock running and PD low from the start, state unknown
    logic clock_running = 1'b0;
    logic above_running = 1'b1;
    logic pd_running = 1'b0;
    logic range_running = 1'b0;
    wire  [5:0] outputs_running;

    wake_seq dut_running (
        .CLK(clock_running),
        .PD(pd_running),
        .ABOVE(above_running),
        .RUN(outputs_running[5]),
        .PUMP_ON(outputs_running[4]),
        .BIAS_ON(outputs_running[3]),
        .DISCH(outputs_running[2]),
        .READY(outputs_running[1]),
        .RANGE(range_running),
        .LOW(outputs_running[0])
    );

    int reset_unknowns = 0;
    int bits = 0;

    always #(PERIOD / 2) clock_running = ~clock_running;

    // Count unknown output bits
    task automatic check(input logic [5:0] outputs, input string name, input string where);
        int unknown;
        unknown = 0;
        for (int i = 0; i < 6; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        bits += 6;
        reset_unknowns += unknown;
        $display("%s %s: RUN PUMP_ON BIAS_ON DISCH READY LOW %b, %0d unknown", name, where,
                 outputs, unknown);
    endtask

    initial begin
        $display("wake_seq_reset_tb: every flip-flop starts unknown");

        // show the unknown start, not counted
        #(PERIOD / 8);
        $display("dut_unknown before PD: RUN PUMP_ON BIAS_ON DISCH READY LOW %b", outputs_unknown);

        // PD with CLK and ABOVE still unknown
        #(PERIOD / 8);
        pd_unknown = 1'b1;
        #(SETTLE);
        check(outputs_unknown, "dut_unknown", "after PD");

        // start its clock and ABOVE under PD
        #(PERIOD);
        clock_unknown = 1'b0;
        above_unknown = 1'b0;
        fork
            repeat (2 * CYCLES) #(PERIOD / 2) clock_unknown = ~clock_unknown;
            repeat (CYCLES) #(PERIOD) above_unknown = ~above_unknown;
        join_none

        // PD in the low phase of the running clock
        #(PERIOD * 3 / 4 + 1.5);
        pd_running = 1'b1;
        #(SETTLE);
        check(outputs_running, "dut_running", "after PD");

        // several clock cycles later, PD still high
        #(CYCLES * PERIOD);
        check(outputs_unknown, "dut_unknown", $sformatf("after %0d cycles", CYCLES));
        check(outputs_running, "dut_running", $sformatf("after %0d cycles", CYCLES));

        $display("%0d output bits checked", bits);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
