// Self-checking testbench of the sequencer around the channel model

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS = 100.0;

    logic       clk = 1'b0, rst_n = 1'b0;
    logic       write_enable = 1'b0;
    logic [2:0] address = '0;
    logic [7:0] write_data = '0;
    logic [7:0] read_data;
    logic       refused, hit, valid;
    logic       mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, dec;

    donqs_channel dut (.*);

    // Failures, each reported once by name with its first case

    int    failures = 0;
    int    checks = 0;
    string failed[$];

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (ok) return;
        foreach (failed[i]) if (failed[i] == name) return;
        failed.push_back(name);
        failures++;
        $display("FAIL %s: %s", name, detail);
    endtask

    // Clock, with one 2 us hold on request

    bit hold_clock = 1'b0;
    bit clock_holding = 1'b0;

    initial forever begin
        #(CLOCK_NS / 2) clk = 1'b1;
        if (hold_clock) begin
            hold_clock = 1'b0;
            clock_holding = 1'b1;
            #2000.0;
            clock_holding = 1'b0;
        end
        #(CLOCK_NS / 2) clk = 1'b0;
    end

    // Register settings, as the testbench expects them

    typedef struct packed {
        int windows;
        int sample;
        int cal_step;
        int reset_len;
        int cal_enable;
    } settings_t;

    function automatic settings_t reset_settings();
        settings_t s;
        s.windows    = 5;
        s.sample     = 60;
        s.cal_step   = 30;
        s.reset_len  = 18;
        s.cal_enable = 1;
        return s;
    endfunction

    settings_t staged = reset_settings();
    settings_t active = reset_settings();
    int        hit_count = 0;

    function automatic int pitch(input settings_t s);
        return s.reset_len + s.sample + 2;
    endfunction

    function automatic int period_clocks(input settings_t s);
        return 12 + (s.windows + 1) * pitch(s);
    endfunction

    function automatic bit legal(input settings_t s);
        return s.windows >= 1 && s.windows <= 5
            && s.sample >= 55 && s.sample <= 120
            && s.cal_step >= 30 && s.cal_step <= 95
            && s.reset_len >= 18 && s.reset_len <= 100
            && s.sample - s.cal_step >= 25
            && period_clocks(s) <= 500;
    endfunction

    // Expected phases: R of window w (0 is the threshold window) lies 12 + reset_len + w * pitch
    // clocks after the period starts, gsr is high for reset_len clocks before it, precharge opens
    // 2 clocks before R, the sampling switches close 1 clock before R and open at R + sample, the
    // strobe is one clock at R + sample + 1 and the calibration step comes at R + cal_step of
    // the threshold window.

    typedef struct packed {
        bit mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch;
    } phases_t;

    function automatic phases_t expected_phases(input int k, input settings_t s);
        phases_t p;
        int window, from_release;
        bit in_setup, sampling;

        in_setup     = k < 12;
        window       = in_setup ? 0 : (k - 12) / pitch(s);
        from_release = in_setup ? -s.reset_len : (k - 12) % pitch(s) - s.reset_len;
        sampling     = !in_setup && from_release >= -1 && from_release < s.sample;

        p.mr     = k < 10;
        p.mr_ref = k < 8;
        p.gsr    = in_setup || from_release < 0;
        p.pres   = in_setup || from_release < -2;
        p.pre2   = in_setup || (window == 0 && from_release < -2);
        p.sthr   = window == 0 && sampling;
        p.ssig   = sampling;
        p.sdum   = window > 0 && sampling;
        p.latch  = window > 0 && from_release == s.sample + 1;
        p.cal    = s.cal_enable != 0 && !in_setup && (window > 0 || from_release >= s.cal_step);
        return p;
    endfunction

    // Position in the master period, counted on clk

    bit in_reset = 1'b1;
    int clock = 0;          // clocks since the period started
    int period = 0;         // master periods since the run started
    bit latch_due[2] = '{0, 0};
    bit valid_due = 1'b0;

    always @(posedge clk) begin
        phases_t now;
        if (rst_n) begin
            if (in_reset) begin
                in_reset = 1'b0;
                clock = 0;
                period++;
                active = staged;
            end else if (clock + 1 == period_clocks(active)) begin
                clock = 0;
                period++;
                active = staged;
            end else begin
                clock++;
            end
            now          = expected_phases(clock, active);
            valid_due    = latch_due[1];
            latch_due[1] = latch_due[0];
            latch_due[0] = now.latch;
        end
    end

    always @(negedge rst_n) begin
        in_reset = 1'b1;
        staged = reset_settings();
        active = reset_settings();
        hit_count = 0;
        latch_due = '{0, 0};
        valid_due = 1'b0;
    end

    // Phases against their expected values, mid-clock

    bit      compare_phases = 1'b0;
    phases_t held_phases;

    task automatic phase(input string name, input bit got, input bit want);
        check({"phase_", name}, got === want,
              $sformatf("period %0d clock %0d: %b, expected %b", period, clock, got, want));
    endtask

    always @(negedge clk) if (rst_n && !in_reset && compare_phases) begin
        phases_t want;
        want = expected_phases(clock, active);
        phase("mr", mr, want.mr);
        phase("mr_ref", mr_ref, want.mr_ref);
        phase("gsr", gsr, want.gsr);
        phase("cal", cal, want.cal);
        phase("pre2", pre2, want.pre2);
        phase("pres", pres, want.pres);
        phase("sthr", sthr, want.sthr);
        phase("ssig", ssig, want.ssig);
        phase("sdum", sdum, want.sdum);
        phase("latch", latch, want.latch);
        phase("valid", valid, valid_due);
        check("period_within_50us", period_clocks(active) <= 500,
              $sformatf("period %0d runs %0d clocks", period, period_clocks(active)));
    end

    // Master period, from one rise of mr to the next

    realtime last_mr_rise = -1.0;
    int      last_mr_period = 0;
    bit      period_stretched = 1'b0;
    settings_t mr_settings;

    always @(posedge mr) begin
        if (last_mr_rise >= 0 && rst_n && period == last_mr_period + 1 && compare_phases) begin
            realtime want_ns;
            want_ns = period_clocks(mr_settings) * CLOCK_NS + (period_stretched ? 2000.0 : 0.0);
            check("master_period", $realtime - last_mr_rise > want_ns - 0.5
                                   && $realtime - last_mr_rise < want_ns + 0.5,
                  $sformatf("period %0d lasted %0.1f ns, expected %0.1f ns", period - 1,
                            $realtime - last_mr_rise, want_ns));
        end
        last_mr_rise = $realtime;
        last_mr_period = period;
        period_stretched = 1'b0;
        #1 mr_settings = active;
    end

    // Sequence table at the reset values, in time from the rise of mr

    realtime gsr_rise_ns = 0.0;

    always @(posedge gsr) gsr_rise_ns = $realtime;

    task automatic edge_time(input string name, input realtime got, input realtime want);
        check({"sequence_", name}, got > want - 0.5 && got < want + 0.5,
              $sformatf("at %0.1f ns from the period start, expected %0.1f ns", got, want));
    endtask

    task automatic check_sequence_table();
        realtime start, released;
        start = $realtime;
        fork
            @(posedge mr) edge_time("master_period_49.2us", $realtime - start, 49200.0);
        join_none
        @(negedge mr_ref) edge_time("mr_ref_0.8us", $realtime - start, 800.0);
        @(negedge mr) edge_time("mr_1.0us", $realtime - start, 1000.0);
        @(negedge pre2) edge_time("pre_R-0.2us", $realtime - start, 2800.0);
        @(posedge sthr) edge_time("sthr_R-0.1us", $realtime - start, 2900.0);
        @(negedge gsr) edge_time("threshold_R_3.0us", $realtime - start, 3000.0);
        released = $realtime;
        @(posedge cal) edge_time("cal_R+3.0us", $realtime - released, 3000.0);
        @(negedge sthr) edge_time("sthr_R+6.0us", $realtime - released, 6000.0);
        for (int w = 1; w <= 5; w++) begin
            @(negedge gsr) edge_time("data_R_every_8.0us", $realtime - start, 3000.0 + 8000.0 * w);
            edge_time("gsr_1.8us", $realtime - gsr_rise_ns, 1800.0);
            released = $realtime;
            @(negedge ssig) edge_time("ssig_R+6.0us", $realtime - released, 6000.0);
            @(posedge latch) edge_time("latch_R+6.1us", $realtime - released, 6100.0);
            @(negedge latch) edge_time("latch_R+6.2us", $realtime - released, 6200.0);
            @(posedge valid) edge_time("valid_R+6.3us", $realtime - released, 6300.0);
            @(negedge valid) edge_time("valid_one_clock", $realtime - released, 6400.0);
        end
    endtask

    // Events and decisions

    localparam int PLANNED = 16;

    real  plan_charge[0:PLANNED-1][1:5];  // fC
    real  plan_delay[0:PLANNED-1][1:5];   // ns after R
    bit   plan_judged[0:PLANNED-1][1:5];
    int   window = 0;
    int   strobe_period[$];
    bit   strobe_judged[$];
    bit   strobe_want[$];
    logic dec_before_edge;
    int   valid_count[0:63];

    function automatic bit planned(input int p, input int w);
        return p < PLANNED && w >= 1 && w <= 5 && plan_judged[p][w];
    endfunction

    always @(negedge gsr) if (rst_n) window = (clock - 12) / pitch(active);

    always @(posedge latch) if (rst_n) begin
        strobe_period.push_back(period);
        strobe_judged.push_back(planned(period, window));
        strobe_want.push_back(planned(period, window) && plan_charge[period][window] > 3.0);
    end

    always @(negedge gsr) if (rst_n) begin
        int p, w;
        #1;
        p = period;
        w = window;
        if (planned(p, w)) #(plan_delay[p][w]) dut.inject(plan_charge[p][w]);
    end

    always @(negedge rst_n) begin
        strobe_period.delete();
        strobe_judged.delete();
        strobe_want.delete();
    end

    always @(negedge clk) if (rst_n) begin
        if (valid === 1'b1) begin
            int p;
            bit judged, want;
            if (strobe_period.size() == 0) begin
                check("valid_without_strobe", 1'b0, $sformatf("period %0d clock %0d", period, clock));
            end else begin
                p      = strobe_period.pop_front();
                judged = strobe_judged.pop_front();
                want   = strobe_want.pop_front();
                if (p < 64) valid_count[p]++;
                if (judged)
                    check(want ? "decision_above_threshold" : "decision_below_threshold", hit === want,
                          $sformatf("period %0d: hit %b, expected %b", p, hit, want));
            end
            check("hit_follows_dec", hit === dec_before_edge,
                  $sformatf("period %0d: hit %b, dec before the edge %b", period, hit, dec_before_edge));
            check("difference_sign", (dut.difference_mv > 0.0) == (hit === 1'b1),
                  $sformatf("period %0d: hit %b with V(Cs) - V(C2) = %0.2f mV", period, hit, dut.difference_mv));
            if (hit === 1'b1 && hit_count < 255) hit_count++;
        end
        dec_before_edge = dec;
    end

    // Register access, driven mid-clock and sampled on the next rising edge

    task automatic write_register(input int where, input int value);
        @(negedge clk);
        write_enable = 1'b1;
        address      = 3'(where);
        write_data   = 8'(value);
        @(negedge clk);
        write_enable = 1'b0;
        address      = 3'd0;
        write_data   = 8'd0;
    endtask

    task automatic read_register(input int where, output int value);
        @(negedge clk);
        address = 3'(where);
        #1 value = read_data;
        address = 3'd0;
    endtask

    function automatic int staged_field(input int where);
        case (where)
            0: return staged.windows;
            1: return staged.sample;
            2: return staged.cal_step;
            3: return staged.reset_len;
            4: return staged.cal_enable;
            5: return hit_count;
            default: return 0;
        endcase
    endfunction

    task automatic check_registers(input string name);
        int value;
        for (int where = 0; where < 8; where++) begin
            read_register(where, value);
            check(name, value == staged_field(where),
                  $sformatf("address %0d reads %0d, expected %0d", where, value, staged_field(where)));
        end
    endtask

    // A legal write, staged for the next period
    task automatic stage(input int where, input int value);
        settings_t next;
        next = staged;
        case (where)
            0: next.windows = value;
            1: next.sample = value;
            2: next.cal_step = value;
            3: next.reset_len = value;
            4: next.cal_enable = value;
            default: ;
        endcase
        if (!legal(next)) $fatal(1, "logic_tb: the write %0d to address %0d is not legal", value, where);
        write_register(where, value);
        check("legal_write_accepted", refused === 1'b0,
              $sformatf("%0d to address %0d refused", value, where));
        staged = next;
        if (where == 5) hit_count = 0;
    endtask

    task automatic refuse(input string name, input int where, input int value);
        write_register(where, value);
        check({"refused_", name}, refused === 1'b1,
              $sformatf("%0d to address %0d was not refused", value, where));
        check_registers({"unchanged_after_", name});
    endtask

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_period_clock(input int target_period, input int target_clock);
        while (!(period == target_period && clock == target_clock)) @(posedge clk);
    endtask

    task automatic plan(input int p, input int w, input real charge_fc, input real delay_us);
        plan_charge[p][w] = charge_fc;
        plan_delay[p][w]  = 1000.0 * delay_us;
        plan_judged[p][w] = 1'b1;
    endtask

    // Scenario

    initial begin
        int value;
        realtime start;

        dut.cal_step_v = 0.12;  // 3.0 fC with Ccal at 25 fF
        dut.leakage_na = 1.0;

        // Every event lies well above or below 3.0 fC and inside R to R + 3.0 us. Period 5 runs
        // without the calibration step, and the window of period 6 that the held clock
        // stretches is not judged.
        plan(1, 1, 6.0, 0.5);  plan(1, 2, 0.0, 1.0);  plan(1, 3, 9.0, 2.9);
        plan(1, 4, 1.0, 0.2);  plan(1, 5, 12.0, 1.5);
        plan(2, 1, 6.0, 0.1);  plan(2, 2, 0.0, 0.1);  plan(2, 3, 6.0, 2.5);
        plan(2, 4, 0.0, 2.5);  plan(2, 5, 6.0, 1.0);
        plan(3, 1, 1.0, 0.3);  plan(3, 2, 9.0, 2.0);  plan(3, 3, 0.0, 1.0);
        plan(4, 1, 0.0, 1.0);  plan(4, 2, 6.0, 0.2);  plan(4, 3, 1.0, 2.4);
        plan(6, 1, 6.0, 0.5);  plan(6, 3, 6.0, 0.5);
        plan(6, 4, 0.0, 0.5);  plan(6, 5, 9.0, 0.5);
        plan(7, 1, 0.0, 1.0);  plan(7, 2, 6.0, 1.0);  plan(7, 3, 1.0, 1.0);
        plan(8, 1, 6.0, 2.0);  plan(8, 2, 0.0, 2.0);  plan(8, 3, 9.0, 2.0);
        plan(8, 4, 1.0, 2.0);  plan(8, 5, 6.0, 2.0);

        // Power-up reset
        #230 rst_n = 1'b1;
        compare_phases = 1'b1;
        @(posedge mr or posedge clk);

        // Period 1: the sequence table, the reset values, and every illegal write
        fork
            check_sequence_table();
            begin
                wait_period_clock(1, 1);
                check_registers("reset_values");

                wait_period_clock(1, 150);
                refuse("windows_0", 0, 0);
                refuse("windows_6", 0, 6);
                refuse("sample_54", 1, 54);
                refuse("sample_121", 1, 121);
                refuse("cal_step_29_events_under_3us", 2, 29);
                refuse("cal_step_96", 2, 96);
                refuse("cal_step_too_close_to_sample", 2, 36);
                refuse("reset_len_17_first_release_under_2us", 3, 17);
                refuse("reset_len_101", 3, 101);
                refuse("period_over_500_clocks", 1, 62);
                refuse("control_2", 4, 2);
                refuse("hits_clear_nonzero", 5, 1);
                refuse("address_6", 6, 1);
                refuse("address_7", 7, 0);

                // a legal write lowers the flag, and the largest legal period is accepted
                stage(1, 61);
                check("refused_clears", refused === 1'b0, "refused stays high after a legal write");
                stage(1, 60);
            end
        join

        // Period 2: a write in the middle must not act before period 3
        wait_period_clock(2, 200);
        stage(0, 3);
        stage(1, 70);
        stage(2, 40);
        read_register(0, value);
        check("staged_read_back", value == 3, $sformatf("windows reads %0d after a write of 3", value));
        wait_period_clock(3, 5);
        check("mid_period_write", valid_count[2] == 5,
              $sformatf("period 2 gave %0d decisions, expected 5", valid_count[2]));

        // Period 3: 3 windows; longer sample and reset from period 4
        wait_period_clock(3, 100);
        stage(1, 80);
        stage(3, 30);

        // Period 4: calibration off from period 5
        wait_period_clock(4, 100);
        check("mid_period_write", valid_count[3] == 3,
              $sformatf("period 3 gave %0d decisions, expected 3", valid_count[3]));
        stage(4, 0);

        // Period 5: back to the reset values, in an order that keeps every step legal
        wait_period_clock(5, 100);
        refuse("windows_5_with_long_windows", 0, 5);
        stage(2, 30);
        stage(1, 60);
        stage(3, 18);
        stage(0, 5);
        stage(4, 1);

        // Period 6: the clock held for 2 us in data window 2, after R
        wait_period_clock(6, 12 + 2 * pitch(active) + 18 + 10);
        @(negedge clk);
        hold_clock = 1'b1;
        period_stretched = 1'b1;
        @(posedge clk);
        #1 held_phases = {mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch};
        #1500;
        check("clock_hold_quiet", clock_holding
              && held_phases == {mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch},
              "a phase moved while the clock was held");

        // Period 7: decisions right again; rst_n low in data window 3, with a write staged
        wait_period_clock(7, 100);
        stage(0, 2);
        wait_period_clock(7, 12 + 3 * pitch(active) + 18 + 20);
        #30;
        rst_n = 1'b0;
        start = $realtime;
        repeat (15) begin
            @(negedge clk);
            check("reset_hold_high", {mr, mr_ref, gsr, pre2, pres} === 5'b11111,
                  $sformatf("%0.0f ns into reset: mr %b mr_ref %b gsr %b pre2 %b pres %b",
                            $realtime - start, mr, mr_ref, gsr, pre2, pres));
            check("reset_hold_low", {cal, latch, valid} === 3'b000,
                  $sformatf("%0.0f ns into reset: cal %b latch %b valid %b",
                            $realtime - start, cal, latch, valid));
        end
        #20 rst_n = 1'b1;

        // Period 8: reset values again, and the hit counter
        wait_period_clock(8, 1);
        check_registers("reset_after_rst_n");
        wait_period_clock(9, 5);
        check("decisions_after_reset", valid_count[8] == 5,
              $sformatf("period 8 gave %0d decisions", valid_count[8]));
        read_register(5, value);
        check("hit_counter", value == hit_count && value == 3,
              $sformatf("reads %0d, testbench counted %0d", value, hit_count));
        stage(5, 0);
        read_register(5, value);
        check("hit_counter_clear", value == 0, $sformatf("reads %0d after a clear", value));

        // Every window a hit until the counter saturates (vcalh below vcall)
        dut.cal_step_v = -0.12;
        wait_period_clock(9 + 52, 5);
        read_register(5, value);
        check("hit_counter_saturates", value == 255 && hit_count == 255,
              $sformatf("reads %0d, testbench counted %0d", value, hit_count));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic_tb done");
        $finish;
    end

    // A run that hangs is a failure of the bench, not a pass
    initial begin
        #5ms;
        $display("logic_tb timed out");
        $fatal(1, "logic_tb: timed out");
    end

endmodule
