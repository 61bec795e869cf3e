// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv : unknown sequencer outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int  RESET_CYCLES  = 4;
    localparam int  IDLE_CYCLES   = 10;
    localparam int  HARVEST_LIMIT = 300;     // cycles from REQ to DONE
    localparam int  AFTER_DONE    = 5;
    localparam int  OUTPUT_BITS   = 33;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0;
    logic [15:0] q, dout;
    logic [3:0]  addr;
    logic        dvalid, done, busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, wl_en, sae, sae_clocked;
    logic        test_clocked_sae = 1'b0;
    logic [OUTPUT_BITS-1:0] outputs;

    int unknown_outputs = 0;
    int samples         = 0;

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

    assign outputs = {dout, dvalid, done, busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, addr, wl_en, sae,
                      sae_clocked};

    // every output bit, a quarter and three quarters into the cycle
    task automatic sample_cycle();
        @(posedge clk);
        #2.5 count_unknown();
        #5   count_unknown();
    endtask

    task automatic count_unknown();
        samples++;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                $display("unknown output bit %0d (%b) at %0.1f ns", i, outputs[i], $realtime);
            end
    endtask

    initial begin
        int cycles;
        wait (u_macro.ready === 1'b1);

        // rst_n is low from time zero with no edge, so reset acts on each flop at
        // its first clock edge; sampling starts after the first falling edge
        @(negedge clk);
        repeat (RESET_CYCLES) sample_cycle();
        #1 rst_n = 1'b1;

        // reset erase and discharge, then idle
        cycles = 0;
        do begin
            sample_cycle();
            cycles++;
            if (cycles > HARVEST_LIMIT) begin
                $display("unknown_outputs = %0d", unknown_outputs);
                // a hang is the logic bench's to judge; this test counts unknown bits only
                $display("FAIL sequencer_reset_tb: the reset erase did not end within %0d cycles", HARVEST_LIMIT);
                $finish(0);
            end
        end while (busy !== 1'b0);
        repeat (IDLE_CYCLES) sample_cycle();

        // one request and its harvest
        #1 req = 1'b1;
        cycles = 0;
        do begin
            sample_cycle();
            cycles++;
            if (cycles > HARVEST_LIMIT) begin
                $display("unknown_outputs = %0d", unknown_outputs);
                // a hang is the logic bench's to judge; this test counts unknown bits only
                $display("FAIL sequencer_reset_tb: the harvest did not end within %0d cycles", HARVEST_LIMIT);
                $finish(0);
            end
        end while (done !== 1'b1);
        repeat (AFTER_DONE) sample_cycle();

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
