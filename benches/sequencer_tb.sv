// -----------------------------------------------------------------------------
// sequencer_tb.sv : self-checking bench of the sequencer and macro model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    // ---- sequence table at 100 MHz ------------------------------------------
    localparam int START_CYCLES     = 3;
    localparam int HOLD_CYCLES      = 15;
    localparam int WAKE_CYCLES      = 57;
    localparam int RELEASE_CYCLES   = 4;
    localparam int ROWS             = 16;
    localparam int PREP_CYCLES      = 1;
    localparam int ERASE_CYCLES     = 4;
    localparam int DISCHARGE_CYCLES = 16;
    // The reset erase lasts START_CYCLES + ERASE_CYCLES in the RTL.
    localparam int RERASE_CYCLES    = START_CYCLES + ERASE_CYCLES;

    localparam int WAKE_AT      = START_CYCLES;
    localparam int RELEASE_AT   = WAKE_AT + WAKE_CYCLES;
    localparam int READ_AT      = RELEASE_AT + RELEASE_CYCLES;
    localparam int PREP_AT      = READ_AT + 2 * ROWS;
    localparam int ERASE_AT     = PREP_AT + PREP_CYCLES;
    localparam int DISCHARGE_AT = ERASE_AT + ERASE_CYCLES;
    localparam int DONE_AT      = DISCHARGE_AT + DISCHARGE_CYCLES;

    // release cycles in which the bitline clamp and the precharge change
    localparam int CLAMP_OPEN_AT      = 1;
    localparam int FIRST_PRECHARGE_AT = 2;

    localparam int SYNC_EDGES      = 3;        // REQ rise to the accepting edge
    localparam int IDLE_LIMIT      = 400;      // cycles to wait for an idle sequencer
    localparam int WATCHDOG_CYCLES = 40000;

    typedef struct packed {
        logic       busy;
        logic       sleep;
        logic       hold;
        logic       preset;
        logic       stack_full;
        logic       erase;
        logic       blclamp;
        logic       pre_n;
        logic       wl_en;
        logic       sae;
        logic       dvalid;
        logic       done;
        logic [3:0] addr;
    } controls_t;

    // busy sleep hold preset stack_full erase blclamp pre_n wl_en sae dvalid done addr
    localparam controls_t IDLE  = {1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0};
    localparam controls_t RESET = {1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0};
    localparam controls_t RUN   = {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 4'd0};

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0;
    logic [15:0] q, dout;
    logic [3:0]  addr;
    logic        dvalid, done, busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, wl_en, sae, sae_clocked;
    logic        test_clocked_sae = 1'b0;
    bit          clocked_mode     = 1'b0;     // the read mode every check expects
    controls_t   observed;

    int failures      = 0;
    int checks        = 0;
    int dvalid_pulses = 0;
    int done_pulses   = 0;

    always #5 clk = ~clk;

    // every port of the sequencer meets a signal of its own name
    harvest_sequencer u_seq (.*);

    entropy_array_model u_macro (
        .SLEEP       (sleep),
        .HOLD        (hold),
        .PRESET      (preset),
        .STACK_FULL  (stack_full),
        .ERASE       (erase),
        .BLCLAMP     (blclamp),
        .PRE_N       (pre_n),
        .A           (addr),
        .WL_EN       (wl_en),
        .SAE         (sae),
        .SAE_CLOCKED (sae_clocked),
        .Q           (q)
    );

    assign observed = {busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, wl_en, sae, dvalid, done, addr};

    // each pulse lasts a whole cycle, so it is counted once at the falling edge
    always @(negedge clk) begin
        if (dvalid === 1'b1) dvalid_pulses++;
        if (done === 1'b1)   done_pulses++;
    end

    // ---- clock edge of every output change ----------------------------------
    // ADDR and the rise of SAE come from falling-edge flops, the rest from
    // rising-edge ones; a reset may change them at any time.
    real rise_time = -1.0, fall_time = -1.0;

    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) fall_time = $realtime;

    always @(busy or sleep or hold or preset or stack_full or erase or blclamp or pre_n or wl_en or dvalid or done or dout
             or sae_clocked)
        if (rst_n === 1'b1 && $realtime != rise_time) fail("an output of a rising-edge flop changed off the rising edge");

    always @(addr)
        if (rst_n === 1'b1 && $realtime != fall_time) fail("ADDR changed off the falling edge");

    always @(posedge sae)
        if (rst_n === 1'b1 && $realtime != fall_time) fail("SAE rose off the falling edge");

    always @(negedge sae)
        if (rst_n === 1'b1 && $realtime != rise_time) fail("SAE fell off the rising edge");

    // the read mode is taken in idle only
    always @(sae_clocked)
        if (rst_n === 1'b1 && busy === 1'b1) fail("SAE_CLOCKED changed during a harvest");

    // ---- bitline clamp against precharge ------------------------------------
    // Both on would short VDDA to VSS through every column. Checked 1 ps after
    // each change, once both registers have taken their new values.
    wire clamp_overlap = (blclamp === 1'b1) && (pre_n === 1'b0);

    always @(posedge clamp_overlap) begin
        #0.001;
        if (clamp_overlap) fail("BLCLAMP high with PRE_N low");
    end

    // ---- reporting ----------------------------------------------------------
    task automatic fail(string what);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    function automatic string differences(controls_t expected, controls_t got);
        string text = "";
        if (got.busy       !== expected.busy)       text = {text, $sformatf(" busy %b (got %b)", expected.busy, got.busy)};
        if (got.sleep      !== expected.sleep)      text = {text, $sformatf(" sleep %b (got %b)", expected.sleep, got.sleep)};
        if (got.hold       !== expected.hold)       text = {text, $sformatf(" hold %b (got %b)", expected.hold, got.hold)};
        if (got.preset     !== expected.preset)     text = {text, $sformatf(" preset %b (got %b)", expected.preset, got.preset)};
        if (got.stack_full !== expected.stack_full) text = {text, $sformatf(" stack_full %b (got %b)", expected.stack_full, got.stack_full)};
        if (got.erase      !== expected.erase)      text = {text, $sformatf(" erase %b (got %b)", expected.erase, got.erase)};
        if (got.blclamp    !== expected.blclamp)    text = {text, $sformatf(" blclamp %b (got %b)", expected.blclamp, got.blclamp)};
        if (got.pre_n      !== expected.pre_n)      text = {text, $sformatf(" pre_n %b (got %b)", expected.pre_n, got.pre_n)};
        if (got.wl_en      !== expected.wl_en)      text = {text, $sformatf(" wl_en %b (got %b)", expected.wl_en, got.wl_en)};
        if (got.sae        !== expected.sae)        text = {text, $sformatf(" sae %b (got %b)", expected.sae, got.sae)};
        if (got.dvalid     !== expected.dvalid)     text = {text, $sformatf(" dvalid %b (got %b)", expected.dvalid, got.dvalid)};
        if (got.done       !== expected.done)       text = {text, $sformatf(" done %b (got %b)", expected.done, got.done)};
        if (got.addr       !== expected.addr)       text = {text, $sformatf(" addr %0d (got %b)", expected.addr, got.addr)};
        return text;
    endfunction

    // ---- expected outputs ---------------------------------------------------
    // cycle k after the accepting edge, early (first half) or late (second half)
    function automatic controls_t harvest_expected(int k, bit late);
        controls_t expected = RUN;
        int        step, row;
        if (k < WAKE_AT) begin
            expected.preset  = 1'b1;
            expected.hold    = 1'b1;
            expected.blclamp = 1'b1;
        end else if (k < RELEASE_AT) begin
            expected.hold    = (k - WAKE_AT < HOLD_CYCLES);
            expected.blclamp = 1'b1;
        end else if (k < READ_AT) begin
            expected.stack_full = 1'b1;
            expected.blclamp    = (k - RELEASE_AT < CLAMP_OPEN_AT);
            expected.pre_n      = (k - RELEASE_AT < FIRST_PRECHARGE_AT);
        end else if (k < PREP_AT) begin
            step = k - READ_AT;
            row  = step / 2;
            expected.stack_full = 1'b1;
            expected.addr       = 4'(row);
            if (step % 2 == 0) begin
                expected.wl_en = 1'b1;
                expected.sae   = late;
            end else begin
                expected.pre_n  = 1'b0;
                expected.dvalid = 1'b1;
                if (late) expected.addr = (row == ROWS - 1) ? 4'd0 : 4'(row + 1);
            end
        end else if (k < ERASE_AT) begin
            expected.preset = 1'b1;
        end else if (k < DISCHARGE_AT) begin
            expected.hold    = 1'b1;
            expected.preset  = 1'b1;
            expected.erase   = 1'b1;
            expected.blclamp = 1'b1;
        end else if (k < DONE_AT) begin
            expected.sleep   = 1'b1;
            expected.hold    = 1'b1;
            expected.erase   = 1'b1;
            expected.blclamp = 1'b1;
        end else begin
            expected      = IDLE;
            expected.done = (k == DONE_AT);
        end
        return expected;
    endfunction

    function automatic string harvest_label(int k);
        if (k < WAKE_AT)      return $sformatf("start[%0d]", k);
        if (k < RELEASE_AT)   return $sformatf("wake[%0d]", k - WAKE_AT);
        if (k < READ_AT)      return $sformatf("release[%0d]", k - RELEASE_AT);
        if (k < PREP_AT)      return $sformatf("row%0d.%s", (k - READ_AT) / 2, ((k - READ_AT) % 2 == 0) ? "A" : "B");
        if (k < ERASE_AT)     return "erase preparation";
        if (k < DISCHARGE_AT) return $sformatf("erase[%0d]", k - ERASE_AT);
        if (k < DONE_AT)      return $sformatf("discharge[%0d]", k - DISCHARGE_AT);
        if (k == DONE_AT)     return "done";
        return $sformatf("idle[%0d]", k - DONE_AT - 1);
    endfunction

    function automatic controls_t reset_expected(int k);
        controls_t expected = RUN;
        if (k < RERASE_CYCLES) begin
            expected.hold    = 1'b1;
            expected.preset  = 1'b1;
            expected.erase   = 1'b1;
            expected.blclamp = 1'b1;
        end else if (k < RERASE_CYCLES + DISCHARGE_CYCLES) begin
            expected.sleep   = 1'b1;
            expected.hold    = 1'b1;
            expected.erase   = 1'b1;
            expected.blclamp = 1'b1;
        end else begin
            expected = IDLE;   // no done after a reset
        end
        return expected;
    endfunction

    // ---- checks -------------------------------------------------------------
    // outputs now; row >= 0 expects that row's word on DOUT, else DOUT 0
    task automatic compare(string what, controls_t expected, int row, inout bit ok);
        string text;
        if (!ok) return;
        checks++;
        text = differences(expected, observed);
        if (sae_clocked !== clocked_mode)
            text = {text, $sformatf(" sae_clocked %b (got %b)", clocked_mode, sae_clocked)};
        if (row >= 0) begin
            if ($isunknown(dout) || dout !== u_macro.cell_word[row] || u_macro.decided[row] !== 16'hFFFF)
                text = {text, $sformatf(" dout %h, the model's row %0d (got %h, decided %h)",
                                        u_macro.cell_word[row], row, dout, u_macro.decided[row])};
        end else if (dout !== 16'h0000) begin
            text = {text, $sformatf(" dout 0000 (got %h)", dout)};
        end
        if (text != "") begin
            fail({what, ": expected", text});
            ok = 1'b0;
        end
    endtask

    // both halves of the coming cycle
    task automatic check_cycle(string what, controls_t early, controls_t late, int row, inout bit ok);
        @(posedge clk);
        #2.5 compare({what, " early"}, early, row, ok);
        #5   compare({what, " late"}, late, row, ok);
    endtask

    // REQ rises mid-cycle; the third rising edge after it accepts the request
    task automatic request(string what, inout bit ok);
        @(posedge clk);
        #3.3 req = 1'b1;
        #1   compare({what, ", synchroniser[0]"}, IDLE, -1, ok);
        check_cycle({what, ", synchroniser[1]"}, IDLE, IDLE, -1, ok);
        check_cycle({what, ", synchroniser[2]"}, IDLE, IDLE, -1, ok);
    endtask

    // the cycles of a harvest from cycle first up to (not including) cycle stop
    task automatic check_harvest_span(string what, int first, int stop, inout bit ok);
        int row;
        for (int k = first; k < stop && ok; k++) begin
            row = (k >= READ_AT && k < PREP_AT && (k - READ_AT) % 2 == 1) ? (k - READ_AT) / 2 : -1;
            check_cycle({what, ", ", harvest_label(k)}, harvest_expected(k, 1'b0), harvest_expected(k, 1'b1), row, ok);
        end
    endtask

    task automatic check_harvest(string what, int stop, inout bit ok);
        dvalid_pulses = 0;
        done_pulses   = 0;
        check_harvest_span(what, 0, stop, ok);
    endtask

    // DVALID and DONE counts and the erased model after a whole harvest
    task automatic check_ending(string what, inout bit ok);
        if (!ok) return;
        if (dvalid_pulses != ROWS) fail($sformatf("%s: DVALID %0d times, expected %0d", what, dvalid_pulses, ROWS));
        if (done_pulses != 1)      fail($sformatf("%s: DONE %0d times, expected once", what, done_pulses));
        check_erased(what);
        ok = (dvalid_pulses == ROWS && done_pulses == 1);
    endtask

    task automatic whole_harvest(string what, output bit ok);
        ok = 1'b1;
        request(what, ok);
        if (!ok) return;
        check_harvest(what, DONE_AT + 2, ok);
        check_ending(what, ok);
    endtask

    task automatic check_erased(string what);
        for (int r = 0; r < ROWS; r++)
            if (u_macro.decided[r] !== 16'h0000) begin
                fail($sformatf("%s: row %0d of the model not erased (decided %h)", what, r, u_macro.decided[r]));
                return;
            end
    endtask

    // idle outputs for a number of cycles, whatever REQ does
    task automatic check_idle(string what, int cycles);
        bit ok = 1'b1;
        for (int k = 0; k < cycles && ok; k++)
            check_cycle($sformatf("%s, idle[%0d]", what, k), IDLE, IDLE, -1, ok);
    endtask

    function automatic string reset_label(int k);
        if (k < RERASE_CYCLES) return $sformatf("reset erase[%0d]", k);
        k -= RERASE_CYCLES;
        if (k < DISCHARGE_CYCLES) return $sformatf("reset discharge[%0d]", k);
        return $sformatf("idle[%0d]", k - DISCHARGE_CYCLES);
    endfunction

    // the cycles after a reset up to (not including) cycle stop
    task automatic check_reset_cycles(string what, int stop, inout bit ok);
        for (int k = 0; k < stop && ok; k++)
            check_cycle({what, ", ", reset_label(k)}, reset_expected(k), reset_expected(k), -1, ok);
    endtask

    // from rst_n rising: reset outputs up to the next edge, erase, discharge, idle
    task automatic check_reset_sequence(string what, output bit ok);
        ok = 1'b1;
        dvalid_pulses = 0;
        done_pulses   = 0;
        #0.5 compare({what, ", released"}, RESET, -1, ok);
        check_reset_cycles(what, RERASE_CYCLES + DISCHARGE_CYCLES + 3, ok);
        if (!ok) return;
        if (done_pulses != 0)   fail($sformatf("%s: DONE after a reset", what));
        if (dvalid_pulses != 0) fail($sformatf("%s: DVALID after a reset", what));
        check_erased(what);
        ok = (done_pulses == 0 && dvalid_pulses == 0);
    endtask

    // asynchronous reset in the present cycle, held two cycles
    task automatic reset_now(string what);
        bit ok = 1'b1;
        #3 rst_n = 1'b0;
        #1 compare({what, ", in reset"}, RESET, -1, ok);
        req = 1'b0;
        repeat (2) @(posedge clk);
        #2.5 compare({what, ", in reset two cycles on"}, RESET, -1, ok);
        #1.5 rst_n = 1'b1;
    endtask

    // wait for the idle sequencer; reset it if it hangs
    task automatic recover(string what);
        int cycles = 0;
        while (busy !== 1'b0 && cycles < IDLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (busy === 1'b0) return;
        fail($sformatf("%s: still busy %0d cycles on; reset", what, IDLE_LIMIT));
        @(posedge clk);
        reset_now({what, ", recovery"});
        cycles = 0;
        while (busy !== 1'b0 && cycles < IDLE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (busy !== 1'b0) begin
            fail($sformatf("%s: still busy after the recovery reset", what));
            finish_bench();
        end
    endtask

    task automatic finish_bench();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    // ---- scenarios ----------------------------------------------------------
    // a harvest interrupted by reset in cycle k (negative: in the synchroniser)
    task automatic reset_in(string what, int k);
        bit ok = 1'b1;
        recover(what);
        req = 1'b0;
        repeat (3) @(posedge clk);
        if (k < 0) begin
            @(posedge clk);
            #3.3 req = 1'b1;
            @(posedge clk);
        end else begin
            request(what, ok);
            check_harvest(what, k, ok);
            if (!ok) return;
            @(posedge clk);
        end
        reset_now(what);

        // The request that follows at once rises during the reset erase. The
        // synchroniser sees its edge there and the RTL drops it.
        #1 req = 1'b1;
        check_reset_sequence({what, ", reset"}, ok);
        if (!ok) return;
        check_idle({what, ", request during the reset erase"}, 10);

        req = 1'b0;
        repeat (3) @(posedge clk);
        whole_harvest({what, ", harvest after the reset"}, ok);
    endtask

    // a second reset in cycle k of the erase and discharge after a first one
    task automatic reset_in_reset(string what, int k);
        bit ok = 1'b1;
        recover(what);
        req = 1'b0;
        @(posedge clk);
        reset_now({what, ", first reset"});
        #0.5 compare({what, ", first reset released"}, RESET, -1, ok);
        check_reset_cycles({what, ", first reset"}, k, ok);
        if (!ok) return;
        @(posedge clk);
        reset_now(what);
        check_reset_sequence({what, ", reset"}, ok);
        if (!ok) return;
        whole_harvest({what, ", harvest after the reset"}, ok);
    endtask

    // REQ falls in the release and rises again in discharge cycle j. Its edge
    // leaves the synchroniser two edges later, so a rise in the last two
    // discharge cycles is taken in idle right after DONE, and an earlier one
    // is dropped.
    task automatic request_in_discharge(string what, int j);
        bit ok    = 1'b1;
        int again = DISCHARGE_AT + j + SYNC_EDGES;
        bit taken = (again > DONE_AT);
        recover(what);
        req = 1'b0;
        repeat (3) @(posedge clk);
        request(what, ok);
        check_harvest(what, READ_AT, ok);
        req = 1'b0;
        check_harvest_span(what, READ_AT, DISCHARGE_AT + j, ok);

        // 7.5 ns into the cycle before, so 3.3 ns into discharge cycle j
        req <= #5.8 1'b1;
        check_harvest_span(what, DISCHARGE_AT + j, taken ? again : DONE_AT + 2, ok);
        check_ending(what, ok);
        if (!ok) return;
        if (!taken) begin
            check_idle({what, ", REQ held high after the discharge"}, 30);
            return;
        end
        check_harvest({what, ", harvest taken after DONE"}, DONE_AT + 2, ok);
        check_ending({what, ", harvest taken after DONE"}, ok);
    endtask

    initial begin
        bit ok;
        wait (u_macro.ready === 1'b1);

        // power-on reset, released as in the harvest deck
        #20 rst_n = 1'b1;
        check_reset_sequence("power-on", ok);

        // request during BUSY: REQ falls in the wake and rises in the read
        recover("first harvest");
        fork
            whole_harvest("first harvest", ok);
            begin
                repeat (SYNC_EDGES + WAKE_AT + 20) @(posedge clk);
                #4 req = 1'b0;
                repeat (WAKE_CYCLES) @(posedge clk);
                #4 req = 1'b1;
            end
        join
        if (ok) check_idle("first harvest, REQ high after a request during BUSY", 30);

        // REQ held high
        recover("second harvest");
        req = 1'b0;
        repeat (4) @(posedge clk);
        whole_harvest("second harvest", ok);
        if (ok) check_idle("second harvest, REQ held high", 100);

        // the test read mode, whose input moves during the read and must not act
        recover("clocked harvest");
        req = 1'b0;
        test_clocked_sae = 1'b1;
        repeat (3) @(posedge clk);
        clocked_mode = 1'b1;
        fork
            whole_harvest("clocked harvest", ok);
            begin
                repeat (SYNC_EDGES + READ_AT + 4) @(posedge clk);
                #2 test_clocked_sae = 1'b0;
                repeat (3) @(posedge clk);
                #2 test_clocked_sae = 1'b1;
            end
        join
        test_clocked_sae = 1'b0;
        repeat (3) @(posedge clk);
        clocked_mode = 1'b0;

        // reset in every phase
        reset_in("reset in the synchroniser", -1);
        reset_in("reset in the start", 1);
        reset_in("reset in the wake, HOLD high", WAKE_AT + 5);
        reset_in("reset in the wake, HOLD low", WAKE_AT + HOLD_CYCLES + 10);
        for (int i = 0; i < RELEASE_CYCLES; i++)
            reset_in($sformatf("reset in release[%0d]", i), RELEASE_AT + i);
        reset_in("reset in the read, wordline on", READ_AT + 2 * 7);
        reset_in("reset in the read, capture", READ_AT + 2 * 9 + 1);
        reset_in("reset in the erase preparation", PREP_AT);
        reset_in("reset in the erase", ERASE_AT + 2);
        reset_in("reset in the discharge", DISCHARGE_AT + 8);
        reset_in("reset in the last discharge cycle", DONE_AT - 1);
        reset_in("reset in the DONE cycle", DONE_AT);
        reset_in("reset in idle", DONE_AT + 6);
        reset_in_reset("reset in the reset erase", START_CYCLES + 1);
        reset_in_reset("reset in the reset discharge", RERASE_CYCLES + 6);

        // REQ inside the discharge, either side of the synchroniser's reach
        request_in_discharge("REQ in discharge[8]", 8);
        request_in_discharge("REQ in the third last discharge cycle", DISCHARGE_CYCLES - 3);
        request_in_discharge("REQ in the second last discharge cycle", DISCHARGE_CYCLES - 2);
        request_in_discharge("REQ in the last discharge cycle", DISCHARGE_CYCLES - 1);

        recover("end");
        finish_bench();
    end


    initial begin
        repeat (WATCHDOG_CYCLES) @(posedge clk);
        fail($sformatf("watchdog: the bench did not end within %0d cycles", WATCHDOG_CYCLES));
        finish_bench();
    end

endmodule
