// ---------------------------------------------------------------------------
// restore_seq.sv  wake-up restore of eight configuration contexts
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module restore_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sense_q,
    output logic [7:0] sel,
    output logic       start,
    output logic [7:0] cfg,
    output logic       done
);

    // -----------------------------------------------------------------------
    // Step encoding
    // -----------------------------------------------------------------------
    // Step 0 is held in reset, steps 1 and 2 are the idle cycles that let the
    // bit lines and SL precharge, steps 3 to 34 are four per context, and
    // step 35 is the end state, which the counter never leaves.
    localparam logic [5:0] STEP_FIRST = 6'd3;
    localparam logic [5:0] STEP_LAST  = 6'd34;
    localparam logic [5:0] STEP_DONE  = 6'd35;

    localparam logic [1:0] PHASE_SENSE = 2'd1;
    localparam logic [1:0] PHASE_STORE = 2'd3;

    logic [5:0] step;
    logic [5:0] step_next;
    logic [4:0] offset;
    logic [4:0] offset_next;
    logic       active;
    logic       active_next;

    always_comb begin
        step_next   = (step == STEP_DONE) ? STEP_DONE : step + 6'd1;
        active      = (step >= STEP_FIRST) && (step <= STEP_LAST);
        active_next = (step_next >= STEP_FIRST) && (step_next <= STEP_LAST);
        offset      = 5'(step - STEP_FIRST);
        offset_next = 5'(step_next - STEP_FIRST);
    end

    // -----------------------------------------------------------------------
    // Step counter
    // -----------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= 6'd0;
        else
            step <= step_next;
    end

    // -----------------------------------------------------------------------
    // Select and start
    // -----------------------------------------------------------------------
    // Decoded from the next step, so both leave flops on the same edge and
    // sel can only move on an edge where start falls or is already low.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel   <= 8'h00;
            start <= 1'b0;
        end else begin
            sel   <= active_next ? (8'h01 << offset_next[4:2]) : 8'h00;
            start <= active_next && (offset_next[1:0] == PHASE_SENSE);
        end
    end

    // -----------------------------------------------------------------------
    // Shadow register and done
    // -----------------------------------------------------------------------
    // sense_q is sampled on the edge that ends the store cycle. The capture
    // flop took Q one cycle earlier, so its output has been stable for a
    // whole cycle at this edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg  <= 8'h00;
            done <= 1'b0;
        end else begin
            if (active && (offset[1:0] == PHASE_STORE))
                cfg[offset[4:2]] <= sense_q;
            done <= (step_next == STEP_DONE);
        end
    end

endmodule
