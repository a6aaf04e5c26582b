// Real-number model of one Donqs channel, driven by the sequencer itself.
// The sensor's charge and leakage pile up in the integrator until a master
// reset, the gain stage amplifies what the integrator gained since its last
// release, and C2, Cs and Cd sample its output under the sequencer's phases.
// The comparator decides on V(Cs) - V(C2) at the latch strobe.

`timescale 1ns / 1ps

module donqs_channel (
    input  logic       clk, rst_n,
    input  logic       write_enable,
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,
    output logic       refused,
    output logic       hit, valid,
    output logic       mr, mr_ref, gsr, cal, pre2, pres, sthr, ssig, sdum, latch, dec
);

    // Testbench settings
    real cal_step_v    = 0.0;  // vcalh - vcall
    real leakage_na    = 1.0;
    real noise_fc      = 0.0;  // rms, input-referred, added at each strobe (an estimate)
    integer noise_seed = 1;
    real difference_mv = 0.0;  // V(Cs) - V(C2) at the last strobe

    // Block parameters, each from its block run
    real integrator_gain_mv_per_fc;  // vint falls this much per fC held
    real integrator_tau_ns;
    real integrator_tail_fraction;   // part of a step that settles with the slow tail
    real integrator_tail_tau_ns;
    real integrator_reset_v;         // vint with S1 closed
    real integrator_low_v;
    real integrator_high_v;
    real gain8_gain;                 // C1 / Cfb, inverting
    real gain8_tau_ns;
    real gain8_reset_v;              // vamp with S2 closed
    real gain8_low_v;
    real gain8_high_v;
    real ccal_ff;                    // the reference the calibration charge is held against
    real cal_charge_ff;              // charge per volt of step that the switches deliver by the sample
    real vpre_v;
    real hold_droop_mv_per_us;       // drift of a held sampling capacitor, signed
    real comparator_offset_mv;       // sampled difference at the flip point
    real core_hold_gain;             // held V(Cs) - V(C2) per volt of sampled difference

    sequencer phases (
        .clk          (clk),
        .rst_n        (rst_n),
        .dec          (dec),
        .write_enable (write_enable),
        .address      (address),
        .write_data   (write_data),
        .read_data    (read_data),
        .refused      (refused),
        .mr           (mr),
        .mr_ref       (mr_ref),
        .gsr          (gsr),
        .cal          (cal),
        .pre2         (pre2),
        .pres         (pres),
        .sthr         (sthr),
        .ssig         (ssig),
        .sdum         (sdum),
        .latch        (latch),
        .hit          (hit),
        .valid        (valid)
    );

    // Parameters

    string parameter_name[$];
    real   parameter_value[$];

    function automatic real parse_number(input string name, input string text);
        real   value;
        string rest;
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "donqs_channel: parameter %s is not a number: '%s'", name, text);
        if (value != value)
            $fatal(1, "donqs_channel: parameter %s is not a number: '%s'", name, text);
        return value;
    endfunction

    task automatic read_parameter_file(input string path);
        integer fd, count;
        string  line, name, text, extra;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "donqs_channel: cannot open parameter file %s", path);
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            count = $sscanf(line, "%s = %s %s", name, text, extra);
            if (count <= 0 || name.substr(0, 0) == "#") continue;
            if (count != 2) $fatal(1, "donqs_channel: unreadable line in %s: %s", path, line);
            parameter_name.push_back(name);
            parameter_value.push_back(parse_number(name, text));
        end
        $fclose(fd);
    endtask

    function automatic real required(input string name);
        string text;
        if ($value$plusargs({name, "=%s"}, text)) return parse_number(name, text);
        for (int k = parameter_name.size() - 1; k >= 0; k--)
            if (parameter_name[k] == name) return parameter_value[k];
        $fatal(1, "donqs_channel: parameter %s is not given", name);
        return 0.0;
    endfunction

    function automatic void positive(input string name, input real value);
        if (!(value > 0.0)) $fatal(1, "donqs_channel: parameter %s must be positive, got %g", name, value);
    endfunction

    initial begin
        string path;
        if ($value$plusargs("model_parameters=%s", path)) read_parameter_file(path);

        integrator_gain_mv_per_fc = required("integrator_gain_mv_per_fc");
        integrator_tau_ns         = required("integrator_tau_ns");
        integrator_tail_fraction  = required("integrator_tail_fraction");
        integrator_tail_tau_ns    = required("integrator_tail_tau_ns");
        integrator_reset_v        = required("integrator_reset_v");
        integrator_low_v          = required("integrator_low_v");
        integrator_high_v         = required("integrator_high_v");
        gain8_gain                = required("gain8_gain");
        gain8_tau_ns              = required("gain8_tau_ns");
        gain8_reset_v             = required("gain8_reset_v");
        gain8_low_v               = required("gain8_low_v");
        gain8_high_v              = required("gain8_high_v");
        ccal_ff                   = required("ccal_ff");
        cal_charge_ff             = required("cal_charge_ff");
        vpre_v                    = required("vpre_v");
        hold_droop_mv_per_us      = required("hold_droop_mv_per_us");
        comparator_offset_mv      = required("comparator_offset_mv");
        core_hold_gain            = required("core_hold_gain");

        positive("integrator_gain_mv_per_fc", integrator_gain_mv_per_fc);
        positive("integrator_tau_ns", integrator_tau_ns);
        positive("integrator_tail_tau_ns", integrator_tail_tau_ns);
        positive("gain8_gain", gain8_gain);
        positive("gain8_tau_ns", gain8_tau_ns);
        positive("ccal_ff", ccal_ff);
        positive("cal_charge_ff", cal_charge_ff);
        positive("core_hold_gain", core_hold_gain);
        if (integrator_tail_fraction < 0.0 || integrator_tail_fraction > 1.0)
            $fatal(1, "donqs_channel: integrator_tail_fraction %g is outside 0 to 1", integrator_tail_fraction);
        if (!(integrator_low_v < integrator_high_v) || !(gain8_low_v < gain8_high_v))
            $fatal(1, "donqs_channel: an output range is empty");
    end

    // Analog state

    localparam real STEP_NS = 10.0;

    real held_fc     = 0.0;  // charge on Cf since the last master reset
    real vint_fast   = 0.0;  // vint = integrator_reset_v - fast - tail
    real vint_tail   = 0.0;
    real vint        = 0.0;
    real vint_release = 0.0; // vint when S2 opened, held on C1
    real vamp        = 0.0;
    real v_c2        = 0.0;
    real v_cs        = 0.0;
    real v_cd        = 0.0;
    real last_ns     = 0.0;
    logic ready = 1'b0;

    // phases as the analog state last saw them
    logic mr_on = 1'b1, gsr_on = 1'b1, pre2_on = 1'b1, pres_on = 1'b1;
    logic sthr_on = 1'b0, ssig_on = 1'b0, sdum_on = 1'b0;

    function real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function real approach(input real value, input real target, input real dt_ns, input real tau_ns);
        return target + (value - target) * $exp(-dt_ns / tau_ns);
    endfunction

    // Integrate from last_ns to now with the phases held as they were
    task advance();
        real now_ns, dt, moved_mv, target, vint_before;
        now_ns = $realtime;
        while (now_ns - last_ns > 1e-9) begin
            dt = now_ns - last_ns > STEP_NS ? STEP_NS : now_ns - last_ns;
            last_ns += dt;

            // integrator: S1 clears Cf, otherwise the leakage piles up
            if (mr_on) held_fc = 0.0;
            else held_fc += leakage_na * dt * 1e-3;

            moved_mv    = integrator_gain_mv_per_fc * held_fc;
            vint_before = vint;
            vint_fast = approach(vint_fast, (1.0 - integrator_tail_fraction) * moved_mv, dt, integrator_tau_ns);
            vint_tail = approach(vint_tail, integrator_tail_fraction * moved_mv, dt, integrator_tail_tau_ns);
            vint      = clip(integrator_reset_v - 1e-3 * (vint_fast + vint_tail), integrator_low_v, integrator_high_v);

            // gain stage: S2 holds vamp at its reset level and C1 follows vint
            // The step's mean vint drives it, which keeps the two poles from lagging by half a step.
            if (gsr_on) begin
                vint_release = vint;
                target = gain8_reset_v;
            end else begin
                target = clip(gain8_reset_v + gain8_gain * (vint_release - 0.5 * (vint + vint_before)),
                              gain8_low_v, gain8_high_v);
            end
            vamp = approach(vamp, target, dt, gain8_tau_ns);

            // sampling capacitors
            v_c2 = pre2_on ? vpre_v : (sthr_on ? vamp : v_c2 + hold_droop_mv_per_us * dt * 1e-6);
            v_cs = pres_on ? vpre_v : (ssig_on ? vamp : v_cs + hold_droop_mv_per_us * dt * 1e-6);
            v_cd = pres_on ? vpre_v : (sdum_on ? vamp : v_cd + hold_droop_mv_per_us * dt * 1e-6);
        end
    endtask

    initial begin
        #0;
        vint = integrator_reset_v;
        vint_release = vint;
        vamp = gain8_reset_v;
        v_c2 = vpre_v;
        v_cs = vpre_v;
        v_cd = vpre_v;
        last_ns = $realtime;
        ready = 1'b1;
    end

    always #(STEP_NS) if (ready) advance();

    // Phase changes: catch up first, then take the new switch states
    always @(mr, gsr, pre2, pres, sthr, ssig, sdum) if (ready) begin
        advance();
        // an unknown phase counts as the reset state
        mr_on   = mr !== 1'b0;
        gsr_on  = gsr !== 1'b0;
        pre2_on = pre2 !== 1'b0;
        pres_on = pres !== 1'b0;
        sthr_on = sthr === 1'b1;
        ssig_on = ssig === 1'b1;
        sdum_on = sdum === 1'b1;
    end

    // Calibration: Ccal's bottom plate moves from vcall to vcalh when cal rises, and back
    always @(posedge cal) if (ready) begin
        advance();
        held_fc += cal_charge_ff * cal_step_v;
    end

    always @(negedge cal) if (ready) begin
        advance();
        held_fc -= cal_charge_ff * cal_step_v;
    end

    // Comparator, strobed by latch; the SR latch holds dec until the next strobe
    // The preamplifier's gates couple part of each Cs step into the floating C2, so the held
    // difference is core_hold_gain of the sampled one; the decision is the same either way.
    // dec settles a few ns after the strobe rises, as the SR latch's does, so the sequencer
    // sees it change between clock edges.
    localparam real DECISION_NS = 5.0;

    always @(posedge latch or negedge rst_n) begin
        if (!rst_n) begin
            dec <= 1'b0;
        end else if (ready) begin
            real noise_mv;
            advance();
            noise_mv = 0.0;
            if (noise_fc > 0.0)
                noise_mv = noise_fc * integrator_gain_mv_per_fc * gain8_gain
                         * $dist_normal(noise_seed, 0, 1000000) * 1e-6;
            difference_mv = core_hold_gain * (1e3 * (v_cs - v_c2) + noise_mv);
            dec <= #(DECISION_NS) difference_mv > core_hold_gain * comparator_offset_mv;
        end
    end

    // A packet into the sensor, now
    task inject(input real charge_fc);
        if (ready) advance();
        held_fc += charge_fc;
    endtask

endmodule
