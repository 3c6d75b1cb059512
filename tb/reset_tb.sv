// ---------------------------------------------------------------------------
// reset_tb.sv  unknown outputs of the restore sequencer after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------
    localparam real    CLOCK_NS       = 10.0;
    localparam integer UNKNOWN_EDGES  = 3;
    localparam integer RESET_EDGES    = 2;
    localparam integer RUN_EDGES      = 34 + 16;
    localparam integer RANDOM_SEED    = 11;
    localparam integer EDGE_LIMIT     = 500;

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic       sense_q;
    logic [7:0] sel;
    logic       start;
    logic [7:0] cfg;
    logic       done;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    integer all_edges = 0;

    always @(posedge clk) begin
        all_edges = all_edges + 1;
        if (all_edges > EDGE_LIMIT) begin
            $display("reset_tb: no end after %0d clock edges", EDGE_LIMIT);
            $fatal(1);
        end
    end

    restore_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .sense_q (sense_q),
        .sel     (sel),
        .start   (start),
        .cfg     (cfg),
        .done    (done)
    );

    // -----------------------------------------------------------------------
    // Unknown output count
    // -----------------------------------------------------------------------
    // The count is of bit-samples: each output bit that is x or z at a
    // clock edge, rising or falling, adds one, from the first edge after
    // rst_n is driven low.
    integer unknown_outputs = 0;
    logic   counting        = 1'b0;

    always @(clk) begin
        if (counting)
            unknown_outputs = unknown_outputs + $countbits({sel, start, cfg, done}, 1'bx, 1'bz);
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // Inputs change 2 ns after a rising edge, clear of both clock edges.
    // sense_q follows a fixed-seed sequence once it is known, so that cfg
    // stores both values.
    integer seed = RANDOM_SEED;

    initial begin
        rst_n   = 1'bx;
        sense_q = 1'bx;
        repeat (UNKNOWN_EDGES) @(posedge clk);

        #2.0;
        rst_n    = 1'b0;
        counting = 1'b1;
        repeat (RESET_EDGES) @(posedge clk);

        #2.0;
        rst_n   = 1'b1;
        sense_q = 1'b0;
        repeat (RUN_EDGES) begin
            @(posedge clk);
            #2.0;
            sense_q = $random(seed);
        end

        @(posedge clk);
        if (done !== 1'b1) begin
            $display("reset_tb: done is %b after %0d edges, so the restore did not finish", done, RUN_EDGES + 1);
            $fatal(1);
        end

        $display("reset_tb: unknown output bit-samples = %0d", unknown_outputs);
        $finish;
    end

endmodule
