// Phase sequencer for one Donqs channel.
// A master period starts with the integrator reset (mr), then runs one
// threshold window and DATA_WINDOWS data windows, each in a slot of SLOT
// clocks that begins with the gain-stage reset (gsr) and releases it at R.
// Every window samples exactly SAMPLE clocks after its release, so leakage
// and reset injection are the same on C2 and Cs. The decision of each data
// window is registered into hit, with valid high for one clock.

`timescale 1ns / 1ps

module sequencer #(
    parameter int SETUP        = 12,  // master period start to the first slot
    parameter int MR           = 10,  // integrator reset length
    parameter int MR_REF       = 8,   // vhold tied to vmid, released before S1 opens
    parameter int SLOT         = 65,  // window pitch
    parameter int LEAD         = 18,  // gsr length at the head of a slot, sets R
    parameter int SAMPLE       = 45,  // release to sample
    parameter int CAL          = 30,  // release to calibration step
    parameter int PRE_OPEN     = 2,   // precharge opens this long before R
    parameter int SWITCH_LEAD  = 1,   // sampling switches close this long before R
    parameter int DATA_WINDOWS = 6
) (
    input  logic clk,
    input  logic rst_n,
    input  logic dec,
    output logic mr,
    output logic mr_ref,
    output logic gsr,
    output logic cal,
    output logic pre2,
    output logic pres,
    output logic sthr,
    output logic ssig,
    output logic sdum,
    output logic latch,
    output logic hit,
    output logic valid
);

    localparam int SLOTS     = DATA_WINDOWS + 1;
    localparam int TIME_BITS = $clog2(SETUP + 1);
    localparam int POS_BITS  = $clog2(SLOT);
    localparam int SLOT_BITS = $clog2(SLOTS + 1);

    // Position in the master period
    logic                 in_setup;
    logic [TIME_BITS-1:0] setup_count;
    logic [POS_BITS-1:0]  position;
    logic [SLOT_BITS-1:0] slot;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_setup    <= 1'b1;
            setup_count <= '0;
            position    <= '0;
            slot        <= '0;
        end else if (in_setup) begin
            if (setup_count == TIME_BITS'(SETUP - 1)) begin
                in_setup    <= 1'b0;
                setup_count <= '0;
            end else begin
                setup_count <= setup_count + 1'b1;
            end
        end else if (position == POS_BITS'(SLOT - 1)) begin
            position <= '0;
            if (slot == SLOT_BITS'(SLOTS - 1)) begin
                slot     <= '0;
                in_setup <= 1'b1;
            end else begin
                slot <= slot + 1'b1;
            end
        end else begin
            position <= position + 1'b1;
        end
    end

    // Phase decode
    logic threshold_slot, data_slot, sampling;
    logic next_mr, next_mr_ref, next_gsr, next_cal, next_pre2, next_pres;
    logic next_sthr, next_ssig, next_sdum, next_latch;

    always_comb begin
        threshold_slot = !in_setup && slot == '0;
        data_slot      = !in_setup && slot != '0;
        sampling       = !in_setup
                       && position >= POS_BITS'(LEAD - SWITCH_LEAD)
                       && position <  POS_BITS'(LEAD + SAMPLE);

        next_mr     = in_setup && setup_count < TIME_BITS'(MR);
        next_mr_ref = in_setup && setup_count < TIME_BITS'(MR_REF);
        next_gsr    = in_setup || position < POS_BITS'(LEAD);
        next_pre2   = in_setup || (threshold_slot && position < POS_BITS'(LEAD - PRE_OPEN));
        next_pres   = in_setup || position < POS_BITS'(LEAD - PRE_OPEN);
        next_sthr   = threshold_slot && sampling;
        next_ssig   = sampling;
        next_sdum   = data_slot && sampling;
        next_latch  = data_slot && position == POS_BITS'(LEAD + SAMPLE + 1);
        next_cal    = data_slot || (threshold_slot && position >= POS_BITS'(LEAD + CAL));
    end

    // Registered phases, so that no decode glitch reaches a switch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {mr, mr_ref, gsr, pre2, pres} <= 5'b11111;
            {cal, sthr, ssig, sdum, latch} <= 5'b00000;
        end else begin
            mr     <= next_mr;
            mr_ref <= next_mr_ref;
            gsr    <= next_gsr;
            pre2   <= next_pre2;
            pres   <= next_pres;
            cal    <= next_cal;
            sthr   <= next_sthr;
            ssig   <= next_ssig;
            sdum   <= next_sdum;
            latch  <= next_latch;
        end
    end

    // Decision, read one clock after the strobe fell, while the SR latch holds it
    logic strobe_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            strobe_seen <= 1'b0;
            hit         <= 1'b0;
            valid       <= 1'b0;
        end else begin
            strobe_seen <= latch;
            valid       <= strobe_seen && !latch;
            if (strobe_seen && !latch) hit <= dec;
        end
    end

endmodule
