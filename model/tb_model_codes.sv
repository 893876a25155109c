// Testbench of the Nutrad model: a wake-up at code 255, every code from 8 to 255, a code step.
module tb_model_codes;
  timeunit 1ns;
  timeprecision 1ps;

  localparam real T_STEP_NS  = 10.0;
  localparam real OFF_NS     = 5000.0;    // PD high before the wake-up
  localparam real WAKE_NS    = 45000.0;   // record after PD falls
  localparam real FIRST_NS   = 20000.0;   // the fall from code 255 to code 8
  localparam real HOLD_NS    = 5000.0;    // each code of the sweep
  localparam real DRIFT_NS   = 1000.0;    // VOUT's change over this end of the hold is written
  localparam real BEFORE_NS  = 2000.0;    // step record before the step
  localparam real AFTER_NS   = 20000.0;   // and after it

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       dstep = 1'b0;
  logic [7:0] code = 8'd255;
  logic       ready;
  real        vref, fclk, vout, idd, earlier;
  int         fd;

  nutrad_model #(.T_STEP_NS(T_STEP_NS)) dut (
      .CLK  (clk),
      .PD   (pd),
      .D    (code),
      .VREF (vref),
      .VOUT (vout),
      .READY(ready),
      .IDD  (idd)
  );

  function automatic int open_table(input string name, input string header);
    int handle;
    handle = $fopen(name, "w");
    if (handle == 0) $fatal(1, "tb_model_codes: cannot write %s", name);
    $fdisplay(handle, "%s", header);
    return handle;
  endfunction

  task automatic record_wake(input real duration_ns);
    repeat ($rtoi(duration_ns / T_STEP_NS)) begin
      $fdisplay(fd, "%.9e %.9e %0d %0d %.9e", $realtime * 1e-9, vout, ready, pd, idd);
      #(T_STEP_NS);
    end
  endtask

  task automatic record_step(input real duration_ns);
    repeat ($rtoi(duration_ns / T_STEP_NS)) begin
      $fdisplay(fd, "%.9e %.9e %0d", $realtime * 1e-9, vout, dstep);
      #(T_STEP_NS);
    end
  endtask

  initial begin
    if (!$value$plusargs("vref=%g", vref)) $fatal(1, "tb_model_codes: no +vref=VOLTS");
    if (!$value$plusargs("fclk=%g", fclk) || fclk <= 0.0)
      $fatal(1, "tb_model_codes: no +fclk=HZ");
    fork
      forever #(0.5e9 / fclk) clk = ~clk;
    join_none

    // PD rises after time 0, so that the sequencer's flops see its edge, and samples fall
    // half-way between the model's updates, so that no sample races one.
    #(T_STEP_NS / 4.0);
    pd = 1'b1;
    #(T_STEP_NS / 4.0);

    // WAKE-UP AT CODE 255
    fd = open_table("model_wake.dat", "time v(vout) v(ready) v(pd) idd");
    record_wake(OFF_NS);
    pd = 1'b0;
    record_wake(WAKE_NS);
    $fclose(fd);

    // EVERY CODE
    fd = open_table("model_codes.dat", "code v(vout) v(change)");
    code = 8'd8;
    #(FIRST_NS - HOLD_NS);
    for (int k = 8; k <= 255; k++) begin
      code = k[7:0];
      #(HOLD_NS - DRIFT_NS);
      earlier = vout;
      #(DRIFT_NS);
      $fdisplay(fd, "%0d %.9e %.9e", k, vout, vout - earlier);
    end
    $fclose(fd);

    // STEP FROM 64 TO 192
    code = 8'd64;
    #(AFTER_NS);
    fd = open_table("model_step.dat", "time v(vout) v(dstep)");
    record_step(BEFORE_NS);
    code  = 8'd192;
    dstep = 1'b1;
    record_step(AFTER_NS);
    $fclose(fd);
    $finish;
  end

endmodule
