// Testbench around the channel model for bench/model.py: events from a file, one line a decision

`timescale 1ns / 1ps

module channel_tb;

    logic       clk = 1'b0, rst_n;  // unknown at power-up, asserted just after time zero
    logic       write_enable = 1'b0;
    logic [2:0] address = '0;
    logic [7:0] write_data = '0;
    logic [7:0] read_data;
    logic       refused, hit, valid;
    logic       mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, dec;

    donqs_channel dut (.*);

    // Settings
    real    reset_release_ns = 200.0;
    integer periods = 1;
    string  event_path = "";

    // Events: in a given window (period, window, delay after R) or at an absolute time
    integer window_period[$], window_index[$];
    real    window_delay_ns[$], window_charge_fc[$];
    real    absolute_ns[$], absolute_charge_fc[$];
    real    probe_ns[$];

    function automatic real number(input string name, input string text);
        real   value;
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "channel_tb: %s is not a number: '%s'", name, text);
        return value;
    endfunction

    task automatic read_events(input string path);
        integer fd, count, period, window;
        real    first, second, third;
        string  line, kind, extra;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "channel_tb: cannot open event file %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if ($sscanf(line, "%s", kind) <= 0 || kind.substr(0, 0) == "#") continue;
            if (kind == "window") begin
                count = $sscanf(line, "window %d %d %f %f %s", period, window, first, second, extra);
                if (count != 4) $fatal(1, "channel_tb: unreadable event: %s", line);
                window_period.push_back(period);
                window_index.push_back(window);
                window_delay_ns.push_back(first);
                window_charge_fc.push_back(second);
            end else if (kind == "at") begin
                count = $sscanf(line, "at %f %f %s", first, second, extra);
                if (count != 2) $fatal(1, "channel_tb: unreadable event: %s", line);
                absolute_ns.push_back(first);
                absolute_charge_fc.push_back(second);
            end else if (kind == "probe") begin
                count = $sscanf(line, "probe %f %s", first, extra);
                if (count != 1) $fatal(1, "channel_tb: unreadable probe: %s", line);
                probe_ns.push_back(first);
            end else begin
                $fatal(1, "channel_tb: unreadable event: %s", line);
            end
        end
        $fclose(fd);
    endtask

    initial begin
        string text;
        if ($value$plusargs("cal_step_v=%s", text)) dut.cal_step_v = number("cal_step_v", text);
        else $fatal(1, "channel_tb: +cal_step_v is not given");
        if ($value$plusargs("leakage_na=%s", text)) dut.leakage_na = number("leakage_na", text);
        if ($value$plusargs("noise_fc=%s", text)) dut.noise_fc = number("noise_fc", text);
        if ($value$plusargs("noise_seed=%s", text)) dut.noise_seed = $rtoi(number("noise_seed", text));
        if ($value$plusargs("periods=%s", text)) periods = $rtoi(number("periods", text));
        if ($value$plusargs("events=%s", event_path)) read_events(event_path);
        $display("model cal_step_v = %.6f leakage_na = %.4f noise_fc = %.4f", dut.cal_step_v, dut.leakage_na,
                 dut.noise_fc);
    end

    // Clock, 100 ns with rising edges at 50 ns + k x 100 ns, and reset
    always #50 clk = ~clk;

    initial begin
        #1 rst_n = 1'b0;
        #(reset_release_ns - 1.0);
        rst_n = 1'b1;
    end

    // Window bookkeeping from the phases
    integer period = -1, window = -1;
    real    release_ns = 0.0;

    always @(negedge mr) if (rst_n) begin
        period += 1;
        window = -1;
    end

    // Window events must come in the order of their windows
    integer next_event = 0;

    always @(negedge gsr) if (rst_n && period >= 0) begin
        window += 1;
        release_ns = $realtime;
        $display("release period %0d window %0d release_ns %.1f", period, window, release_ns);
        while (next_event < window_period.size()
               && (window_period[next_event] < period
                   || (window_period[next_event] == period && window_index[next_event] <= window))) begin
            if (window_period[next_event] != period || window_index[next_event] != window)
                $fatal(1, "channel_tb: window events out of order, or for a window that never came");
            schedule(window_delay_ns[next_event], window_charge_fc[next_event]);
            next_event += 1;
        end
    end

    task automatic schedule(input real delay_ns, input real charge_fc);
        fork
            begin
                #(delay_ns);
                dut.inject(charge_fc);
            end
        join_none
    endtask

    initial begin
        #0;
        for (int k = 0; k < absolute_ns.size(); k++) begin
            if (absolute_ns[k] < $realtime) $fatal(1, "channel_tb: absolute events must be in time order");
            #(absolute_ns[k] - $realtime);
            dut.inject(absolute_charge_fc[k]);
        end
    end

    // Integrator and gain stage outputs at given times
    initial begin
        #0;
        for (int k = 0; k < probe_ns.size(); k++) begin
            if (probe_ns[k] < $realtime) $fatal(1, "channel_tb: probes must be in time order");
            #(probe_ns[k] - $realtime);
            dut.advance();
            $display("probe time_ns %.1f vint_v %.9f vamp_v %.9f", $realtime, dut.vint, dut.vamp);
        end
    end

    // One line a decision, read while valid is high
    real strobe_difference_mv, strobe_ns;

    always @(negedge latch) begin
        strobe_difference_mv = dut.difference_mv;
        strobe_ns = $realtime;
    end

    always @(negedge clk) if (valid === 1'b1)
        $display("decision period %0d window %0d release_ns %.1f strobe_ns %.1f difference_mv %.6f hit %0d",
                 period, window, release_ns, strobe_ns, strobe_difference_mv, hit);

    // The last data window's decision comes after the next master reset has begun
    always @(posedge mr) if (rst_n && period + 1 >= periods) begin
        #500;
        $display("model done at %.1f ns", $realtime);
        $finish;
    end

endmodule
