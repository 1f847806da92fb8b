// ------------------------------------------------------------------------------
// illwake_seq.sv    wake-up sequencer and trim decoder
// ------------------------------------------------------------------------------

// The co-simulation reports an error when SPICE steps back further than one
// tick, so the tick is kept at 1 ns, well above a rejected time step.
`timescale 1ns / 1ns

module illwake_seq #(
    parameter int PRESET_CYCLES = 24,
    parameter int LOCK_CYCLES   = 16,
    parameter int READY_CYCLES  = 68
) (
    input  logic        por,
    input  logic        en,
    input  logic        ckv,
    input  logic [5:0]  trim,
    output logic [62:0] t,
    output logic        run,
    output logic        pre,
    output logic        lock,
    output logic        gate,
    output logic        ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES + 1);

    logic                  sync_first;
    logic                  sync_second;
    logic [COUNT_BITS-1:0] count;
    logic                  settled;
    logic                  open;
    logic                  reset;
    logic                  clear;

    // Both clears come from processes that run at time zero, because a
    // co-simulation whose inputs start at their levels shows Icarus no edge.
    // The count restarts only once a stop has finished, so a short drop of EN
    // inside a CKV phase leaves a running clock alone.
    always_comb reset = por;
    always_comb clear = reset || (!en && !open);

    // Trim decode
    always_comb begin
        for (int unit = 0; unit < 63; unit++)
            t[unit] = unit < trim;
    end

    // Reset release on CKV
    always_ff @(posedge ckv or posedge clear) begin
        if (clear) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first  <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // Cycle count
    always_ff @(posedge ckv or posedge clear) begin
        if (clear) begin
            count   <= '0;
            settled <= 1'b0;
        end else if (sync_second && !settled) begin
            count   <= count + 1'b1;
            settled <= count == COUNT_BITS'(READY_CYCLES - 1);
        end
    end

    // The gate opens and closes only in a CKV low phase, so the AND that gates
    // the clock never cuts a pulse. EN reaches it through this flop alone.
    always_ff @(negedge ckv or posedge reset) begin
        if (reset)
            open <= 1'b0;
        else
            open <= en && settled;
    end

    // Bias stays on after EN falls until the gate has closed in a low phase
    assign run   = (en || open) && !reset;
    assign pre   = en && !reset && count < COUNT_BITS'(PRESET_CYCLES);
    // LOCK turns the preset buffer off and the ota's lock amplifier on for
    // the last cycles of PRE, so the preset ends on the loop's own frequency.
    assign lock  = pre && count >= COUNT_BITS'(PRESET_CYCLES - LOCK_CYCLES);
    assign gate  = open;
    assign ready = en && open;

endmodule
