// Known traces for the timing diagram's VCD reader: a reset pulse, a phase that starts unknown,
// a bus and a signal of the same name one scope down

`timescale 1ns / 1ps

module diagram_small;

    logic       rst_n = 1'b1;
    logic       gsr;
    logic [7:0] read_data;

    inner dut ();

    initial begin
        $dumpfile("diagram_small.vcd");
        $dumpvars(0, diagram_small);
        #10 rst_n = 1'b0;
        gsr       = 1'b1;
        read_data = 8'd5;
        #190 rst_n = 1'b1;
        #1050 read_data = 8'd60;
        #1750 gsr = 1'b0;
        #10 $finish;
    end

endmodule

module inner;
    logic gsr = 1'b0;
endmodule
