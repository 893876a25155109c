// Wake-up sequencer of the Nutrad DAC macro.
module nutrad_seq #(
    parameter int N_BIAS   = 8,   // BIAS length in CLK cycles: bias lines settle
    parameter int N_SETTLE = 18   // SETTLE length in CLK cycles: full-scale rise and settling
) (
    input  logic CLK,    // bench clock (1 MHz nominal)
    input  logic PD,     // power-down, high = off; asynchronous reset of every flop
    output logic EN,     // bias and string enable
    output logic CLAMP,  // output clamp and output stage off
    output logic READY   // wake-up done
);

  // Counter width
  localparam int NMAX = (N_BIAS > N_SETTLE) ? N_BIAS : N_SETTLE;
  localparam int W    = (NMAX > 1) ? $clog2(NMAX) : 1;

  // Parameter checks
  if (N_BIAS < 1 || N_SETTLE < 1) begin : g_count_too_small
    $error("nutrad_seq: N_BIAS and N_SETTLE must be at least 1");
  end
  if (N_BIAS - 1 >= (1 << W) || N_SETTLE - 1 >= (1 << W)) begin : g_count_too_wide
    $error("nutrad_seq: a count does not fit the counter width W");
  end

  localparam logic [W-1:0] LAST_BIAS   = W'(N_BIAS - 1);
  localparam logic [W-1:0] LAST_SETTLE = W'(N_SETTLE - 1);

  // State code is the output levels {EN, CLAMP, READY}, so no output passes through a gate.
  typedef enum logic [2:0] {
    OFF    = 3'b010,
    BIAS   = 3'b110,
    SETTLE = 3'b100,
    ON     = 3'b101
  } state_t;

  state_t         state;
  logic           sync1;  // first synchroniser flop; EN (state[2]) is the second
  logic [W-1:0]   cnt;    // cycles spent in BIAS or SETTLE, minus one

  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      sync1 <= 1'b0;
      state <= OFF;
      cnt   <= '0;
    end else begin
      sync1 <= 1'b1;
      case (state)
        OFF:
          if (sync1) state <= BIAS;
        BIAS:
          if (cnt == LAST_BIAS) begin
            state <= SETTLE;
            cnt   <= '0;
          end else begin
            cnt <= cnt + 1'b1;
          end
        SETTLE:
          if (cnt == LAST_SETTLE) begin
            state <= ON;
            cnt   <= '0;
          end else begin
            cnt <= cnt + 1'b1;
          end
        ON:
          state <= ON;
        default: begin  // an unused code (after a disturbance): restart from OFF
          state <= OFF;
          cnt   <= '0;
        end
      endcase
    end
  end

  assign {EN, CLAMP, READY} = state;

endmodule
