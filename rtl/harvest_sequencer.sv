// -----------------------------------------------------------------------------
// harvest_sequencer.sv : always-on sequencer of the entropy_array macro
// -----------------------------------------------------------------------------
// One harvest: start, wake, release, read ROWS rows, erase preparation, erase,
// discharge, done. After reset: erase and discharge before any request.
// Every output but sae and addr comes from a posedge register, so the macro's
// controls change once per clock edge and never glitch. addr is a negedge
// register; sae is a negedge register gated by wl_en, so it rises at the
// falling edge and falls with wl_en at the rising edge. The macro senses on sae
// only when sae_clocked is high, and otherwise times its own sense enable from
// wl_en.
// Parameters are counts of clock cycles.
// -----------------------------------------------------------------------------

module harvest_sequencer #(
    parameter int START_CYCLES     = 3,
    parameter int HOLD_CYCLES      = 15,
    // The latest cell decision at slow_cold came 98 ns before a release after
    // 55 cycles in one mismatch sample; 57 cycles keep 100 ns with 18 ns to spare.
    parameter int WAKE_CYCLES      = 57,
    parameter int RELEASE_CYCLES   = 4,
    parameter int ROWS             = 16,  // at most 16: addr is 4 bits
    parameter int ERASE_CYCLES     = 4,
    parameter int DISCHARGE_CYCLES = 16
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic [15:0] q,
    input  logic        test_clocked_sae,
    output logic [15:0] dout,
    output logic        dvalid,
    output logic        done,
    output logic        busy,
    output logic        sleep,
    output logic        hold,
    output logic        preset,
    output logic        stack_full,
    output logic        erase,
    output logic        blclamp,
    output logic        pre_n,
    output logic [3:0]  addr,
    output logic        wl_en,
    output logic        sae,
    output logic        sae_clocked
);

    typedef enum logic [3:0] {
        S_RESET,    // rst_n low: idle outputs with busy high
        S_RERASE,   // erase after reset, START_CYCLES + ERASE_CYCLES
        S_IDLE,
        S_START,
        S_WAKE,
        S_RELEASE,
        S_READ,     // two cycles a row: A (wl_en high), B (precharge)
        S_EPREP,    // erase preparation, one cycle
        S_ERASE,
        S_DISCH
    } state_t;

    // The longest phase sizes the cycle counter.
    localparam int RERASE_CYCLES = START_CYCLES + ERASE_CYCLES;
    localparam int MAX_1  = (RERASE_CYCLES > WAKE_CYCLES) ? RERASE_CYCLES : WAKE_CYCLES;
    localparam int MAX_2  = (MAX_1 > RELEASE_CYCLES) ? MAX_1 : RELEASE_CYCLES;
    localparam int MAX_3  = (MAX_2 > DISCHARGE_CYCLES) ? MAX_2 : DISCHARGE_CYCLES;
    localparam int MAXLEN = (MAX_3 > 2) ? MAX_3 : 2;
    localparam int CW     = $clog2(MAXLEN);
    localparam int RW     = (ROWS > 1) ? $clog2(ROWS) : 1;

    state_t          state, state_d;
    logic [CW-1:0]   cnt, cnt_d;        // cycle within the phase (READ: 0 = A, 1 = B)
    logic [RW-1:0]   row, row_d;        // row being read
    logic            after_reset;       // the running discharge follows a reset: no done
    logic            req_meta, req_sync, req_prev;
    logic            req_rise, last, capture, phase_b_d;
    int              len;
    logic            busy_d, sleep_d, hold_d, preset_d, stack_d, erase_d, clamp_d, pre_n_d, wl_d;
    logic [RW-1:0]   addr_ahead;
    logic            sae_q;

    // The clamp opens in release cycle 1 and the first precharge runs from cycle 2.
    if (RELEASE_CYCLES < 3) begin : g_release_check
        $error("harvest_sequencer: RELEASE_CYCLES must be 3 or more");
    end

    // ---- request synchroniser and edge detector -----------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {req_meta, req_sync, req_prev} <= 3'b000;
        else        {req_meta, req_sync, req_prev} <= {req, req_meta, req_sync};

    assign req_rise = req_sync & ~req_prev;

    // ---- phase length and next state ----------------------------------------
    always_comb begin
        case (state)
            S_RERASE:  len = RERASE_CYCLES;
            S_START:   len = START_CYCLES;
            S_WAKE:    len = WAKE_CYCLES;
            S_RELEASE: len = RELEASE_CYCLES;
            S_READ:    len = 2;
            S_ERASE:   len = ERASE_CYCLES;
            S_DISCH:   len = DISCHARGE_CYCLES;
            default:   len = 1;
        endcase
    end

    assign last    = (int'(cnt) == len - 1);
    assign capture = (state == S_READ) && !cnt[0];   // the edge ending phase A

    always_comb begin
        state_d = state;
        cnt_d   = last ? '0 : cnt + 1'b1;
        row_d   = row;
        case (state)
            S_RESET:   begin state_d = S_RERASE; cnt_d = '0; end
            S_IDLE:    begin cnt_d = '0; if (req_rise) state_d = S_START; end
            S_RERASE:  if (last) state_d = S_DISCH;
            S_START:   if (last) state_d = S_WAKE;
            S_WAKE:    if (last) state_d = S_RELEASE;
            S_RELEASE: if (last) state_d = S_READ;
            S_READ:    if (last) begin
                           if (int'(row) == ROWS - 1) begin row_d = '0; state_d = S_EPREP; end
                           else row_d = row + 1'b1;
                       end
            S_EPREP:   state_d = S_ERASE;
            S_ERASE:   if (last) state_d = S_DISCH;
            S_DISCH:   if (last) state_d = S_IDLE;
            default:   state_d = S_RERASE;
        endcase
    end

    // ---- outputs of the coming cycle, decoded from the next state ------------
    assign phase_b_d = cnt_d[0];

    // The bitlines stay clamped at VSS from the discharge through the wake, so no
    // leakage from them splits an unpowered cell. The clamp opens one edge after
    // STACK_FULL rises and precharge first runs one edge later, once the cells
    // have decided.
    always_comb begin
        {busy_d, sleep_d, hold_d, preset_d, stack_d, erase_d, clamp_d, pre_n_d, wl_d} = 9'b1000_0001_0;
        case (state_d)
            S_IDLE:    begin busy_d = 1'b0; sleep_d = 1'b1; hold_d = 1'b1; clamp_d = 1'b1; end
            S_START:   begin hold_d = 1'b1; preset_d = 1'b1; clamp_d = 1'b1; end
            S_WAKE:    begin hold_d = (int'(cnt_d) < HOLD_CYCLES); clamp_d = 1'b1; end
            S_RELEASE: begin stack_d = 1'b1; clamp_d = (cnt_d == '0); pre_n_d = (int'(cnt_d) < 2); end
            S_READ:    begin stack_d = 1'b1; pre_n_d = !phase_b_d; wl_d = !phase_b_d; end
            S_EPREP:   preset_d = 1'b1;
            S_ERASE:   begin hold_d = 1'b1; preset_d = 1'b1; erase_d = 1'b1; clamp_d = 1'b1; end
            // Erase and the bitline clamps stay on while VDDA collapses, and precharge
            // stays off, so the erased cells are held at VSS until the wordlines fall.
            S_DISCH:   begin sleep_d = 1'b1; hold_d = 1'b1; erase_d = 1'b1; clamp_d = 1'b1; end
            S_RERASE:  begin hold_d = 1'b1; preset_d = 1'b1; erase_d = 1'b1; clamp_d = 1'b1; end
            default:   begin sleep_d = 1'b1; hold_d = 1'b1; clamp_d = 1'b1; end   // S_RESET
        endcase
    end

    // ---- posedge registers ---------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= S_RESET;
            cnt         <= '0;
            row         <= '0;
            after_reset <= 1'b1;
            {busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, wl_en} <= 9'b1110_0011_0;
            done        <= 1'b0;
            dvalid      <= 1'b0;
            dout        <= '0;
            sae_clocked <= 1'b0;
        end else begin
            state       <= state_d;
            cnt         <= cnt_d;
            row         <= row_d;
            if (state == S_DISCH && last) after_reset <= 1'b0;
            {busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, wl_en}
                        <= {busy_d, sleep_d, hold_d, preset_d, stack_d, erase_d, clamp_d, pre_n_d, wl_d};
            done        <= (state == S_DISCH) && last && !after_reset;
            // q is gated by the always-on enable (low while sleep is high)
            dvalid      <= capture;
            dout        <= capture ? (q & {16{~sleep}}) : '0;
            // the read mode is taken only while idle, so a harvest never changes it
            if (state == S_IDLE) sae_clocked <= test_clocked_sae;
        end

    // ---- negedge registers: addr and the rising edge of sae ------------------
    // addr moves to the next row half a cycle after the capture edge.
    assign addr_ahead = (state == S_READ && cnt[0])
                        ? ((int'(row) == ROWS - 1) ? '0 : row + 1'b1) : row;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            addr  <= '0;
            sae_q <= 1'b0;
        end else begin
            addr  <= 4'(addr_ahead);
            sae_q <= wl_en;
        end

    assign sae = sae_q & wl_en;

endmodule
