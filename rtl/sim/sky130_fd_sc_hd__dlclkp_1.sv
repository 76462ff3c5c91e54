// Clock-gate cell model

`timescale 1ns/1ps

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

    logic gate_latched;

    // hold the enable through the high phase
    always_latch
        if (!CLK)
            gate_latched <= GATE;

    assign GCLK = CLK & gate_latched;

endmodule
