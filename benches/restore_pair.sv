// ---------------------------------------------------------------------------
// restore_pair.sv  two restore sequencers behind one d_cosim instance
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Icarus runs one simulation per ngspice process, so both read paths of a
// restore bench share this wrapper. Its outputs are split in two because
// ivlng stalls the transient on an output port wider than 32 bits. Bits map
// onto the d_cosim port lists most significant first.
module restore_pair (
    input  logic [5:0]  inputs,
    output logic [17:0] outputs_a,
    output logic [17:0] outputs_b
);

    // -----------------------------------------------------------------------
    // Copy a
    // -----------------------------------------------------------------------
    restore_seq seq_a (
        .clk     (inputs[5]),
        .rst_n   (inputs[4]),
        .sense_q (inputs[3]),
        .sel     (outputs_a[17:10]),
        .start   (outputs_a[9]),
        .cfg     (outputs_a[8:1]),
        .done    (outputs_a[0])
    );

    // -----------------------------------------------------------------------
    // Copy b
    // -----------------------------------------------------------------------
    restore_seq seq_b (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .sense_q (inputs[0]),
        .sel     (outputs_b[17:10]),
        .start   (outputs_b[9]),
        .cfg     (outputs_b[8:1]),
        .done    (outputs_b[0])
    );

endmodule
