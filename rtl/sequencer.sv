// Phase sequencer for one Donqs channel, with its register interface.
// A master period starts with the integrator reset (mr), then runs one
// threshold window and a programmed number of data windows, each of which holds
// the gain stage in reset, releases it at R and samples exactly the same number
// of clocks after R, so leakage and reset injection are the same on C2 and Cs.
// Register writes are checked and go into a staging copy that is taken over only
// at the start of the next master period, and each data window's decision is
// registered into hit with valid high for one clock. rst_n is asserted at once
// and released through a two-flop synchroniser, so the first period starts on
// the third rising edge that sees rst_n high.

`timescale 1ns / 1ps

// Register map (clk is 9.9 to 10.1 MHz, one clock about 100 ns)
//
//   addr  name       reset  legal            write
//   0     windows    5      1 to 5           data windows per master period
//   1     sample     60     55 to 120        release to sample, clocks
//   2     cal_step   30     30 to 95         release to calibration step, clocks
//   3     reset_len  18     18 to 100        gain-stage reset before each release, clocks
//   4     control    1      0 or 1           bit 0 enables the calibration step
//   5     hits       0      write 0          clears the hit counter at once
//   6, 7  -          0      none             refused
//
// A write is refused (refused set, staged copy unchanged) when the whole byte is
// out of its range, or when together with the other staged registers it gives
// sample - cal_step below SETTLE (25 clocks) or a master period of
// 12 + (windows + 1) * (reset_len + sample + 2) clocks above MAX_PERIOD (495,
// which is 50.0 us at 9.9 MHz). refused stays high until the next accepted write,
// and a read returns the staged value. The reset values give 492 clocks.
// A write accepted on the rising edge at which mr rises, or earlier, acts from
// the master period that this edge starts; a later one acts from the next.
// The hit counter is a status that firmware reads and then clears, so its clear
// acts at once: a clear that waited for the period would drop the hits counted
// between the read and the period's end.
// reset_len starts at 18 because the first release must come at least 2.0 us
// after S1 opens (mr falls 10 clocks into the period, R is 12 + reset_len).
// cal_step starts at 30 because events are accepted from R to R + cal_step and
// must cover 0 to 3 us. SETTLE is the settling the calibration step needs at
// the 20 fC setting: at ff_hot, 2.5 us leaves 0.04 fC of event-time shift in
// the channel, and 2.0 us about 0.13 fC by the block step response, against
// 0.15 fC allowed.

module sequencer #(
    parameter int SETUP       = 12,  // master period start to the first slot
    parameter int MR          = 10,  // integrator reset length
    parameter int MR_REF      = 8,   // vhold tied to vmid, released before S1 opens
    parameter int PRE_OPEN    = 2,   // precharge opens this long before R
    parameter int SWITCH_LEAD = 1,   // sampling switches close this long before R
    parameter int MAX_PERIOD  = 495, // 50.0 us at the slowest clock, 9.9 MHz
    parameter int SETTLE      = 25,  // calibration step to sample, 2.5 us
    // simulation only: a delay on every clock gate's enable, for the reset test
    parameter real GATE_ENABLE_DELAY_NS = 0.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       write_enable,
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    output logic [7:0] read_data,
    output logic       refused,
    output logic       mr,
    output logic       mr_ref,
    output logic       gsr,
    output logic       cal,
    output logic       pre2,
    output logic       pres,
    output logic       sthr,
    output logic       ssig,
    output logic       sdum,
    output logic       latch,
    output logic       hit,
    output logic       valid
);

    localparam logic [2:0] ADDR_WINDOWS   = 3'd0;
    localparam logic [2:0] ADDR_SAMPLE    = 3'd1;
    localparam logic [2:0] ADDR_CAL_STEP  = 3'd2;
    localparam logic [2:0] ADDR_RESET_LEN = 3'd3;
    localparam logic [2:0] ADDR_CONTROL   = 3'd4;
    localparam logic [2:0] ADDR_HITS      = 3'd5;

    localparam logic [7:0] RESET_WINDOWS   = 8'd5;
    localparam logic [7:0] RESET_SAMPLE    = 8'd60;
    localparam logic [7:0] RESET_CAL_STEP  = 8'd30;
    localparam logic [7:0] RESET_RESET_LEN = 8'd18;

    // Reset synchroniser
    // Every flip-flop below takes reset_n, which is released just after the second rising
    // edge that sees rst_n high, so its release lands a clock away from the next edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Largest slot (reset_len + sample + 2) for each window count within MAX_PERIOD
    // A count outside 1 to 5 gets 0, which no slot meets.
    localparam int SLOT_BITS = 9;

    function automatic logic [8 * SLOT_BITS - 1:0] largest_slots();
        logic [8 * SLOT_BITS - 1:0] table_bits;
        table_bits = '0;
        for (int count = 1; count <= 5; count++)
            table_bits[count * SLOT_BITS +: SLOT_BITS] = SLOT_BITS'((MAX_PERIOD - SETUP) / (count + 1));
        return table_bits;
    endfunction

    localparam logic [8 * SLOT_BITS - 1:0] LARGEST_SLOT = largest_slots();

    // Staged and active registers
    logic [2:0] staged_windows, windows;
    logic [7:0] staged_sample, sample;
    logic [7:0] staged_cal_step, cal_step;
    logic [7:0] staged_reset_len, reset_len;
    logic       staged_cal_enable, cal_enable;
    logic [7:0] hits;

    // Write check: the candidate set is the staged set with the written field replaced
    logic [2:0]  try_windows;
    logic [7:0]  try_sample, try_cal_step, try_reset_len;
    logic        field_ok, timing_ok, write_ok;
    logic [8:0]  try_slot, slot_limit;
    logic [2:0]  written_windows;

    assign written_windows = write_data[2:0];

    always_comb begin
        try_windows   = staged_windows;
        try_sample    = staged_sample;
        try_cal_step  = staged_cal_step;
        try_reset_len = staged_reset_len;
        field_ok      = 1'b0;

        case (address)
            ADDR_WINDOWS: begin
                try_windows = written_windows;
                field_ok    = write_data >= 8'd1 && write_data <= 8'd5;
            end
            ADDR_SAMPLE: begin
                try_sample = write_data;
                field_ok   = write_data >= 8'd55 && write_data <= 8'd120;
            end
            ADDR_CAL_STEP: begin
                try_cal_step = write_data;
                field_ok     = write_data >= 8'd30 && write_data <= 8'd95;
            end
            ADDR_RESET_LEN: begin
                try_reset_len = write_data;
                field_ok      = write_data >= 8'd18 && write_data <= 8'd100;
            end
            ADDR_CONTROL: field_ok = write_data <= 8'd1;
            ADDR_HITS:    field_ok = write_data == 8'd0;
            default:      field_ok = 1'b0;
        endcase

        try_slot   = 9'(try_reset_len) + 9'(try_sample) + 9'd2;
        slot_limit = LARGEST_SLOT[try_windows * SLOT_BITS +: SLOT_BITS];
        timing_ok  = 9'(try_sample) >= 9'(try_cal_step) + 9'(SETTLE) && try_slot <= slot_limit;
        write_ok   = field_ok && timing_ok;
    end

    // Position in the master period; the setup reuses the window counter
    logic       in_setup, next_in_setup;
    logic [7:0] position, next_position;
    logic [2:0] slot, next_slot;
    logic       take;
    logic [7:0] last_position;

    assign last_position = reset_len + sample + 8'd1;

    always_comb begin
        next_in_setup = in_setup;
        next_slot     = slot;
        next_position = position + 8'd1;
        if (in_setup) begin
            if (position == 8'(SETUP - 1)) begin
                next_in_setup = 1'b0;
                next_position = '0;
            end
        end else if (position == last_position) begin
            next_position = '0;
            if (slot == windows) begin
                next_slot     = '0;
                next_in_setup = 1'b1;
            end else begin
                next_slot = slot + 3'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) position <= '0;
        else position <= next_position;
    end

    // The active copy is taken on the edge after mr rises, which no phase notices because
    // the registers are read only outside the setup, so a write on the edge at which mr
    // rises still acts in the period that edge starts.
    assign take = in_setup && position == 8'd1;

    // Register banks on gated clocks, because a flip-flop clocked every cycle costs about
    // 0.4 uW at 10 MHz and these change a few times a master period at most
    logic write_clk, take_clk, count_clk, edge_clk;
    logic count_enable, clear_hits, count_hit, edge_enable;

    sequencer_clock_gate #(GATE_ENABLE_DELAY_NS) write_gate (.clk, .enable(write_enable), .gated_clk(write_clk));
    sequencer_clock_gate #(GATE_ENABLE_DELAY_NS) take_gate  (.clk, .enable(take),         .gated_clk(take_clk));
    sequencer_clock_gate #(GATE_ENABLE_DELAY_NS) count_gate (.clk, .enable(count_enable), .gated_clk(count_clk));
    sequencer_clock_gate #(GATE_ENABLE_DELAY_NS) edge_gate  (.clk, .enable(edge_enable),  .gated_clk(edge_clk));

    // Staged copy and the refusal flag, on every write
    always_ff @(posedge write_clk or negedge reset_n) begin
        if (!reset_n) begin
            staged_windows    <= RESET_WINDOWS[2:0];
            staged_sample     <= RESET_SAMPLE;
            staged_cal_step   <= RESET_CAL_STEP;
            staged_reset_len  <= RESET_RESET_LEN;
            staged_cal_enable <= 1'b1;
            refused           <= 1'b0;
        end else begin
            refused <= !write_ok;
            if (write_ok) begin
                case (address)
                    ADDR_WINDOWS:   staged_windows    <= written_windows;
                    ADDR_SAMPLE:    staged_sample     <= write_data;
                    ADDR_CAL_STEP:  staged_cal_step   <= write_data;
                    ADDR_RESET_LEN: staged_reset_len  <= write_data;
                    ADDR_CONTROL:   staged_cal_enable <= write_data[0];
                    default:        ;
                endcase
            end
        end
    end

    // Active copy
    always_ff @(posedge take_clk or negedge reset_n) begin
        if (!reset_n) begin
            windows    <= RESET_WINDOWS[2:0];
            sample     <= RESET_SAMPLE;
            cal_step   <= RESET_CAL_STEP;
            reset_len  <= RESET_RESET_LEN;
            cal_enable <= 1'b1;
        end else begin
            windows    <= staged_windows;
            sample     <= staged_sample;
            cal_step   <= staged_cal_step;
            reset_len  <= staged_reset_len;
            cal_enable <= staged_cal_enable;
        end
    end

    // Register read, staged values
    always_comb begin
        case (address)
            ADDR_WINDOWS:   read_data = {5'd0, staged_windows};
            ADDR_SAMPLE:    read_data = staged_sample;
            ADDR_CAL_STEP:  read_data = staged_cal_step;
            ADDR_RESET_LEN: read_data = staged_reset_len;
            ADDR_CONTROL:   read_data = {7'd0, staged_cal_enable};
            ADDR_HITS:      read_data = hits;
            default:        read_data = 8'd0;
        endcase
    end

    // Phase decode
    logic threshold_slot, data_slot, sampling;
    logic next_mr, next_mr_ref, next_gsr, next_cal, next_pre2, next_pres;
    logic next_sthr, next_ssig, next_sdum, next_latch;

    always_comb begin
        threshold_slot = !in_setup && slot == '0;
        data_slot      = !in_setup && slot != '0;
        sampling       = !in_setup
                       && position >= reset_len - 8'(SWITCH_LEAD)
                       && position <  reset_len + sample;

        next_mr     = in_setup && position < 8'(MR);
        next_mr_ref = in_setup && position < 8'(MR_REF);
        next_gsr    = in_setup || position < reset_len;
        next_pre2   = in_setup || (threshold_slot && position < reset_len - 8'(PRE_OPEN));
        next_pres   = in_setup || position < reset_len - 8'(PRE_OPEN);
        next_sthr   = threshold_slot && sampling;
        next_ssig   = sampling;
        next_sdum   = data_slot && sampling;
        next_latch  = data_slot && position == last_position;
        next_cal    = cal_enable
                   && (data_slot || (threshold_slot && position >= reset_len + cal_step));
    end

    // Decision, read one clock after the strobe fell, while the SR latch holds it
    logic strobe_seen, decided, next_hit;

    assign decided  = strobe_seen && !latch;
    assign next_hit = decided ? dec : hit;

    // Phases, slot and decision change a few times a window, so they sit on a clock that is
    // gated by their own change. Every phase is registered, so no decode glitch reaches a switch.
    localparam int EDGE_BITS = 1 + 3 + 10 + 3;

    logic [EDGE_BITS-1:0] edge_state, next_edge_state;

    assign edge_state      = {in_setup, slot, mr, mr_ref, gsr, pre2, pres, cal, sthr, ssig, sdum, latch,
                              strobe_seen, valid, hit};
    assign next_edge_state = {next_in_setup, next_slot, next_mr, next_mr_ref, next_gsr, next_pre2,
                              next_pres, next_cal, next_sthr, next_ssig, next_sdum, next_latch,
                              latch, decided, next_hit};
    assign edge_enable     = next_edge_state != edge_state;

    always_ff @(posedge edge_clk or negedge reset_n) begin
        if (!reset_n) begin
            in_setup <= 1'b1;
            slot     <= '0;
            {mr, mr_ref, gsr, pre2, pres} <= 5'b11111;
            {cal, sthr, ssig, sdum, latch} <= 5'b00000;
            {strobe_seen, valid, hit} <= 3'b000;
        end else begin
            {in_setup, slot, mr, mr_ref, gsr, pre2, pres, cal, sthr, ssig, sdum, latch,
             strobe_seen, valid, hit} <= next_edge_state;
        end
    end

    // Hit counter, saturating; a clear keeps a hit decided in the same clock
    assign count_hit    = decided && dec;
    assign clear_hits   = write_enable && write_ok && address == ADDR_HITS;
    assign count_enable = clear_hits || (count_hit && hits != 8'hff);

    always_ff @(posedge count_clk or negedge reset_n) begin
        if (!reset_n) hits <= 8'd0;
        else if (clear_hits) hits <= {7'd0, count_hit};
        else hits <= hits + 8'd1;
    end

endmodule

// Clock gate: the kit's latch-and-AND cell in synthesis, its behaviour in simulation
module sequencer_clock_gate #(
    parameter real ENABLE_DELAY_NS = 0.0
) (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
    logic enable_late, enable_latched;

    assign #(ENABLE_DELAY_NS) enable_late = enable;

    always_latch if (!clk) enable_latched = enable_late;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
