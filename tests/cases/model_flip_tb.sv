// ---------------------------------------------------------------------------
// model_flip_tb.sv  decision of the read model at its offset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_flip_tb;

    localparam real OFFSET_PCT = 2.0;
    localparam real R_BLN      = 4000.0;
    localparam real STEP       = 1.0e-6;

    real  r_blp;
    real  r_bln = R_BLN;
    logic sen   = 1'b0;
    logic q;

    // At 1e-6 past the offset the law gives 0.7 + 0.1 * 13.8 = 2.1 ns, well
    // inside the 5 ns SEN pulse.
    read_path_model #(
        .OFFSET_PCT    (OFFSET_PCT),
        .T_ONE_RISE_NS (0.7),
        .TAU_RISE_NS   (0.1),
        .T_ONE_FALL_NS (0.7),
        .TAU_FALL_NS   (0.1)
    ) model (
        .r_blp (r_blp),
        .r_bln (r_bln),
        .sen   (sen),
        .q     (q)
    );

    task automatic read(input real relative, input logic start, input string name);
        // Q is first set to the opposite of the expected result
        r_blp = R_BLN * (1.0 + (start ? 0.5 : -0.3));
        sen = 1'b1;
        #5 sen = 1'b0;
        #5;
        r_blp = R_BLN * (1.0 + relative);
        sen = 1'b1;
        #5 sen = 1'b0;
        #5;
        $display("%s = %b", name, q);
    endtask

    initial begin
        read(OFFSET_PCT / 100.0 + STEP, 1'b0, "above_from_0");
        read(OFFSET_PCT / 100.0 + STEP, 1'b1, "above_from_1");
        read(OFFSET_PCT / 100.0 - STEP, 1'b0, "below_from_0");
        read(OFFSET_PCT / 100.0 - STEP, 1'b1, "below_from_1");
        $display("unjudged_before_bad = %0d", model.unjudged);

        r_blp = 0.0;
        sen = 1'b1;
        #5 $display("zero_resistance = %b", q);
        sen = 1'b0;
        #5;

        r_blp = -R_BLN;
        sen = 1'b1;
        #5 $display("negative_resistance = %b", q);
        sen = 1'b0;
        #5;

        r_blp = R_BLN * 2.0;
        sen = 1'bx;
        #5 $display("unknown_sen = %b", q);
        sen = 1'b0;
        #5;

        $display("unjudged_after_bad = %0d", model.unjudged);
        $finish;
    end

endmodule
