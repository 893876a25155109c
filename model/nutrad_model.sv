// Real-number model of the Nutrad DAC macro, with the wake-up sequencer's own RTL.
module nutrad_model #(
    parameter string PARAMS    = "nutrad_model.params",  // file written by the model bench
    parameter int    N_BIAS    = 8,
    parameter int    N_SETTLE  = 18,
    parameter real   T_STEP_NS = 10.0,                   // update step of VOUT
    parameter real   V_OS      = 0.0                     // mismatch offset at VOUT (V)
) (
    input  logic       CLK,
    input  logic       PD,
    input  logic [7:0] D,
    input  real        VREF,   // V
    output real        VOUT,   // V
    output logic       READY,
    output real        IDD     // A, from VDD and VREF together
);
  timeunit 1ns;
  timeprecision 1ps;

  localparam real PI = 3.14159265358979;

  // PARAMETERS FROM THE FILE
  real vref_table;          // VREF of the tap table (V)
  real tap_table[0:255];    // tap voltage at each code, string and tree alone (V)
  int  first_code;          // lowest code of the tap table
  real buf_in[$];           // buffer alone in unity gain: input (V), rising
  real buf_out[$];          // and its output (V)
  real slew_up;             // V/s
  real slew_down;           // V/s
  real ugf;                 // Hz
  real tau_clamp;           // s
  real idd_off, idd_bias, idd_settle, idd_on;  // A

  // SEQUENCER
  logic en, clamp;

  nutrad_seq #(
      .N_BIAS  (N_BIAS),
      .N_SETTLE(N_SETTLE)
  ) seq (
      .CLK  (CLK),
      .PD   (PD),
      .EN   (en),
      .CLAMP(clamp),
      .READY(READY)
  );

  // SUPPLY CURRENT
  assign IDD = !en    ? idd_off
             : clamp  ? idd_bias
             : !READY ? idd_settle
             :          idd_on;

  // STATIC TRANSFER
  // Codes below the table's first code take that code's string error.
  function automatic real tap_voltage(input int code, input real vref);
    int  k;
    real string_error;
    k = (code < first_code) ? first_code : code;
    string_error = tap_table[k] - vref_table * k / 256.0;
    return vref * code / 256.0 + string_error * vref / vref_table;
  endfunction

  // Outside the buffer's sweep the error at its nearer end holds.
  function automatic real buffer_error(input real vin);
    int  low, high, middle;
    real share;
    if (vin <= buf_in[0]) return buf_out[0] - buf_in[0];
    high = buf_in.size() - 1;
    if (vin >= buf_in[high]) return buf_out[high] - buf_in[high];
    low = 0;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (buf_in[middle] <= vin) low = middle;
      else high = middle;
    end
    share = (vin - buf_in[low]) / (buf_in[high] - buf_in[low]);
    return (1.0 - share) * (buf_out[low] - buf_in[low]) + share * (buf_out[high] - buf_in[high]);
  endfunction

  function automatic real target(input int code, input real vref);
    real vtap;
    vtap = tap_voltage(code, vref);
    return vtap + buffer_error(vtap) + V_OS;
  endfunction

  // DYNAMICS
  // With CLAMP high (OFF and BIAS) the output stage is off and the soft clamp pulls VOUT to
  // ground. Otherwise VOUT moves toward its target at most at the slew rate, and as a single
  // pole of tau = 1 / (2 pi UGF) once the remaining step is small.
  task automatic update(input real dt);
    real error, change;
    if (clamp === 1'b1 || en === 1'b0) begin
      VOUT = VOUT * $exp(-dt / tau_clamp);
    end else if (en === 1'b1 && clamp === 1'b0 && !$isunknown(D)) begin
      error  = target(D, VREF) - VOUT;
      change = error * (1.0 - $exp(-dt * 2.0 * PI * ugf));
      if (change > slew_up * dt) change = slew_up * dt;
      if (change < -slew_down * dt) change = -slew_down * dt;
      VOUT = VOUT + change;
    end
  endtask

  initial begin
    read_params();
    VOUT = 0.0;
    forever begin
      update(T_STEP_NS * 1e-9);
      #(T_STEP_NS);
    end
  end

  // PARAMETER FILE
  // One entry a line: "KEY VALUE", "tap CODE VOLTS" or "buf VIN VOUT"; '#' starts a comment
  // line. A trailing word makes the line garbled, so a number with junk after it is caught.
  function automatic bit finite(input real x);
    return x == x && x - x == 0.0;
  endfunction

  localparam int N_KEYS = 9;

  function automatic string key_name(input int k);
    case (k)
      0: return "vref_table_v";
      1: return "slew_up_v_per_s";
      2: return "slew_down_v_per_s";
      3: return "ugf_hz";
      4: return "tau_clamp_s";
      5: return "idd_off_a";
      6: return "idd_bias_a";
      7: return "idd_settle_a";
      default: return "idd_on_a";
    endcase
  endfunction

  task automatic read_params();
    int    fd, count, line_number, code, index;
    string line, key, extra;
    real   first, second;
    real   value[N_KEYS];
    bit    seen[N_KEYS];
    bit    tap_seen[0:255];

    foreach (seen[k]) seen[k] = 1'b0;
    foreach (tap_seen[k]) tap_seen[k] = 1'b0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "nutrad_model: cannot open the parameter file %s", PARAMS);

    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      count = $sscanf(line, "%s", key);
      if (count < 1 || key.substr(0, 0) == "#") continue;

      if (key == "tap") begin
        count = $sscanf(line, "%s %g %g %s", key, first, second, extra);
        code  = $rtoi(first);
        if (count != 3 || first != code || code < 0 || code > 255 || !finite(second))
          $fatal(1, "nutrad_model: %s:%0d: garbled tap line: %s", PARAMS, line_number, line);
        if (tap_seen[code])
          $fatal(1, "nutrad_model: %s:%0d: code %0d given twice", PARAMS, line_number, code);
        tap_seen[code]  = 1'b1;
        tap_table[code] = second;
      end else if (key == "buf") begin
        count = $sscanf(line, "%s %g %g %s", key, first, second, extra);
        if (count != 3 || !finite(first) || !finite(second))
          $fatal(1, "nutrad_model: %s:%0d: garbled buf line: %s", PARAMS, line_number, line);
        if (buf_in.size() > 0 && first <= buf_in[buf_in.size()-1])
          $fatal(1, "nutrad_model: %s:%0d: buf input does not rise", PARAMS, line_number);
        buf_in.push_back(first);
        buf_out.push_back(second);
      end else begin
        index = -1;
        for (int k = 0; k < N_KEYS; k++) if (key == key_name(k)) index = k;
        if (index < 0)
          $fatal(1, "nutrad_model: %s:%0d: unknown key %s", PARAMS, line_number, key);
        count = $sscanf(line, "%s %g %s", key, first, extra);
        if (count != 2 || !finite(first))
          $fatal(1, "nutrad_model: %s:%0d: garbled line: %s", PARAMS, line_number, line);
        if (seen[index])
          $fatal(1, "nutrad_model: %s:%0d: %s given twice", PARAMS, line_number, key);
        seen[index]  = 1'b1;
        value[index] = first;
      end
    end
    $fclose(fd);

    // COMPLETENESS
    for (int k = 0; k < N_KEYS; k++)
      if (!seen[k]) $fatal(1, "nutrad_model: %s: no %s", PARAMS, key_name(k));
    if (!tap_seen[255]) $fatal(1, "nutrad_model: %s: no tap at code 255", PARAMS);
    first_code = 255;
    while (first_code > 0 && tap_seen[first_code-1]) first_code--;
    for (int k = 0; k < first_code; k++)
      if (tap_seen[k]) $fatal(1, "nutrad_model: %s: the taps skip code %0d", PARAMS, first_code - 1);
    if (buf_in.size() < 2) $fatal(1, "nutrad_model: %s: fewer than 2 buf points", PARAMS);

    vref_table = value[0];
    slew_up    = value[1];
    slew_down  = value[2];
    ugf        = value[3];
    tau_clamp  = value[4];
    idd_off    = value[5];
    idd_bias   = value[6];
    idd_settle = value[7];
    idd_on     = value[8];
    if (vref_table <= 0.0 || slew_up <= 0.0 || slew_down <= 0.0 || ugf <= 0.0 || tau_clamp <= 0.0)
      $fatal(1, "nutrad_model: %s: VREF, slew rates, UGF and clamp time must be positive", PARAMS);
  endtask

endmodule
