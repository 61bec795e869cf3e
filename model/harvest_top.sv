// -----------------------------------------------------------------------------
// harvest_top.sv : harvests through the sequencer and the macro model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module harvest_top;

    localparam int  ROWS          = 16;
    localparam int  HARVEST_LIMIT = 400;     // cycles from REQ to DONE
    localparam int  REQ_LOW       = 4;       // cycles between two harvests
    localparam real RESET_END_NS  = 20.0;
    localparam real FIRST_REQ_NS  = 270.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0;
    logic [15:0] q, dout;
    logic [3:0]  addr;
    logic        dvalid, done, busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, wl_en, sae, sae_clocked;

    // the product reads with the self-timed sense enable; +clocked selects the test mode
    logic        test_clocked_sae = 1'b0;

    initial test_clocked_sae = $test$plusargs("clocked");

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

    real done_charge;

    initial #RESET_END_NS rst_n = 1'b1;

    always @(posedge done) done_charge = u_macro.supply_charge_now();

    initial begin
        int          harvests, records, cycles, row;
        string       records_file;
        logic [15:0] words [0:ROWS-1];
        real         idle_time, idle_charge, standby, req_time, req_charge;
        real         latency, energy, bias_settle, wl_to_data, vdda_ramp, median_decision;

        if (!$value$plusargs("harvests=%d", harvests)) harvests = 1;
        if (harvests < 1) $fatal(1, "harvest_top: +harvests must be 1 or more, not %0d", harvests);
        records = 0;
        if ($value$plusargs("records=%s", records_file)) begin
            records = $fopen(records_file, "w");
            if (records == 0) $fatal(1, "harvest_top: cannot write the records file '%s'", records_file);
        end

        // gated supply current, from the end of the reset erase to the request
        wait (u_macro.ready === 1'b1);
        @(posedge rst_n);
        @(posedge clk);
        while (busy !== 1'b0 && $realtime < FIRST_REQ_NS) @(posedge clk);
        if (busy !== 1'b0) $fatal(1, "harvest_top: the reset erase had not ended at %0.1f ns", FIRST_REQ_NS);
        #1;
        idle_time   = $realtime;
        idle_charge = u_macro.supply_charge_now();
        #(FIRST_REQ_NS - $realtime);
        standby = (u_macro.supply_charge_now() - idle_charge) / ($realtime - idle_time) * 1.0e6;

        for (int harvest = 0; harvest < harvests; harvest++) begin
            req        = 1'b1;
            req_time   = $realtime;
            req_charge = u_macro.supply_charge_now();

            // words as they leave, against the model's cells
            row    = 0;
            cycles = 0;
            do begin
                @(posedge clk);
                #1;
                cycles++;
                if (cycles > HARVEST_LIMIT)
                    $fatal(1, "harvest_top: harvest %0d did not finish within %0d cycles", harvest, HARVEST_LIMIT);
                if ($isunknown(dvalid) || $isunknown(done))
                    $fatal(1, "harvest_top: harvest %0d: DVALID or DONE unknown at %0.1f ns", harvest, $realtime);
                if (dvalid) begin
                    if (row >= ROWS)
                        $fatal(1, "harvest_top: harvest %0d: more than %0d words", harvest, ROWS);
                    if ($isunknown(dout))
                        $fatal(1, "harvest_top: harvest %0d row %0d: DOUT %h has unknown bits", harvest, row, dout);
                    if (dout !== u_macro.cell_word[row] || u_macro.decided[row] !== 16'hFFFF)
                        $fatal(1, "harvest_top: harvest %0d row %0d: DOUT %h, cells %h (decided %h)",
                               harvest, row, dout, u_macro.cell_word[row], u_macro.decided[row]);
                    words[row] = dout;
                    row++;
                end
            end while (done !== 1'b1);
            if (row != ROWS)
                $fatal(1, "harvest_top: harvest %0d ended with %0d words, not %0d", harvest, row, ROWS);
            if (u_macro.late_cells > 0)
                $fatal(1, "harvest_top: harvest %0d: %0d of %0d model cells were still undecided when STACK_FULL rose %0.1f ns after HOLD fell (the last was due at %0.1f ns)",
                       harvest, u_macro.late_cells, ROWS * 16, u_macro.full_time - u_macro.hold_fall_time,
                       u_macro.last_decision_time - u_macro.hold_fall_time);

            if (harvest == 0) begin
                latency     = u_macro.last_q_time - req_time;
                energy      = u_macro.vdd_v * (done_charge - req_charge);
                bias_settle = u_macro.bias_settled_time - u_macro.vdda95_time;
                wl_to_data  = u_macro.wl_to_q_worst_ns;
                vdda_ramp   = u_macro.vdda95_time - u_macro.wake_time;
                median_decision = u_macro.median_decision_ns();
                $display("latency_ns = %0.4f", latency);
                $display("energy_pj = %0.4f", energy);
                $display("standby_na = %0.4f", standby);
                $display("bias_settle_ns = %0.4f", bias_settle);
                $display("wl_to_data_ns = %0.4f", wl_to_data);
                $display("vdda_ramp_ns = %0.4f", vdda_ramp);
                $display("median_decision_ns = %0.4f", median_decision);
            end
            if (records != 0) begin
                $fwrite(records, "%04h", words[0]);
                for (int r = 1; r < ROWS; r++) $fwrite(records, " %04h", words[r]);
                $fwrite(records, "\n");
            end

            req = 1'b0;
            repeat (REQ_LOW) @(posedge clk);
            #1;
        end

        $display("harvests = %0d", harvests);
        if (records != 0) $fclose(records);
        $finish(0);
    end

endmodule
