// ---------------------------------------------------------------------------
// read_path_model.sv  real-number model of one read
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The read is judged on the relative difference of the selected pair less
// the offset, in the terms of the offset bisection (BLN as the reference),
//
//     x   = (r_blp - r_bln) / r_bln - offset_pct / 100
//     Q   = 1 for x > 0, 0 for x < 0
//     t_d = t_one - tau * ln|x|              (SEN rise to Q's 50% point)
//
// with t_one and tau taken apart for a rising and a falling Q. Resistances
// are the junctions' zero-bias values at the corner's temperature. The
// defaults are the fit of the model bench at tt on the extracted core
// (make model-fault, first half); a user passes the fit of the corner in
// hand.
module read_path_model #(
    // Offset bisection at tt, nominal netlist
    parameter real OFFSET_PCT    = -1.4648,

    // Delay bench at TMR 50% and 150%, Q rising
    parameter real T_ONE_RISE_NS = 0.4344,
    parameter real TAU_RISE_NS   = 0.00737,

    // Delay bench at TMR 50% and 150%, Q falling
    parameter real T_ONE_FALL_NS = 0.4393,
    parameter real TAU_FALL_NS   = 0.01314
) (
    input  real  r_blp,
    input  real  r_bln,
    input  logic sen,
    output logic q
);

    // Reads that were not judged (bad input, SEN unknown, SEN low before
    // the decision); each drives Q unknown and is counted here.
    integer unjudged = 0;

    // Each SEN edge starts a new read number, so a pending decision from an
    // earlier read never lands.
    integer read_number = 0;
    logic   resolving   = 1'b0;

    initial q = 1'bx;

    function automatic bit judgeable(input real r_p, input real r_n);
        // NaN and infinity each fail one of these comparisons.
        return (r_p > 0.0) && (r_n > 0.0) && (r_p < 1.0e30) && (r_n < 1.0e30);
    endfunction

    function automatic real relative_difference(input real r_p, input real r_n);
        return (r_p - r_n) / r_n;
    endfunction

    function automatic real delay_of(input real overdrive);
        return (overdrive > 0.0) ? T_ONE_RISE_NS - TAU_RISE_NS * $ln(overdrive)
                                 : T_ONE_FALL_NS - TAU_FALL_NS * $ln(-overdrive);
    endfunction

    task automatic refuse(input string reason);
        q         = 1'bx;
        resolving = 1'b0;
        unjudged  = unjudged + 1;
        $display("read_path_model: %s at %0.3f ns, Q unknown", reason, $realtime);
    endtask

    task automatic settle(input integer number, input real delay_ns, input logic decision);
        #(delay_ns);
        if (number == read_number) begin
            q         = decision;
            resolving = 1'b0;
        end
    endtask

    // -----------------------------------------------------------------------
    // Decision at SEN rise, Q after the delay
    // -----------------------------------------------------------------------
    always @(sen) begin
        read_number = read_number + 1;

        if (sen === 1'b1) begin
            if (!judgeable(r_blp, r_bln)) begin
                refuse($sformatf("junction resistances %g and %g Ohm", r_blp, r_bln));
            end else begin
                real overdrive;
                overdrive = relative_difference(r_blp, r_bln) - OFFSET_PCT / 100.0;
                if (overdrive == 0.0) begin
                    refuse("pair exactly at the offset");
                end else begin
                    resolving = 1'b1;
                    fork
                        settle(read_number, delay_of(overdrive), overdrive > 0.0);
                    join_none
                end
            end
        end else if (sen === 1'b0) begin
            if (resolving)
                refuse("SEN fell before the read resolved");
        end else begin
            refuse("SEN unknown");
        end
    end

endmodule
