// Switching activity of the routed sequencer in normal operation, for the flow's power report

`timescale 1ns / 1ps

module power_tb;

    localparam int PERIODS = 3;
    localparam int MASTER_CLOCKS = 492;

    logic       clk = 1'b0, rst_n = 1'b0, dec = 1'b0;
    logic       write_enable = 1'b0;
    logic [2:0] address = 3'd5;
    logic [7:0] write_data = 8'd0;
    logic [7:0] read_data;
    logic       refused, mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, hit, valid;

    sequencer dut (.*);

    always #50 clk = ~clk;

    // the SR latch settles a few ns after each strobe; about one window in three is a hit
    always @(posedge latch) #5 dec = ($urandom % 3) == 0;

    initial begin
        string path;
        if (!$value$plusargs("vcd=%s", path)) $fatal(1, "power_tb: +vcd=FILE is required");

        #230 rst_n = 1'b1;
        $dumpfile(path);
        $dumpvars(0, dut);

        // firmware reads the hit counter and clears it once a master period
        repeat (PERIODS) begin
            repeat (MASTER_CLOCKS - 2) @(negedge clk);
            write_enable = 1'b1;
            @(negedge clk);
            write_enable = 1'b0;
            @(negedge clk);
        end

        // an XOR over the outputs is unknown when any bit is (Icarus's $isunknown misreads this vector)
        if ((^{read_data, refused, mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, hit, valid}) === 1'bx)
            $fatal(1, "power_tb: unknown outputs in the routed netlist");
        $display("power_tb done");
        $finish;
    end

endmodule
