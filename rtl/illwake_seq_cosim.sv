// ------------------------------------------------------------------------------
// illwake_seq_cosim.sv    sequencer with ports split for co-simulation
// ------------------------------------------------------------------------------

`timescale 1ns / 1ns

// The ngspice Icarus shim carries at most 32 bits a port, and a 63-bit port
// arrives shifted by 32, so the thermometer leaves in two halves.
module illwake_seq_cosim (
    input  logic        por,
    input  logic        en,
    input  logic        ckv,
    input  logic [5:0]  trim,
    output logic [30:0] t_high,
    output logic [31:0] t_low,
    output logic        run,
    output logic        pre,
    output logic        lock,
    output logic        gate,
    output logic        ready
);

    logic [62:0] t;
    logic        boot = 1'b1;

    // A bench that starts from a settled supply has had its power-on reset
    // already, so the sequencer gets that reset for its first tick.
    initial #1 boot = 1'b0;

    illwake_seq sequencer (
        .por   (por || boot),
        .en    (en),
        .ckv   (ckv),
        .trim  (trim),
        .t     (t),
        .run   (run),
        .pre   (pre),
        .lock  (lock),
        .gate  (gate),
        .ready (ready)
    );

    assign t_high = t[62:32];
    assign t_low  = t[31:0];

endmodule
