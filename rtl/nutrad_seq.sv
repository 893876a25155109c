// Nutrad -- wake-up sequencer.
//
// Takes the macro from power-down to a valid output in four states, clocked from the bench:
//
//   state   entered by                               EN  CLAMP  READY
//   OFF     PD high (asynchronous, from any state)    0    1      0
//   BIAS    PD low, after a 2-flop synchroniser       1    1      0
//   SETTLE  N_BIAS cycles later                       1    0      0
//   ON      N_SETTLE cycles later                     1    0      1
//
// EN enables the bias network and the string; CLAMP holds VOUT softly at ground and the output
// stage off; READY says that VOUT is within 0.5 LSB of the code held since release.
//
// Power-up rule: PD is the only reset. There is no power-on reset, so PD must be held high
// while VDD, DVDD, VREF and IBIAS rise, and may fall only once all of them are valid. A supply
// rise with PD low leaves every flop, and so EN, CLAMP and READY, in an undefined state.
//
// Timing. PD high clears every flop asynchronously (outputs included): OFF follows within a
// gate delay, with no clock. The release of PD is synchronised by two flops on CLK: the first
// is sync1, the second is the EN bit of the state register, so BIAS starts at the second rising
// edge of CLK after PD falls (1 to 2 clock periods later). CLAMP falls N_BIAS rising edges after
// EN rises, and READY rises N_SETTLE rising edges after CLAMP falls: at 1 MHz with the default
// counts, READY comes 21 to 22 us after PD falls.
//
// Outputs. The state register is encoded as {EN, CLAMP, READY}, so each output is a flop's Q
// with no gate after it and cannot glitch. CLAMP's flop is set, not cleared, by PD (reset value
// 1). One counter, as narrow as the larger count allows, times BIAS and then SETTLE; it holds
// in OFF and ON, so nothing but the clock toggles once READY is high.
module nutrad_seq #(
    parameter int N_BIAS   = 6,   // BIAS length in CLK cycles: bias lines settle
    parameter int N_SETTLE = 14   // SETTLE length in CLK cycles: full-scale rise and settling
) (
    input  logic CLK,    // bench clock (1 MHz nominal)
    input  logic PD,     // power-down, high = off; asynchronous reset of every flop
    output logic EN,     // bias and string enable
    output logic CLAMP,  // output clamp and output stage off
    output logic READY   // wake-up done
);

  // Counter width: the least that holds N - 1 for the larger count (at least 1 bit).
  localparam int NMAX = (N_BIAS > N_SETTLE) ? N_BIAS : N_SETTLE;
  localparam int W    = (NMAX > 1) ? $clog2(NMAX) : 1;

  // Static checks: each count is at least one cycle and its terminal value fits the counter.
  if (N_BIAS < 1 || N_SETTLE < 1) begin : g_count_too_small
    $error("nutrad_seq: N_BIAS and N_SETTLE must be at least 1");
  end
  if (N_BIAS - 1 >= (1 << W) || N_SETTLE - 1 >= (1 << W)) begin : g_count_too_wide
    $error("nutrad_seq: a count does not fit the counter width W");
  end

  localparam logic [W-1:0] LAST_BIAS   = W'(N_BIAS - 1);
  localparam logic [W-1:0] LAST_SETTLE = W'(N_SETTLE - 1);

  // State encoding = output levels {EN, CLAMP, READY}.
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
