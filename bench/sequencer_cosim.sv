// d_cosim wrapper: one input vector and one output vector, listed most
// significant bit first in the a-device's brackets. The register port is held
// idle, so the transistor benches run at the reset values.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0]  inputs,   // clk, rst_n, dec
    output logic [11:0] outputs   // mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, hit, valid
);

    sequencer core (
        .clk          (inputs[2]),
        .rst_n        (inputs[1]),
        .dec          (inputs[0]),
        .write_enable (1'b0),
        .address      (3'd0),
        .write_data   (8'd0),
        .read_data    (),
        .refused      (),
        .mr           (outputs[11]),
        .mr_ref       (outputs[10]),
        .gsr          (outputs[9]),
        .cal          (outputs[8]),
        .pre2         (outputs[7]),
        .pres         (outputs[6]),
        .sthr         (outputs[5]),
        .ssig         (outputs[4]),
        .sdum         (outputs[3]),
        .latch        (outputs[2]),
        .hit          (outputs[1]),
        .valid        (outputs[0])
    );

endmodule
