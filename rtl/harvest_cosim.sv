// -----------------------------------------------------------------------------
// harvest_cosim.sv : harvest_sequencer for ngspice d_cosim, simulation="ivlng"
// -----------------------------------------------------------------------------
// | vector   | bits  | signal           |
// |----------|-------|------------------|
// | din      | 18    | test_clocked_sae |
// | din      | 17:2  | q[15:0]          |
// | din      | 1     | req              |
// | din      | 0     | rst_n            |
// | dout_vec | 31:16 | dout[15:0]       |
// | dout_vec | 15    | dvalid           |
// | dout_vec | 14    | done             |
// | dout_vec | 13    | sae_clocked      |
// | dout_vec | 12    | sleep            |
// | dout_vec | 11    | hold             |
// | dout_vec | 10    | preset           |
// | dout_vec | 9     | stack_full       |
// | dout_vec | 8     | erase            |
// | dout_vec | 7     | blclamp          |
// | dout_vec | 6     | pre_n            |
// | dout_vec | 5:2   | addr[3:0]        |
// | dout_vec | 1     | wl_en            |
// | dout_vec | 0     | sae              |
//
// | d_cosim port | node list   | bits                         |
// |--------------|-------------|------------------------------|
// | d_in         | [n0 .. n18] | n0 = din[18] .. n18 = din[0] |
// | d_out        | [m0 .. m31] | m0 = dout_vec[31] .. m31 = dout_vec[0] |
//
// | item          | value                                   |
// |---------------|-----------------------------------------|
// | clk           | internal, 100 MHz, always #5            |
// | timescale     | 1 ns / 1 ps                             |
// | port width    | 32 bits at most (ivlng)                 |
// | compile       | iverilog -g2012 -s harvest_cosim -o build/seq/harvest_cosim.vvp rtl/harvest_cosim.sv rtl/harvest_sequencer.sv |
// | model         | d_cosim simulation="ivlng" sim_args=["build/seq/harvest_cosim.vvp"] |
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module harvest_cosim (
    input  wire [18:0] din,
    output wire [31:0] dout_vec
);

    reg clk = 1'b0;
    always #5 clk = ~clk;

    wire [15:0] dout;
    wire [3:0]  addr;
    wire        dvalid, done, busy, sleep, hold, preset, stack_full, erase, blclamp, pre_n, wl_en, sae, sae_clocked;

    harvest_sequencer u_seq (
        .clk              (clk),
        .rst_n            (din[0]),
        .req              (din[1]),
        .q                (din[17:2]),
        .test_clocked_sae (din[18]),
        .dout             (dout),
        .dvalid           (dvalid),
        .done             (done),
        .busy             (busy),
        .sleep            (sleep),
        .hold             (hold),
        .preset           (preset),
        .stack_full       (stack_full),
        .erase            (erase),
        .blclamp          (blclamp),
        .pre_n            (pre_n),
        .addr             (addr),
        .wl_en            (wl_en),
        .sae              (sae),
        .sae_clocked      (sae_clocked)
    );

    // ivlng ports hold 32 bits, so busy, which the logic bench checks, gives its
    // place to the read mode
    assign dout_vec = {dout, dvalid, done, sae_clocked, sleep, hold, preset, stack_full,
                       erase, blclamp, pre_n, addr, wl_en, sae};

endmodule
