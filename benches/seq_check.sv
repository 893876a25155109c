// Self-checking testbench of the wake-up sequencer inside the macro's real-number model.
`timescale 1ns / 1ps

// Icarus passes a string parameter on only as a literal, so the file name is a macro
`ifndef NUTRAD_PARAMS
`define NUTRAD_PARAMS "nutrad_model.params"
`endif

module seq_check;

  parameter int SEED = 1;

  localparam int  N_BIAS   = 8;
  localparam int  N_SETTLE = 18;
  localparam int  EDGE_EN    = 2;                    // PD's release passes two flops
  localparam int  EDGE_CLAMP = EDGE_EN + N_BIAS;
  localparam int  EDGE_READY = EDGE_CLAMP + N_SETTLE;
  localparam real T_CLK    = 1000.0;                 // ns, 1 MHz
  localparam real T_ASYNC  = 1.0;                    // ns from PD's rise to OFF
  localparam real T_HOLD   = 100000.0;               // ns that a code is held after READY
  localparam real V_REF    = 1.0;
  localparam real LSB      = V_REF / 256.0;

  logic       CLK = 1'b0;
  logic       PD  = 1'bx;          // raised at 1 ns, as the supplies come up
  logic [7:0] D   = 8'd255;
  real        vref = V_REF;
  real        vout, idd;
  logic       ready;
  int         checks = 0, failures = 0;

  nutrad_model #(.PARAMS(`NUTRAD_PARAMS), .N_BIAS(N_BIAS), .N_SETTLE(N_SETTLE)) dut (
      .CLK(CLK), .PD(PD), .D(D), .VREF(vref), .VOUT(vout), .READY(ready), .IDD(idd));

  wire en    = dut.seq.EN;
  wire clamp = dut.seq.CLAMP;
  wire [2:0] outputs = {en, clamp, ready};

  localparam logic [2:0] OFF = 3'b010, BIAS = 3'b110, SETTLE = 3'b100, ON = 3'b101;

  always #(T_CLK / 2) CLK = ~CLK;

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("seq_check: FAIL at %0.1f ns: %s", $realtime, what);
    end
  endfunction

  function automatic string state_name(logic [2:0] s);
    case (s)
      OFF:     return "OFF";
      BIAS:    return "BIAS";
      SETTLE:  return "SETTLE";
      ON:      return "ON";
      default: return $sformatf("{EN,CLAMP,READY}=%b", s);
    endcase
  endfunction

  // STATE AT EVERY CLOCK EDGE
  // The state after the n-th rising edge since PD fell is known from the counts alone.
  int edges = 0;
  always @(negedge PD) edges = 0;

  function automatic logic [2:0] expected(int n);
    if (n < EDGE_EN)    return OFF;
    if (n < EDGE_CLAMP) return BIAS;
    if (n < EDGE_READY) return SETTLE;
    return ON;
  endfunction

  always @(posedge CLK) begin
    if (PD === 1'b0) edges++;
    #1;
    if (PD === 1'b1)
      check(outputs === OFF, $sformatf("%s with PD high", state_name(outputs)));
    else
      check(outputs === expected(edges),
            $sformatf("%s after %0d clock edges, expected %s", state_name(outputs), edges,
                      state_name(expected(edges))));
  end

  // OFF AT PD, WITH NO CLOCK EDGE
  always @(posedge PD) begin
    #(T_ASYNC);
    check(outputs === OFF, $sformatf("%s %0.1f ns after PD rose", state_name(outputs), T_ASYNC));
  end

  // GLITCHES
  // An output may change at a rising clock edge with PD low, or at PD's rise, and once in a
  // time step.
  realtime last_clock = -1.0, last_pd = -1.0;
  realtime last_change [3] = '{-1.0, -1.0, -1.0};
  string   output_name [3] = '{"READY", "CLAMP", "EN"};

  always @(posedge CLK) last_clock = $realtime;
  always @(posedge PD) last_pd = $realtime;

  function automatic void output_changed(int k);
    bit at_clock = (PD === 1'b0) && ($realtime == last_clock);
    bit at_pd    = (PD === 1'b1) && ($realtime - last_pd <= T_ASYNC);
    check(at_clock || at_pd, $sformatf("%s changed with no clock edge or PD rise", output_name[k]));
    check($realtime != last_change[k], $sformatf("%s changed twice in one time step", output_name[k]));
    last_change[k] = $realtime;
  endfunction

  always @(ready) output_changed(0);
  always @(clamp) output_changed(1);
  always @(en)    output_changed(2);

  // SCENARIO STEPS
  task automatic after_edge(real offset);
    @(posedge CLK);
    #(offset);
  endtask

  task automatic power_down(real offset);
    after_edge(offset);
    PD = 1'b1;
  endtask

  task automatic wake_up(real offset);
    after_edge(offset);
    PD = 1'b0;
  endtask

  task automatic pulse(real offset, real width);
    after_edge(offset);
    PD = 1'b1;
    #(width);
    PD = 1'b0;
  endtask

  // Waits at most until the sequence should be over, in 1 ns steps
  task automatic wait_for(logic [2:0] state, output bit reached);
    reached = 1'b0;
    for (int t = 0; t < (EDGE_READY + 2) * int'(T_CLK); t++) begin
      if (outputs === state) begin
        reached = 1'b1;
        return;
      end
      #1;
    end
  endtask

  // With PD released and the code held, READY must come with VOUT within 0.5 LSB of where it
  // settles, and VOUT must stay there.
  real record [0:999];

  task automatic settles(logic [7:0] code);
    real at_ready, settled, worst, error;
    bit  reached;

    wait_for(ON, reached);
    check(reached, $sformatf("READY not high %0d clock periods after PD fell (code %0d)",
                             EDGE_READY + 2, code));
    if (!reached) return;

    at_ready = vout;
    foreach (record[i]) begin
      #(T_HOLD / 1000.0);
      record[i] = vout;
    end
    settled = record[999];
    worst = 0.0;
    foreach (record[i]) begin
      error = (record[i] > settled) ? record[i] - settled : settled - record[i];
      if (error > worst) worst = error;
    end
    error = (at_ready > settled) ? at_ready - settled : settled - at_ready;
    check(error <= 0.5 * LSB, $sformatf("code %0d: VOUT %0.3f LSB from its settled value when READY rose",
                                        code, (at_ready - settled) / LSB));
    check(worst <= 0.5 * LSB, $sformatf("code %0d: VOUT strays %0.3f LSB from its settled value after READY",
                                        code, worst / LSB));
    $display("seq_check: code %0d, VOUT %0.3f LSB from settled when READY rose", code,
             (at_ready - settled) / LSB);
  endtask

  task automatic in_state(logic [2:0] state, int n);
    bit reached;
    wait_for(state, reached);
    check(reached, $sformatf("%s never reached", state_name(state)));
    repeat (n) @(posedge CLK);
  endtask

  // SCENARIOS
  int         seed = SEED;
  logic [7:0] code;
  int         phase;

  initial begin
    $display("seq_check: parameters from %s, N_BIAS %0d, N_SETTLE %0d", `NUTRAD_PARAMS, N_BIAS, N_SETTLE);
    #1 PD = 1'b1;
    #(5 * T_CLK);

    // Wake-ups at full scale and at the lowest code in range
    wake_up(300.0);
    settles(D);
    power_down(700.0);
    #(20 * T_CLK);
    D = 8'd8;
    wake_up(150.0);
    settles(D);

    // A code change once ON leaves READY high
    D = 8'd128;
    #(T_HOLD);
    D = 8'd64;
    #(T_HOLD);

    // PD in each state, between clock edges
    power_down(400.0);
    #(3 * T_CLK);
    wake_up(500.0);
    in_state(BIAS, 2);
    power_down(250.0);
    #(3 * T_CLK);
    wake_up(100.0);
    in_state(SETTLE, 5);
    power_down(600.0);
    #(3 * T_CLK);
    D = 8'd128;
    wake_up(450.0);
    settles(D);

    // PD pulses shorter than a clock period: within a phase, 1 ns, and across a rising edge
    D = 8'd192;
    pulse(200.0, 300.0);
    settles(D);
    D = 8'd64;
    pulse(800.0, 1.0);
    settles(D);
    D = 8'd100;
    pulse(700.0, 600.0);
    settles(D);

    // Random codes and release phases, fixed seed
    repeat (6) begin
      power_down(100.0 + (($random(seed) & 32'h7fffffff) % 800));
      #(10 * T_CLK);
      code = $random(seed);
      D = code;
      phase = 50 + (($random(seed) & 32'h7fffffff) % 900);
      wake_up(phase);
      settles(D);
    end

    $display("seq_check: checks = %0d", checks);
    $display("seq_check: failures = %0d", failures);
    $display("seq_check: done");
    $finish;
  end

endmodule
