// Self-checking testbench of the sequencer around the channel model

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS   = 100.0;
    localparam int  SETUP      = 12;
    localparam int  MAX_PERIOD = 495;
    localparam int  SETTLE     = 25;
    // rising edges with rst_n high up to and including the one that starts the first period
    localparam int  RELEASE_EDGES = 3;
    localparam int  PERIODS = 256;

    logic       clk = 1'b0, rst_n;  // unknown at power-up until the scenario asserts it
    logic       write_enable = 1'b0;
    logic [2:0] address = '0;
    logic [7:0] write_data = '0;
    logic [7:0] read_data;
    logic       refused, hit, valid;
    logic       mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, dec;

    donqs_channel dut (.*);

    // Failures, each reported once by name with its first case
    `include "checks.svh"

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

    // Register settings and the legality rule, written from the register map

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

    function automatic int pitch(input settings_t s);
        return s.reset_len + s.sample + 2;
    endfunction

    function automatic int period_clocks(input settings_t s);
        return SETUP + (s.windows + 1) * pitch(s);
    endfunction

    function automatic bit field_legal(input int where, input int value);
        case (where)
            0: return value >= 1 && value <= 5;
            1: return value >= 55 && value <= 120;
            2: return value >= 30 && value <= 95;
            3: return value >= 18 && value <= 100;
            4: return value <= 1;
            5: return value == 0;
            default: return 1'b0;
        endcase
    endfunction

    function automatic bit legal(input settings_t s);
        return s.sample - s.cal_step >= SETTLE && period_clocks(s) <= MAX_PERIOD;
    endfunction

    function automatic settings_t with_field(input settings_t s, input int where, input int value);
        case (where)
            0: s.windows = value;
            1: s.sample = value;
            2: s.cal_step = value;
            3: s.reset_len = value;
            4: s.cal_enable = value;
            default: ;
        endcase
        return s;
    endfunction

    // Expected phases: R of window w (0 is the threshold window) lies 12 + reset_len + w * pitch
    // clocks after the period starts, gsr is high for reset_len clocks before it, precharge opens
    // 2 clocks before R, the sampling switches close 1 clock before R and open at R + sample, the
    // strobe is one clock at R + sample + 1 and the calibration step comes at R + cal_step of
    // the threshold window. In reset every phase is as at clock 0.

    typedef struct packed {
        bit mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch;
    } phases_t;

    function automatic phases_t expected_phases(input int k, input settings_t s);
        phases_t p;
        int window, from_release;
        bit in_setup, sampling;

        in_setup     = k < SETUP;
        window       = in_setup ? 0 : (k - SETUP) / pitch(s);
        from_release = in_setup ? -s.reset_len : (k - SETUP) % pitch(s) - s.reset_len;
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

    // Register model, updated on every rising edge as the sequencer samples the port

    settings_t staged = reset_settings();
    settings_t active = reset_settings();
    settings_t finished = reset_settings();
    int        hit_count = 0;
    bit        expect_refused = 1'b0;
    int        release_edges = 0;     // rising edges that saw rst_n high since the last reset
    int        clock = -1;            // clocks since the period started, -1 in reset
    int        period = 0;            // master periods since the run started
    int        period_windows[PERIODS];
    bit        period_cut[PERIODS];
    bit        latch_due[2] = '{0, 0};
    bit        valid_due = 1'b0;
    bit        counting = 1'b0;       // the register checks are on
    int        accepted_writes = 0, refused_writes = 0;
    event      clock_counted;

    function automatic bit in_reset();
        return release_edges < RELEASE_EDGES;
    endfunction

    function automatic int model_read(input int where);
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

    function automatic void apply_write(input int where, input int value);
        settings_t next;
        next = with_field(staged, where, value);
        expect_refused = !(field_legal(where, value) && legal(next));
        if (expect_refused) begin
            refused_writes++;
            return;
        end
        accepted_writes++;
        staged = next;
        if (where == 5) hit_count = 0;
    endfunction

    // Master period on the design, from one rise of mr to the next, counted in clocks
    int edges_since_mr = 0;
    bit mr_counted = 1'b0;
    int longest_period[1:5] = '{0, 0, 0, 0, 0};

    function automatic void start_period();
        // the first period after a reset is measured from the edge that starts it
        if (clock < 0) begin
            edges_since_mr = 0;
            mr_counted = 1'b1;
        end
        finished = active;
        active = staged;
        clock = 0;
        if (period > 0 && period < PERIODS) period_windows[period] = finished.windows;
        period++;
    endfunction

    always @(posedge clk) begin
        phases_t now;

        // the port as it stood before this edge, in reset as well
        if (counting && rst_n !== 1'bx) begin
            check("register_read", read_data === 8'(model_read(address)),
                  $sformatf("period %0d clock %0d: address %0d reads %0d, expected %0d", period, clock,
                            address, read_data, model_read(address)));
            check("refused_flag", refused === expect_refused,
                  $sformatf("period %0d clock %0d: refused %b, expected %b", period, clock, refused,
                            expect_refused));
        end

        edges_since_mr++;
        if (rst_n === 1'b1) begin
            if (release_edges < RELEASE_EDGES) release_edges++;
            if (!in_reset()) begin
                if (write_enable) apply_write(address, write_data);
                if (clock < 0 || clock + 1 == period_clocks(active)) start_period();
                else clock++;
            end
            now          = expected_phases(clock, active);
            valid_due    = latch_due[1];
            latch_due[1] = latch_due[0];
            latch_due[0] = !in_reset() && now.latch;
        end
        -> clock_counted;
    end

    always @(negedge rst_n) begin
        if (period > 0 && period < PERIODS) period_cut[period] = 1'b1;
        release_edges = 0;
        clock = -1;
        staged = reset_settings();
        active = reset_settings();
        hit_count = 0;
        expect_refused = 1'b0;
        latch_due = '{0, 0};
        valid_due = 1'b0;
        mr_counted = 1'b0;
    end

    always @(posedge mr) begin
        if (mr_counted && rst_n === 1'b1 && !in_reset()) begin
            check("period_within_limit", edges_since_mr <= MAX_PERIOD,
                  $sformatf("period %0d ran %0d clocks", period - 1, edges_since_mr));
            check("master_period", edges_since_mr == period_clocks(finished),
                  $sformatf("period %0d ran %0d clocks, expected %0d", period - 1, edges_since_mr,
                            period_clocks(finished)));
            if (finished.windows >= 1 && finished.windows <= 5
                && edges_since_mr > longest_period[finished.windows])
                longest_period[finished.windows] = edges_since_mr;
        end
        edges_since_mr = 0;
    end

    // MAX_PERIOD + 1 clocks without a rise of mr is a hung or overlong period
    always @(negedge clk) if (mr_counted && rst_n === 1'b1)
        check("period_watchdog", edges_since_mr <= MAX_PERIOD,
              $sformatf("no rise of mr for %0d clocks after period %0d began", edges_since_mr, period));

    // Every output against its expected value, mid-clock, in reset and out of it

    bit      compare_phases = 1'b0;
    phases_t held_phases;
    logic    last_hit = 1'b0, last_valid = 1'b0;

    task automatic phase(input string name, input bit got, input bit want);
        string where;
        if (in_reset()) where = $sformatf("in reset after period %0d", period);
        else where = $sformatf("period %0d clock %0d", period, clock);
        check({"phase_", name}, got === want, $sformatf("%s: %b, expected %b", where, got, want));
    endtask

    always @(negedge clk) if (compare_phases && rst_n !== 1'bx) begin
        phases_t want;
        want = expected_phases(in_reset() ? 0 : clock, active);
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
        if (rst_n === 1'b0 || in_reset())
            check("reset_hit", hit === 1'b0, $sformatf("hit %b in reset", hit));
        else
            check("hit_changes_only_with_valid", hit === last_hit || (valid === 1'b1 && last_valid === 1'b0),
                  $sformatf("period %0d clock %0d: hit went %b to %b with valid %b", period, clock,
                            last_hit, hit, valid));
        last_hit = hit;
        last_valid = valid;
    end

    // Sequence table at the reset values, in time from the start of the period

    realtime gsr_rise_ns = 0.0;

    always @(posedge gsr) gsr_rise_ns = $realtime;

    task automatic edge_time(input string name, input realtime got, input realtime want);
        check({"sequence_", name}, got > want - 0.5 && got < want + 0.5,
              $sformatf("at %0.1f ns from the period start, expected %0.1f ns", got, want));
    endtask

    bit table_done = 1'b0;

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
        table_done = 1'b1;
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
    int   valid_count[PERIODS];
    bit   random_events = 1'b0;

    function automatic bit planned(input int p, input int w);
        return p < PLANNED && w >= 1 && w <= 5 && plan_judged[p][w];
    endfunction

    always @(negedge gsr) if (rst_n === 1'b1 && !in_reset()) window = (clock - SETUP) / pitch(active);

    always @(posedge latch) if (rst_n === 1'b1) begin
        strobe_period.push_back(period);
        strobe_judged.push_back(planned(period, window));
        strobe_want.push_back(planned(period, window) && plan_charge[period][window] > 3.0);
    end

    always @(negedge gsr) if (rst_n === 1'b1 && !in_reset()) begin
        int p, w;
        #1;
        p = period;
        w = window;
        if (planned(p, w)) begin
            #(plan_delay[p][w]) dut.inject(plan_charge[p][w]);
        end else if (random_events && $urandom_range(0, 2) == 0) begin
            #($urandom_range(100, 2500)) dut.inject($urandom_range(0, 90) / 10.0);
        end
    end

    always @(negedge rst_n) begin
        strobe_period.delete();
        strobe_judged.delete();
        strobe_want.delete();
    end

    always @(negedge clk) if (rst_n === 1'b1) begin
        if (valid === 1'b1) begin
            int p;
            bit judged, want;
            if (strobe_period.size() == 0) begin
                check("valid_without_strobe", 1'b0, $sformatf("period %0d clock %0d", period, clock));
            end else begin
                p      = strobe_period.pop_front();
                judged = strobe_judged.pop_front();
                want   = strobe_want.pop_front();
                if (p < PERIODS) valid_count[p]++;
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

    // Decisions of every whole period: the last one's valid comes early in the next period
    always @(clock_counted) if (!in_reset() && clock == 5 && period >= 2 && period - 1 < PERIODS
                                && !period_cut[period - 1])
        check("decisions_per_period", valid_count[period - 1] == period_windows[period - 1],
              $sformatf("period %0d gave %0d decisions, expected %0d", period - 1, valid_count[period - 1],
                        period_windows[period - 1]));

    // Register port: one access a clock from a queue, driven mid-clock and sampled on the next
    // rising edge. An idle port reads every address in turn, so each read is compared.

    bit access_write[$];
    int access_where[$];
    int access_value[$];
    int issued = 0;
    int requested = 0;
    int idle_address = 0;

    function automatic int request(input bit is_write, input int where, input int value);
        access_write.push_back(is_write);
        access_where.push_back(where);
        access_value.push_back(value);
        return ++requested;
    endfunction

    always @(negedge clk) begin
        if (access_write.size() > 0) begin
            write_enable = access_write.pop_front();
            address      = 3'(access_where.pop_front());
            write_data   = 8'(access_value.pop_front());
            issued++;
        end else begin
            write_enable = 1'b0;
            address      = 3'(idle_address);
            write_data   = 8'd0;
            idle_address = (idle_address + 1) % 8;
        end
    end

    task automatic write_register(input int where, input int value);
        int ticket;
        ticket = request(1'b1, where, value);
        wait (issued >= ticket);
        @(clock_counted);
        #1;
    endtask

    task automatic read_register(input int where, output int value, output logic refused_now);
        int ticket;
        ticket = request(1'b0, where, 0);
        wait (issued >= ticket);
        #1;
        value = read_data;
        refused_now = refused;
    endtask

    // A write the scenario means to be legal; the model must agree, or the scenario is wrong
    task automatic stage(input int where, input int value);
        write_register(where, value);
        if (expect_refused) $fatal(1, "logic_tb: the write %0d to address %0d is not legal", value, where);
        check("legal_write_accepted", refused === 1'b0, $sformatf("%0d to address %0d refused", value, where));
    endtask

    // An illegal write, then a read-back that must give the old value with refused high
    task automatic refuse(input string name, input int where, input int value);
        int   got;
        logic flag;
        write_register(where, value);
        if (!expect_refused) $fatal(1, "logic_tb: the write %0d to address %0d is legal", value, where);
        read_register(where, got, flag);
        check({"refused_", name}, flag === 1'b1 && got == model_read(where),
              $sformatf("%0d to address %0d: refused %b, reads %0d, expected %0d", value, where, flag, got,
                        model_read(where)));
    endtask

    task automatic wait_period_clock(input int target_period, input int target_clock);
        while (!(period == target_period && clock == target_clock && !in_reset())) @(clock_counted);
    endtask

    task automatic plan(input int p, input int w, input real charge_fc, input real delay_us);
        plan_charge[p][w] = charge_fc;
        plan_delay[p][w]  = 1000.0 * delay_us;
        plan_judged[p][w] = 1'b1;
    endtask

    // Constrained-random writes: mostly near each field's range, some whole bytes, some on the
    // clocks around the rise of mr

    integer seed = 1;

    function automatic int pick(input int low, input int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic int random_value(input int where);
        int low, high;
        case (where)
            0: begin low = 1; high = 5; end
            1: begin low = 55; high = 120; end
            2: begin low = 30; high = 95; end
            3: begin low = 18; high = 100; end
            4: begin low = 0; high = 1; end
            5: begin low = 0; high = 0; end
            default: return pick(0, 255);
        endcase
        case (pick(0, 5))
            0: return pick(0, 255);
            1: return pick(low < 3 ? 0 : low - 3, high + 3);
            default: return pick(low, high);
        endcase
    endfunction

    task automatic random_period();
        int p, length, at, next_at, where;
        p = period;
        length = period_clocks(active);
        at = clock - 1;
        repeat (pick(4, 10)) begin
            case (pick(0, 5))
                0: next_at = length - 1;
                1: next_at = length - 2;
                2: next_at = at + 1;
                default: next_at = at + pick(1, length / 5);
            endcase
            if (next_at <= at || next_at >= length) continue;
            at = next_at;
            wait_period_clock(p, at);
            where = pick(0, 7);
            void'(request(1'b1, where, random_value(where)));
        end
        while (period == p) @(clock_counted);
    endtask

    // Scenario

    initial begin
        int   value, accepted_before, refused_before;
        logic flag;

        dut.cal_step_v = 0.12;  // 3.0 fC with Ccal at 25 fF
        dut.leakage_na = 1.0;

        // Events lie well above or below 3.0 fC and inside R to R + 2.9 us. Period 7 runs without
        // the calibration step, and the window of period 9 that the held clock stretches is not
        // judged.
        plan(1, 1, 6.0, 0.5);  plan(1, 2, 0.0, 1.0);  plan(1, 3, 9.0, 2.9);
        plan(1, 4, 1.0, 0.2);  plan(1, 5, 12.0, 1.5);
        plan(2, 1, 6.0, 0.1);  plan(2, 2, 0.0, 0.1);  plan(2, 3, 6.0, 2.5);  plan(2, 4, 0.0, 2.5);
        plan(3, 1, 1.0, 0.3);  plan(3, 2, 9.0, 2.0);  plan(3, 3, 0.0, 1.0);
        plan(4, 1, 0.0, 1.0);  plan(4, 2, 6.0, 0.2);
        plan(5, 1, 6.0, 2.9);
        plan(6, 1, 0.0, 1.0);  plan(6, 2, 6.0, 1.0);  plan(6, 3, 1.0, 1.0);
        plan(6, 4, 9.0, 0.5);  plan(6, 5, 0.0, 2.0);
        plan(8, 1, 6.0, 2.0);  plan(8, 2, 0.0, 2.0);  plan(8, 3, 9.0, 2.0);
        plan(9, 1, 6.0, 0.5);  plan(9, 3, 6.0, 0.5);  plan(9, 4, 0.0, 0.5);  plan(9, 5, 9.0, 0.5);
        plan(10, 1, 0.0, 1.0); plan(10, 2, 6.0, 1.0);
        plan(11, 1, 6.0, 2.0); plan(11, 2, 0.0, 2.0); plan(11, 3, 9.0, 2.0);
        plan(11, 4, 1.0, 2.0); plan(11, 5, 6.0, 2.0);

        // Power-up: rst_n unknown, then asserted, then released mid-clock
        #10 rst_n = 1'b0;
        compare_phases = 1'b1;
        counting = 1'b1;
        #220 rst_n = 1'b1;

        // Period 1: the sequence table at the reset values, and every illegal write. A table that
        // waits for an edge which never comes is stopped early in period 2.
        wait_period_clock(1, 0);
        fork
            check_sequence_table();
        join_none

        wait_period_clock(1, 150);
        refuse("windows_0", 0, 0);
        refuse("windows_6", 0, 6);
        refuse("windows_9_low_bits_1", 0, 9);
        refuse("windows_14_low_bits_6", 0, 14);
        refuse("windows_0x86_low_bits_6", 0, 8'h86);
        refuse("sample_54", 1, 54);
        refuse("sample_121", 1, 121);
        refuse("cal_step_29_events_under_3us", 2, 29);
        refuse("cal_step_96", 2, 96);
        refuse("cal_step_too_close_to_sample", 2, 36);
        refuse("reset_len_17_first_release_under_2us", 3, 17);
        refuse("reset_len_101", 3, 101);
        refuse("period_498_clocks", 1, 61);
        refuse("control_2", 4, 2);
        refuse("control_3_low_bit_1", 4, 3);
        refuse("control_0x81_low_bit_1", 4, 8'h81);
        refuse("hits_clear_nonzero", 5, 1);
        refuse("hits_clear_0x80", 5, 8'h80);
        refuse("address_6", 6, 1);
        refuse("address_7", 7, 0);

        // a legal write lowers the flag; 4 windows at their largest slot from period 2
        stage(0, 4);
        stage(1, 76);
        refuse("period_497_clocks_at_4_windows", 1, 77);
        refuse("windows_5_with_4_windows_slot", 0, 5);

        wait_period_clock(2, 10);
        check("sequence_table_complete", table_done, "an edge of the sequence table never came");
        disable fork;

        // Period 2: 4 windows, 492 clocks; 3 windows at their largest slot from period 3, and
        // one clock more refused
        wait_period_clock(2, 100);
        stage(0, 3);
        stage(1, 100);
        refuse("period_496_clocks_max_plus_one", 1, 101);

        // Period 3: 3 windows, 492 clocks; 2 windows and exactly MAX_PERIOD from period 4
        wait_period_clock(3, 100);
        stage(0, 2);
        stage(1, 120);
        stage(3, 39);
        refuse("period_498_clocks_at_2_windows", 3, 40);

        // Period 4: 2 windows, 495 clocks; one window with the longest slot from period 5
        wait_period_clock(4, 100);
        stage(0, 1);
        stage(3, 100);
        stage(2, 95);
        refuse("windows_2_with_longest_slot", 0, 2);
        refuse("cal_step_96_with_sample_120", 2, 96);

        // Period 5: reset_len 100 and sample 120, 456 clocks; 5 windows with another split of
        // their 80-clock slot from period 6
        wait_period_clock(5, 100);
        refuse("sample_55_under_cal_step", 1, 55);
        stage(2, 30);
        stage(1, 55);
        stage(3, 23);
        stage(0, 5);

        // Period 6: 5 windows, sample 55; the reset values with calibration off from period 7
        wait_period_clock(6, 100);
        stage(3, 18);
        stage(1, 60);
        stage(4, 0);

        // Period 7: calibration off. A write on the period's last clock acts from period 8, and
        // one on the first clock after the rise of mr from period 9.
        wait_period_clock(7, 100);
        stage(4, 1);
        wait_period_clock(7, period_clocks(active) - 1);
        stage(0, 3);
        wait_period_clock(8, 0);
        stage(0, 5);

        // Period 9: the clock held for 2 us in data window 2, after R
        wait_period_clock(9, SETUP + 2 * pitch(active) + 18 + 10);
        @(negedge clk);
        hold_clock = 1'b1;
        @(posedge clk);
        #1 held_phases = {mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch};
        #1500;
        check("clock_hold_quiet", clock_holding
              && held_phases == {mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch},
              "a phase moved while the clock was held");

        // Period 10: rst_n low in data window 3, with a write staged
        wait_period_clock(10, 100);
        stage(0, 2);
        wait_period_clock(10, SETUP + 3 * pitch(active) + 18 + 20);
        #30;
        rst_n = 1'b0;
        repeat (15) @(negedge clk);
        #20 rst_n = 1'b1;

        // Period 11: reset values again, and the hit counter
        wait_period_clock(12, 5);
        read_register(5, value, flag);
        check("hit_counter", value == hit_count && value == 3,
              $sformatf("reads %0d, testbench counted %0d", value, hit_count));
        stage(5, 0);
        read_register(5, value, flag);
        check("hit_counter_clear", value == 0, $sformatf("reads %0d after a clear", value));

        // Every window a hit until the counter saturates (vcalh below vcall)
        dut.cal_step_v = -0.12;
        wait_period_clock(12 + 52, 5);
        read_register(5, value, flag);
        check("hit_counter_saturates", value == 255 && hit_count == 255,
              $sformatf("reads %0d, testbench counted %0d", value, hit_count));

        // Random writes and events, every phase checked against the model
        dut.cal_step_v = 0.12;
        random_events = 1'b1;
        accepted_before = accepted_writes;
        refused_before = refused_writes;
        repeat (24) random_period();
        $display("random writes: %0d accepted, %0d refused", accepted_writes - accepted_before,
                 refused_writes - refused_before);

        // Each window count at its largest legal period
        for (int w = 1; w <= 5; w++)
            check("largest_periods_run", longest_period[w] == (w == 1 ? 456 : w == 2 ? 495 : 492),
                  $sformatf("%0d windows: longest period %0d clocks", w, longest_period[w]));

        value = 0;
        for (int w = 1; w <= 5; w++) if (longest_period[w] > value) value = longest_period[w];
        $display("longest_period_clocks = %0d", value);
        $display("writes_accepted = %0d", accepted_writes);
        $display("writes_refused = %0d", refused_writes);
        $display("periods = %0d", period);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("logic_tb done");
        $finish;
    end

    // A run that hangs is a failure of the bench, not a pass
    initial begin
        #10ms;
        $display("logic_tb timed out");
        $fatal(1, "logic_tb: timed out");
    end

endmodule
