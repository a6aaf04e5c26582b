// Sequencer run for the datasheet's timing diagram: reset values, one accepted and one refused write

`timescale 1ns / 1ps

module diagram_tb;

    localparam real CLOCK_PERIOD = 100.0;
    localparam real RESET_RELEASE = 200.0;
    localparam int  CLOCKS = 560;

    logic       clk = 1'b0, rst_n = 1'b1;
    logic       dec = 1'b0;
    logic       write_enable = 1'b0;
    logic [2:0] address = 3'd1;
    logic [7:0] write_data = 8'd0;
    logic [7:0] read_data;
    logic       refused, mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, hit, valid;

    sequencer dut (.*);

    // clock as the benches drive it, first rising edge at 50 ns
    initial begin
        #(CLOCK_PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD / 2) clk = 1'b0;
            #(CLOCK_PERIOD / 2);
        end
    end

    // comparator: above the threshold in data windows 1 and 3, settled 2 ns after the strobe
    int strobes = 0;

    always @(posedge latch) begin
        strobes++;
        #2 dec = strobes == 1 || strobes == 3;
    end

    // A write of sample's reset value, then windows 6 (refused) and windows 5, one clock each,
    // driven 15 ns after a rising edge as the flow's input delay allows
    task automatic write(input logic [2:0] where, input logic [7:0] value);
        @(posedge clk);
        #15;
        address      = where;
        write_data   = value;
        write_enable = 1'b1;
        @(posedge clk);
        #15;
        write_enable = 1'b0;
        address      = 3'd1;
    endtask

    initial begin
        $dumpfile("diagram.vcd");
        $dumpvars(1, diagram_tb);
        #10 rst_n = 1'b0;
        #(RESET_RELEASE - 10.0) rst_n = 1'b1;
        #(20000.0);
        write(3'd1, 8'd60);
        repeat (3) @(negedge clk);
        write(3'd0, 8'd6);
        repeat (3) @(negedge clk);
        write(3'd0, 8'd5);
        repeat (CLOCKS - 220) @(negedge clk);
        $finish;
    end

endmodule
