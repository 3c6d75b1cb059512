// ---------------------------------------------------------------------------
// restore_seq_tb.sv  self-checking restore bench around the read model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module restore_seq_tb;

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------
    localparam real    CLOCK_NS     = 10.0;

    // Zero-bias junctions at 25 C
    localparam real    R_P_OHM      = 3979.0;
    localparam real    TMR          = 1.0;
    localparam real    R_AP_OHM     = R_P_OHM * (1.0 + TMR);

    // Unselected bit lines are open. The model refuses any resistance of
    // 1e30 Ohm or more, so a read with no pair selected is never judged.
    localparam real    R_OPEN_OHM   = 1.0e99;

    // SEN follows START after the timer's input buffer. The short width is
    // the timer's fastest pulse. The long one outlasts START, which then
    // ends the pulse, as at ss and 125 C.
    localparam real    SEN_DELAY_NS = 0.1;
    localparam real    SEN_SHORT_NS = 2.0;
    localparam real    SEN_LONG_NS  = 12.0;

    // Edges are counted from 1 at the first rising clock edge after rst_n
    // is released. The 34 cycles of a restore (two idle, four per context)
    // start at edge 1, so done must rise at edge 35.
    localparam integer DONE_EDGE    = 35;
    localparam integer HOLD_EDGES   = 10;
    localparam integer ABORT_EDGE   = 16;

    localparam integer RANDOM_SEED  = 7;
    localparam integer RANDOM_COUNT = 16;
    localparam integer EDGE_LIMIT   = 5000;

    // -----------------------------------------------------------------------
    // Sequencer, read model and capture flop
    // -----------------------------------------------------------------------
    logic       clk   = 1'b0;
    logic       rst_n;
    logic       sense_q;
    logic [7:0] sel;
    logic       start;
    logic [7:0] cfg;
    logic       done;

    logic [7:0] stored = 8'h00;
    real        r_blp;
    real        r_bln;
    logic       sen    = 1'b0;
    logic       q;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    restore_seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .sense_q (sense_q),
        .sel     (sel),
        .start   (start),
        .cfg     (cfg),
        .done    (done)
    );

    read_path_model model (
        .r_blp (r_blp),
        .r_bln (r_bln),
        .sen   (sen),
        .q     (q)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sense_q <= 1'b0;
        else
            sense_q <= q;
    end

    // -----------------------------------------------------------------------
    // Junction pairs onto the bit lines
    // -----------------------------------------------------------------------
    function automatic integer selected_pair(input logic [7:0] select);
        selected_pair = -1;
        if (!$isunknown(select) && $onehot(select))
            for (int pair = 0; pair < 8; pair++)
                if (select[pair])
                    selected_pair = pair;
    endfunction

    // A stored 1 has the BLP junction antiparallel
    always @* begin
        integer pair;
        pair = selected_pair(sel);
        if (pair < 0) begin
            r_blp = R_OPEN_OHM;
            r_bln = R_OPEN_OHM;
        end else begin
            r_blp = stored[pair] ? R_AP_OHM : R_P_OHM;
            r_bln = stored[pair] ? R_P_OHM  : R_AP_OHM;
        end
    end

    // -----------------------------------------------------------------------
    // SEN from start
    // -----------------------------------------------------------------------
    real    sen_width_ns = SEN_SHORT_NS;
    integer sen_pulse    = 0;

    task automatic fire_sen(input integer pulse);
        #(SEN_DELAY_NS);
        if (pulse == sen_pulse) begin
            sen = 1'b1;
            #(sen_width_ns);
            if (pulse == sen_pulse)
                sen = 1'b0;
        end
    endtask

    always @(start) begin
        sen_pulse = sen_pulse + 1;
        if (start === 1'b1)
            fork
                fire_sen(sen_pulse);
            join_none
        else if (start === 1'b0)
            sen = 1'b0;
        else
            sen = 1'bx;
    end

    // -----------------------------------------------------------------------
    // Failure log
    // -----------------------------------------------------------------------
    integer failures = 0;
    integer restores = 0;

    task automatic fail(input string check, input string detail);
        failures = failures + 1;
        $display("FAIL %-18s at %10.1f ns  %s", check, $realtime, detail);
    endtask

    // -----------------------------------------------------------------------
    // Edge count and expected schedule
    // -----------------------------------------------------------------------
    integer edge_count = 0;
    integer all_edges  = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edge_count <= 0;
        else
            edge_count <= edge_count + 1;
    end

    always @(posedge clk) begin
        all_edges = all_edges + 1;
        if (all_edges > EDGE_LIMIT) begin
            $display("restore_seq_tb: no end after %0d clock edges", EDGE_LIMIT);
            $fatal(1);
        end
    end

    function automatic logic [7:0] expected_sel(input integer count);
        if (count >= 3 && count < DONE_EDGE)
            return 8'h01 << ((count - 3) / 4);
        return 8'h00;
    endfunction

    function automatic logic expected_start(input integer count);
        return (count >= 3) && (count < DONE_EDGE) && ((count - 3) % 4 == 1);
    endfunction

    // cfg[i] is written at the edge that ends the store cycle of context i
    function automatic logic [7:0] expected_cfg(input integer count, input logic [7:0] pattern);
        logic [7:0] written;
        for (int pair = 0; pair < 8; pair++)
            written[pair] = (count >= 7 + 4 * pair);
        return pattern & written;
    endfunction

    // -----------------------------------------------------------------------
    // Cycle checks at the falling clock edge
    // -----------------------------------------------------------------------
    logic [7:0] sel_before   = 8'h00;
    logic       start_before = 1'b0;
    logic       done_seen    = 1'b0;
    logic [7:0] hold_sel;
    logic       hold_start;
    logic [7:0] hold_cfg;
    integer     done_rises   = 0;
    integer     reads [8];

    always @(negedge clk) begin
        if (rst_n === 1'b0) begin
            if (sel !== 8'h00 || start !== 1'b0 || cfg !== 8'h00 || done !== 1'b0)
                fail("reset_clear", $sformatf("sel %b start %b cfg %b done %b", sel, start, cfg, done));
        end else if (rst_n === 1'b1 && edge_count > 0) begin
            if (sel !== expected_sel(edge_count) || start !== expected_start(edge_count))
                fail("schedule", $sformatf("edge %0d sel %b start %b, expected sel %b start %b",
                     edge_count, sel, start, expected_sel(edge_count), expected_start(edge_count)));

            if (cfg !== expected_cfg(edge_count, stored))
                fail("cfg_cycle", $sformatf("edge %0d cfg %b, expected %b",
                     edge_count, cfg, expected_cfg(edge_count, stored)));

            if (done !== (edge_count >= DONE_EDGE))
                fail("done_cycle", $sformatf("edge %0d done %b, done is due at edge %0d",
                     edge_count, done, DONE_EDGE));

            if (sel !== sel_before && (start === 1'b1 || start_before === 1'b1))
                fail("sel_stable", $sformatf("sel %b to %b across start %b to %b",
                     sel_before, sel, start_before, start));

            if (start === 1'b1 && start_before === 1'b1)
                fail("start_width", "start high for a second cycle");

            if (start === 1'b1 && start_before !== 1'b1) begin
                if (selected_pair(sel) < 0)
                    fail("start_selected", $sformatf("start with sel %b", sel));
                else
                    reads[selected_pair(sel)] = reads[selected_pair(sel)] + 1;
            end

            if (done === 1'b1 && !done_seen) begin
                done_seen  = 1'b1;
                hold_sel   = sel;
                hold_start = start;
                hold_cfg   = cfg;
                if (cfg !== stored)
                    fail("cfg_pattern", $sformatf("cfg %b at done, stored %b", cfg, stored));
            end else if (done_seen) begin
                if (sel !== hold_sel || start !== hold_start || cfg !== hold_cfg || done !== 1'b1)
                    fail("quiet_after_done", $sformatf("sel %b start %b cfg %b done %b",
                         sel, start, cfg, done));
            end
        end

        sel_before   = sel;
        start_before = start;
    end

    // -----------------------------------------------------------------------
    // Event checks
    // -----------------------------------------------------------------------
    always @(sel) begin
        if ($isunknown(sel) || !$onehot0(sel))
            fail("sel_onehot", $sformatf("sel %b", sel));
    end

    always @(posedge sen) begin
        if (selected_pair(sel) < 0)
            fail("read_selected", $sformatf("SEN rose with sel %b", sel));
    end

    always @(posedge done) begin
        if (rst_n === 1'b1)
            done_rises = done_rises + 1;
    end

    always @(negedge done) begin
        if (rst_n !== 1'b0)
            fail("done_held", "done fell while rst_n was high");
    end

    // -----------------------------------------------------------------------
    // Reset and restore
    // -----------------------------------------------------------------------
    // rst_n changes 2 ns after a falling edge, clear of both clock edges,
    // and is held low across two rising edges.
    task automatic enter_reset(input logic [7:0] pattern, input real width);
        @(negedge clk);
        #2.0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        @(negedge clk);
        stored       = pattern;
        sen_width_ns = width;
        done_seen    = 1'b0;
        done_rises   = 0;
        for (int pair = 0; pair < 8; pair++)
            reads[pair] = 0;
        #2.0;
        rst_n = 1'b1;
    endtask

    task automatic restore(input logic [7:0] pattern, input real width);
        integer unjudged_before;

        unjudged_before = model.unjudged;
        enter_reset(pattern, width);
        wait (edge_count == DONE_EDGE + HOLD_EDGES);
        @(negedge clk);
        #1.0;

        if (cfg !== pattern)
            fail("cfg_pattern", $sformatf("cfg %b at the end, stored %b", cfg, pattern));
        if (done_rises != 1)
            fail("done_once", $sformatf("done rose %0d times", done_rises));
        for (int pair = 0; pair < 8; pair++)
            if (reads[pair] != 1)
                fail("start_per_context", $sformatf("context %0d started %0d times", pair, reads[pair]));
        if (model.unjudged != unjudged_before)
            fail("unjudged_read", $sformatf("%0d reads not judged", model.unjudged - unjudged_before));

        restores = restores + 1;
    endtask

    // The reset lands 3 ns into a start cycle, after the read has resolved
    // but with a long SEN still high. The restore that follows must be whole.
    task automatic abort_restore(input logic [7:0] pattern, input real width);
        integer unjudged_before;

        unjudged_before = model.unjudged;
        enter_reset(pattern, width);
        wait (edge_count == ABORT_EDGE);
        #3.0;
        if (start !== 1'b1)
            fail("schedule", $sformatf("start %b at the abort, expected high", start));
        rst_n = 1'b0;
        #1.0;
        if (model.unjudged != unjudged_before)
            fail("unjudged_read", $sformatf("%0d reads not judged", model.unjudged - unjudged_before));
    endtask

    // -----------------------------------------------------------------------
    // Patterns
    // -----------------------------------------------------------------------
    logic [7:0] fixed_patterns [6] = '{8'h00, 8'hFF, 8'h55, 8'hAA, 8'h33, 8'h0F};
    integer     seed               = RANDOM_SEED;

    initial begin
        logic [7:0] pattern;

        rst_n = 1'b0;

        foreach (fixed_patterns[index])
            restore(fixed_patterns[index], (index % 2 == 0) ? SEN_SHORT_NS : SEN_LONG_NS);

        for (int index = 0; index < RANDOM_COUNT; index++) begin
            pattern = $random(seed);
            restore(pattern, (index % 2 == 0) ? SEN_SHORT_NS : SEN_LONG_NS);
        end

        abort_restore(8'hC6, SEN_LONG_NS);
        restore(8'hC6, SEN_LONG_NS);
        abort_restore(8'h39, SEN_SHORT_NS);
        restore(8'h39, SEN_SHORT_NS);

        $display("restore_seq_tb: failures = %0d after %0d restores", failures, restores);
        $finish;
    end

endmodule
