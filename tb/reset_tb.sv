// Reset test: every output of the channel model and of the bare sequencer, in and after each reset

`timescale 1ns / 1ps

module reset_tb;

    localparam int MASTER_CLOCKS = 492;
    localparam int SETUP = 12;
    // rising edges with rst_n high up to and including the one that starts the first period
    localparam int RELEASE_EDGES = 3;
    // clocks compared after each release: past the threshold window's calibration step
    localparam int COMPARED_CLOCKS = 70;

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

    // Bare sequencers, whose dec stays unknown until their first strobe, as an SR latch at
    // power-up; the second has 0.3 ns on every clock gate's enable
    logic       bare_dec = 1'bx;
    logic [7:0] bare_read_data, slow_read_data;
    logic       bare_refused, bare_hit, bare_valid, slow_refused, slow_hit, slow_valid;
    logic       bare_mr, bare_mr_ref, bare_gsr, bare_cal, bare_pre2, bare_pres;
    logic       bare_sthr, bare_ssig, bare_sdum, bare_latch;
    logic       slow_mr, slow_mr_ref, slow_gsr, slow_cal, slow_pre2, slow_pres;
    logic       slow_sthr, slow_ssig, slow_sdum, slow_latch;

    sequencer bare (
        .clk, .rst_n, .dec(bare_dec), .write_enable, .address, .write_data,
        .read_data(bare_read_data), .refused(bare_refused),
        .mr(bare_mr), .mr_ref(bare_mr_ref), .gsr(bare_gsr), .cal(bare_cal), .pre2(bare_pre2),
        .pres(bare_pres), .sthr(bare_sthr), .ssig(bare_ssig), .sdum(bare_sdum), .latch(bare_latch),
        .hit(bare_hit), .valid(bare_valid)
    );

    sequencer #(.GATE_ENABLE_DELAY_NS(0.3)) slow (
        .clk, .rst_n, .dec(bare_dec), .write_enable, .address, .write_data,
        .read_data(slow_read_data), .refused(slow_refused),
        .mr(slow_mr), .mr_ref(slow_mr_ref), .gsr(slow_gsr), .cal(slow_cal), .pre2(slow_pre2),
        .pres(slow_pres), .sthr(slow_sthr), .ssig(slow_ssig), .sdum(slow_sdum), .latch(slow_latch),
        .hit(slow_hit), .valid(slow_valid)
    );

    always @(posedge bare_latch) #5 bare_dec = $urandom % 2;

    always #50 clk = ~clk;

    // Output vectors, most significant first: mr mr_ref gsr cal pre2 pres sthr ssig sdum latch
    // hit valid refused read_data[7:0]

    localparam int OUTPUT_BITS = 21;
    localparam int INSTANCES = 3;

    string instance_names[INSTANCES] = '{"channel", "sequencer", "sequencer_slow_enable"};
    string output_names[OUTPUT_BITS] = '{"read_data[0]", "read_data[1]", "read_data[2]", "read_data[3]",
                                         "read_data[4]", "read_data[5]", "read_data[6]", "read_data[7]",
                                         "refused", "valid", "hit", "latch", "sdum", "ssig", "sthr",
                                         "pres", "pre2", "cal", "gsr", "mr_ref", "mr"};

    function automatic logic [OUTPUT_BITS-1:0] outputs_of(input int which);
        case (which)
            0: return {mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, hit, valid,
                       refused, read_data};
            1: return {bare_mr, bare_mr_ref, bare_gsr, bare_cal, bare_pre2, bare_pres, bare_sthr,
                       bare_ssig, bare_sdum, bare_latch, bare_hit, bare_valid, bare_refused,
                       bare_read_data};
            default: return {slow_mr, slow_mr_ref, slow_gsr, slow_cal, slow_pre2, slow_pres, slow_sthr,
                             slow_ssig, slow_sdum, slow_latch, slow_hit, slow_valid, slow_refused,
                             slow_read_data};
        endcase
    endfunction

    // Failures, each reported once by name with its first case
    `include "checks.svh"

    // Unknown outputs, checked twice a clock once rst_n has been asserted

    bit reported[INSTANCES * OUTPUT_BITS + 1];
    int unknown_outputs = 0;

    task automatic report_unknown(input int index, input string name, input logic value);
        if (value === 1'b0 || value === 1'b1 || reported[index]) return;
        reported[index] = 1'b1;
        unknown_outputs++;
        $display("UNKNOWN %s at %0d ns", name, $time);
    endtask

    task automatic scan();
        logic [OUTPUT_BITS-1:0] bits;
        for (int which = 0; which < INSTANCES; which++) begin
            bits = outputs_of(which);
            for (int i = 0; i < OUTPUT_BITS; i++)
                report_unknown(which * OUTPUT_BITS + i, {instance_names[which], ".", output_names[i]}, bits[i]);
        end
        report_unknown(INSTANCES * OUTPUT_BITS, "channel.dec", dec);
    endtask

    always @(posedge clk) if (checking) #1 scan();
    always @(negedge clk) if (checking) scan();

    // Documented values: the register map's reset values, and the phases of the first period

    function automatic logic [7:0] reset_read(input int where);
        case (where)
            0: return 8'd5;
            1: return 8'd60;
            2: return 8'd30;
            3: return 8'd18;
            4: return 8'd1;
            default: return 8'd0;
        endcase
    endfunction

    // Clock k of the first period at the reset values; k below 0 is the reset state
    function automatic logic [OUTPUT_BITS-1:0] expected_outputs(input int k, input int where);
        int  from_release, window;
        bit  in_setup, sampling;
        logic [9:0] phases;
        if (k < 0) k = 0;
        in_setup     = k < SETUP;
        window       = in_setup ? 0 : (k - SETUP) / 80;
        from_release = in_setup ? -18 : (k - SETUP) % 80 - 18;
        sampling     = !in_setup && from_release >= -1 && from_release < 60;
        phases = {k < 10, k < 8, in_setup || from_release < 0,
                  !in_setup && (window > 0 || from_release >= 30),
                  in_setup || (window == 0 && from_release < -2), in_setup || from_release < -2,
                  window == 0 && sampling, sampling, window > 0 && sampling,
                  window > 0 && from_release == 61};
        return {phases, 1'b0, 1'b0, 1'b0, reset_read(where)};
    endfunction

    function automatic string differences(input logic [OUTPUT_BITS-1:0] got, input logic [OUTPUT_BITS-1:0] want);
        string text = "";
        for (int i = OUTPUT_BITS - 1; i >= 0; i--)
            if (got[i] !== want[i]) text = {text, $sformatf(" %s %b (expected %b)", output_names[i], got[i], want[i])};
        return text;
    endfunction

    // One reset: rst_n asserted mid-clock, held five clocks, and released at a given offset from a
    // rising edge. Every output and the read of every address are compared at each falling edge
    // from the assertion to COMPARED_CLOCKS after the release. A release exactly on an edge may be
    // taken by that edge or by the next, so both alignments are tried there.

    realtime release_ns;
    int      edges_after_release;
    bit      counting_edges = 1'b0;

    always @(posedge clk) if (counting_edges && $realtime >= release_ns) edges_after_release++;

    task automatic reset_case(input string name, input realtime offset_ns, input bit either);
        int      mismatches[INSTANCES][2];
        string   first[INSTANCES][2];
        int      where, k;
        logic [OUTPUT_BITS-1:0] got, want;

        for (int which = 0; which < INSTANCES; which++)
            for (int a = 0; a < 2; a++) begin
                mismatches[which][a] = 0;
                first[which][a] = "";
            end

        @(negedge clk);
        if (rst_n !== 1'b0) #20 rst_n = 1'b0;
        where = 0;
        address = 3'd0;
        write_enable = 1'b0;
        counting_edges = 1'b0;
        edges_after_release = 0;
        release_ns = 1.0e12;

        fork
            begin
                @(posedge clk);
                repeat (4) @(posedge clk);
                release_ns = $realtime + 100.0 + offset_ns;
                counting_edges = 1'b1;
                #(100.0 + offset_ns) rst_n = 1'b1;
            end
            repeat (6 + COMPARED_CLOCKS) begin
                @(negedge clk);
                for (int which = 0; which < INSTANCES; which++) begin
                    got = outputs_of(which);
                    for (int a = 0; a < 2; a++) begin
                        k = counting_edges ? edges_after_release - a - RELEASE_EDGES : -1;
                        want = expected_outputs(k, where);
                        if (got !== want) begin
                            if (mismatches[which][a] == 0)
                                first[which][a] = $sformatf("%0d clocks after the release, address %0d:%s",
                                                            edges_after_release, where, differences(got, want));
                            mismatches[which][a]++;
                        end
                    end
                end
                where = (where + 1) % 8;
                address = 3'(where);
            end
        join

        for (int which = 0; which < INSTANCES; which++)
            check({"reset_", name, "_", instance_names[which]},
                  mismatches[which][0] == 0 || (either && mismatches[which][1] == 0),
                  first[which][0]);
        address = 3'd0;
        counting_edges = 1'b0;
    endtask

    // Scenario: power-up with rst_n unknown, releases around an edge, random register traffic
    // and events, then a reset mid-period

    initial begin
        channel.cal_step_v = 0.12;
        channel.leakage_na = 1.0;

        #10 rst_n = 1'b0;
        #1 checking = 1'b1;
        scan();

        reset_case("power_up", -20.0, 1'b0);
        reset_case("release_on_edge", 0.0, 1'b1);
        reset_case("release_0.1ns_before_edge", -0.1, 1'b0);
        reset_case("release_0.1ns_after_edge", 0.1, 1'b0);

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
        write_enable = 1'b0;
        write_data = 8'd0;

        // rst_n again, mid-period and between clock edges
        reset_case("mid_period", 37.0, 1'b0);
        repeat (MASTER_CLOCKS) @(posedge clk);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_tb done");
        $finish;
    end

endmodule
