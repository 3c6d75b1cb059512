// ---------------------------------------------------------------------------
// model_delay_tb.sv  read delay of the real-number model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_delay_tb;

    // Fit and read conditions, set with iverilog -P
    parameter real OFFSET_PCT    = 0.0;
    parameter real T_ONE_RISE_NS = 0.70;
    parameter real TAU_RISE_NS   = 0.10;
    parameter real T_ONE_FALL_NS = 0.70;
    parameter real TAU_FALL_NS   = 0.10;
    parameter real TMR           = 1.0;
    parameter real R_P           = 3979.0;
    parameter real SEN_NS        = 5.0;

    real  r_blp;
    real  r_bln;
    logic sen = 1'b0;
    logic q;

    real sen_rise;
    real rise_ns = -1.0;
    real fall_ns = -1.0;

    read_path_model #(
        .OFFSET_PCT    (OFFSET_PCT),
        .T_ONE_RISE_NS (T_ONE_RISE_NS),
        .TAU_RISE_NS   (TAU_RISE_NS),
        .T_ONE_FALL_NS (T_ONE_FALL_NS),
        .TAU_FALL_NS   (TAU_FALL_NS)
    ) model (
        .r_blp (r_blp),
        .r_bln (r_bln),
        .sen   (sen),
        .q     (q)
    );

    task automatic read_bit(input bit stored);
        r_blp = stored ? R_P * (1.0 + TMR) : R_P;
        r_bln = stored ? R_P : R_P * (1.0 + TMR);
        #10;
        sen      = 1'b1;
        sen_rise = $realtime;
        #(SEN_NS);
        sen = 1'b0;
        #10;
    endtask

    always @(posedge q) rise_ns = $realtime - sen_rise;
    always @(negedge q) fall_ns = $realtime - sen_rise;

    // -----------------------------------------------------------------------
    // Reads: 0 to set Q, then 1 and 0 as in the delay bench
    // -----------------------------------------------------------------------
    initial begin
        read_bit(1'b0);
        rise_ns = -1.0;
        fall_ns = -1.0;
        read_bit(1'b1);
        read_bit(1'b0);

        $display("model_delay_begin");
        $display("rise_ns = %.6f", rise_ns);
        $display("fall_ns = %.6f", fall_ns);
        $display("unjudged = %0d", model.unjudged);
        $display("model_delay_end");
        $finish;
    end

endmodule
