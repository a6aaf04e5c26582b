// Reset test: no output of the channel model or of the bare sequencer may be unknown after reset

`timescale 1ns / 1ps

module reset_tb;

    localparam int MASTER_CLOCKS = 492;

    logic       clk = 1'b0, rst_n = 1'bx;
    logic       write_enable = 1'b0;
    logic [2:0] address = 3'd0;
    logic [7:0] write_data = 8'd0;
    logic       checking = 1'b0;

    // Channel model
    logic [7:0] read_data;
    logic       refused, hit, valid;
    logic       mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, dec;

    donqs_channel channel (.*);

    // Bare sequencer, whose dec stays unknown until its first strobe, as an SR latch at power-up
    logic       bare_dec = 1'bx;
    logic [7:0] bare_read_data;
    logic       bare_refused, bare_hit, bare_valid;
    logic       bare_mr, bare_mr_ref, bare_gsr, bare_cal, bare_pre2, bare_pres;
    logic       bare_sthr, bare_ssig, bare_sdum, bare_latch;

    sequencer bare (
        .clk, .rst_n, .dec(bare_dec), .write_enable, .address, .write_data,
        .read_data(bare_read_data), .refused(bare_refused),
        .mr(bare_mr), .mr_ref(bare_mr_ref), .gsr(bare_gsr), .cal(bare_cal), .pre2(bare_pre2),
        .pres(bare_pres), .sthr(bare_sthr), .ssig(bare_ssig), .sdum(bare_sdum), .latch(bare_latch),
        .hit(bare_hit), .valid(bare_valid)
    );

    always @(posedge bare_latch) #5 bare_dec = $urandom % 2;

    always #50 clk = ~clk;

    // Every output bit, checked twice a clock once rst_n has been asserted

    localparam int CHANNEL_BITS = 22;
    localparam int BARE_BITS = 21;

    string names[CHANNEL_BITS + BARE_BITS];
    bit    reported[CHANNEL_BITS + BARE_BITS];
    int    unknown_outputs = 0;

    initial begin
        string base[CHANNEL_BITS];
        base = '{"read_data[0]", "read_data[1]", "read_data[2]", "read_data[3]", "read_data[4]",
                 "read_data[5]", "read_data[6]", "read_data[7]", "refused", "hit", "valid", "mr",
                 "mr_ref", "gsr", "cal", "pre2", "pres", "sthr", "ssig", "sdum", "latch", "dec"};
        for (int i = 0; i < CHANNEL_BITS; i++) begin
            names[i] = {"channel.", base[i]};
            if (i < BARE_BITS) names[CHANNEL_BITS + i] = {"sequencer.", base[i]};
        end
    end

    task automatic scan();
        logic [CHANNEL_BITS-1:0] channel_bits;
        logic [BARE_BITS-1:0]    bare_bits;
        channel_bits = {dec, latch, sdum, ssig, sthr, pres, pre2, cal, gsr, mr_ref, mr,
                        valid, hit, refused, read_data};
        bare_bits    = {bare_latch, bare_sdum, bare_ssig, bare_sthr, bare_pres, bare_pre2,
                        bare_cal, bare_gsr, bare_mr_ref, bare_mr,
                        bare_valid, bare_hit, bare_refused, bare_read_data};
        for (int i = 0; i < CHANNEL_BITS; i++) report(i, channel_bits[i]);
        for (int i = 0; i < BARE_BITS; i++) report(CHANNEL_BITS + i, bare_bits[i]);
    endtask

    task automatic report(input int index, input logic value);
        if (value === 1'b0 || value === 1'b1 || reported[index]) return;
        reported[index] = 1'b1;
        unknown_outputs++;
        $display("UNKNOWN %s at %0d ns", names[index], $time);
    endtask

    always @(posedge clk) if (checking) #1 scan();
    always @(negedge clk) if (checking) scan();

    // Scenario: power-up with rst_n unknown, reset, then random register traffic and events

    initial begin
        channel.cal_step_v = 0.12;
        channel.leakage_na = 1.0;

        #10 rst_n = 1'b0;
        #1 checking = 1'b1;
        scan();
        #989 rst_n = 1'b1;

        fork
            repeat (3 * MASTER_CLOCKS) begin
                @(negedge clk);
                write_enable = ($urandom % 20) == 0;
                address      = $urandom % 8;
                write_data   = ($urandom % 2) ? 8'($urandom % 8) : 8'($urandom);
            end
            repeat (12) begin
                #($urandom_range(2000, 9000));
                channel.inject(($urandom % 100) / 10.0);
            end
        join

        // rst_n again, mid-period and between clock edges
        @(negedge clk);
        #20 rst_n = 1'b0;
        #1530 rst_n = 1'b1;
        repeat (MASTER_CLOCKS) @(posedge clk);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_tb done");
        $finish;
    end

endmodule
