// d_cosim wrapper: one input vector and one output vector, listed most
// significant bit first in the a-device's brackets.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [14:0] inputs,   // clk, rst_n, dec, write_enable, address[2:0], write_data[7:0]
    output logic [20:0] outputs   // mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, hit, valid,
                                  // read_data[7:0], refused
);

    sequencer core (
        .clk          (inputs[14]),
        .rst_n        (inputs[13]),
        .dec          (inputs[12]),
        .write_enable (inputs[11]),
        .address      (inputs[10:8]),
        .write_data   (inputs[7:0]),
        .read_data    (outputs[8:1]),
        .refused      (outputs[0]),
        .mr           (outputs[20]),
        .mr_ref       (outputs[19]),
        .gsr          (outputs[18]),
        .cal          (outputs[17]),
        .pre2         (outputs[16]),
        .pres         (outputs[15]),
        .sthr         (outputs[14]),
        .ssig         (outputs[13]),
        .sdum         (outputs[12]),
        .latch        (outputs[11]),
        .hit          (outputs[10]),
        .valid        (outputs[9])
    );

endmodule
