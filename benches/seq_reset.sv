// Reset test of the wake-up sequencer: RTL and gate netlist side by side, no X or Z after PD.
`timescale 1ns / 1ps

module seq_reset;

  localparam real T_CLK = 1000.0;  // 1 MHz
  localparam int  N_OUT = 6;       // EN, CLAMP, READY of the RTL, then of the gates

  logic CLK = 1'bx;
  logic PD  = 1'bx;
  logic en_rtl, clamp_rtl, ready_rtl;
  logic en_gate, clamp_gate, ready_gate;
  logic [N_OUT-1:0] unknown_seen = '0;
  bit   armed = 0;               // set once PD has first risen
  int   samples = 0;
  int   woke_rtl = 0, woke_gate = 0;

  nutrad_seq       rtl  (.CLK(CLK), .PD(PD), .EN(en_rtl),  .CLAMP(clamp_rtl),  .READY(ready_rtl));
  nutrad_seq_gates gate (.CLK(CLK), .PD(PD), .EN(en_gate), .CLAMP(clamp_gate), .READY(ready_gate));

  wire [N_OUT-1:0] outputs = {en_rtl, clamp_rtl, ready_rtl, en_gate, clamp_gate, ready_gate};

  // OUTPUT WATCH
  // Every change of an output is looked at, and every 10 ns as well, so that an output that
  // stays unknown without an event is seen too.
  always @(outputs) if (armed) note_unknown();
  always #10 if (armed) note_unknown();

  // Wake-ups counted, since a netlist that never leaves reset proves nothing
  always @(posedge ready_rtl) woke_rtl++;
  always @(posedge ready_gate) woke_gate++;

  function automatic void note_unknown();
    samples++;
    for (int i = 0; i < N_OUT; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown_seen[i])
          $display("seq_reset: output %s unknown (%b) at %0.1f ns", name(i), outputs[i], $realtime);
        unknown_seen[i] = 1'b1;
      end
  endfunction

  function automatic string name(int i);
    string names[N_OUT] = '{"READY (gates)", "CLAMP (gates)", "EN (gates)",
                            "READY (RTL)", "CLAMP (RTL)", "EN (RTL)"};
    return names[i];
  endfunction

  task automatic clock_cycles(int n);
    repeat (n) begin
      CLK = 1'b0;
      #(T_CLK / 2);
      CLK = 1'b1;
      #(T_CLK / 2);
    end
  endtask

  // STIMULUS
  initial begin
    // Supplies up, clock and PD unknown: nothing is judged before PD first rises
    #500;

    // PD with the clock unknown, then stopped low, then running
    PD = 1'b1;
    #1 armed = 1;
    #1999;
    CLK = 1'b0;
    #2000;
    clock_cycles(5);

    // A wake-up, then PD between clock edges with the clock stopped high
    PD = 1'b0;
    clock_cycles(40);
    CLK = 1'b1;
    #300 PD = 1'b1;
    #2000;

    // A second wake-up cut short in BIAS by a PD pulse shorter than a clock period
    PD = 1'b0;
    clock_cycles(4);
    #200 PD = 1'b1;
    #300 PD = 1'b0;
    clock_cycles(40);

    // PD released during a clock high phase while the clock runs
    PD = 1'b1;
    clock_cycles(3);
    CLK = 1'b1;
    #200 PD = 1'b0;
    #300;
    clock_cycles(40);

    $display("seq_reset: samples = %0d", samples);
    $display("seq_reset: wakeups_rtl = %0d", woke_rtl);
    $display("seq_reset: wakeups_gates = %0d", woke_gate);
    $display("seq_reset: unknown_outputs = %0d", $countones(unknown_seen));
    $display("seq_reset: done");
    $finish;
  end

endmodule
