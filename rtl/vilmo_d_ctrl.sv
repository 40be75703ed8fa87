// ---------------------------------------------------------------------------
// vilmo_d_ctrl.sv   VILMO-D controller, coarse search and fine steps
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module vilmo_d_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        below,
  input  logic        far_below,
  input  logic        far_above,
  output logic [63:0] coarse,
  output logic [14:0] fine
);

  // -------------------------------------------------------------------------
  // Steps, in fine units of the code
  // -------------------------------------------------------------------------
  localparam logic [10:0] FULL         = 11'd1039;
  localparam logic [3:0]  KICK_SHIFT   = 4'd1;
  localparam logic [3:0]  RAMP_SHIFT   = 4'd6;
  localparam logic [3:0]  FIRST_SHIFT  = 4'd8;
  // The search after the wake ramp starts at four coarse units. The ramp
  // leaves VOUT up to 150 mV high at ff, and at 0.1 mA the domain takes
  // 1.5 us to come down; a first upward step of eight units with its kick
  // of two strides put it up again by 160 mV and missed the 3 us wake-up
  // (loop model, ff, 0.1 mA: 3.9 us at eight units, 2.8 us at four).
  localparam logic [3:0]  WAKE_SHIFT   = 4'd6;

  // Fifteen coarse units draw 9.3 mA at most at ff with VOUT at 0 in the
  // loop model, which bounds the wake inrush near 10 mA.
  localparam logic [10:0] WAKE_CEILING = 11'd240;

  // A load near 5 mA holds VOUT low against the ceiling at ss and tt. After
  // this many cycles at the ceiling the ramp goes on by one coarse unit every
  // second cycle, slowly enough that the array carries little more than the
  // load, and it arrives near the balance code (loop model, 5 mA wake-up:
  // 2.1 us and 7.5 mA at ss).
  localparam logic [5:0]  WAKE_DWELL   = 6'd24;
  localparam logic [3:0]  HEAVY_SHIFT  = 4'd4;

  localparam logic [1:0]  RAMP   = 2'd0;
  localparam logic [1:0]  SEARCH = 2'd1;
  localparam logic [1:0]  TRACK  = 2'd2;

  // -------------------------------------------------------------------------
  // Reset synchroniser
  // -------------------------------------------------------------------------
  // Assertion is asynchronous; release reaches the state two edges later.
  logic armed, released;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed    <= 1'b0;
      released <= 1'b0;
    end else begin
      armed    <= 1'b1;
      released <= armed;
    end

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------
  logic [10:0] level;
  logic [1:0]  mode;
  logic [3:0]  shift;
  logic        rising;
  logic        raise;
  logic [5:0]  dwell;

  logic        reversal;

  assign reversal = rising ? !below : below;

  // -------------------------------------------------------------------------
  // Next level
  // -------------------------------------------------------------------------
  // Every move is a power of two that saturates at 0 or at a ceiling, so one
  // shifter and one adder serve every mode and the kick. A separate adder for
  // each step gave 761 cells in make synth, this one 515.
  logic [3:0]  step_shift;
  logic        step_up;
  logic        step_hold;
  logic [10:0] ceiling, next_level;

  function automatic logic [10:0] move(input logic [10:0] from, input logic [3:0] by_shift,
                                       input logic up, input logic [10:0] top);
    logic [11:0] sum;
    sum = up ? {1'b0, from} + (12'd1 << by_shift) : {1'b0, from} - (12'd1 << by_shift);
    if (up)
      return (sum > {1'b0, top}) ? top : sum[10:0];
    else
      return (sum[11] || sum == '0) ? 11'd0 : sum[10:0];
  endfunction

  always_comb begin
    ceiling    = FULL;
    step_shift = '0;
    step_up    = below;
    step_hold  = 1'b0;
    case (mode)
      RAMP:
        if (dwell >= WAKE_DWELL) begin
          step_shift = HEAVY_SHIFT;
          step_up    = 1'b1;
          step_hold  = !dwell[0];
        end else begin
          ceiling    = WAKE_CEILING;
          step_shift = RAMP_SHIFT;
          step_up    = 1'b1;
        end
      SEARCH:
        if (!reversal)
          step_shift = shift;
        else if (shift != '0)
          step_shift = shift - 4'd1;
      default:
        if (far_below || far_above) begin
          step_shift = FIRST_SHIFT;
          step_up    = far_below;
        end
    endcase
    next_level = step_hold ? level : move(level, step_shift, step_up, ceiling);
  end

  // -------------------------------------------------------------------------
  // Mode, stride and level
  // -------------------------------------------------------------------------
  always_ff @(posedge clk or negedge released)
    if (!released) begin
      level  <= '0;
      mode   <= RAMP;
      shift  <= FIRST_SHIFT;
      rising <= 1'b1;
      raise  <= 1'b0;
      dwell  <= '0;
    end else begin
      case (mode)

        // wake ramp to the inrush ceiling
        // A light load ends the ramp with the code at 0, because the ceiling
        // is several times its balance code at ff. A heavy one ends it near
        // balance, and the search goes on from there.
        RAMP:
          if (!below && dwell >= WAKE_DWELL) begin
            mode   <= SEARCH;
            shift  <= HEAVY_SHIFT;
            rising <= 1'b0;
          end else if (!below) begin
            mode   <= SEARCH;
            shift  <= WAKE_SHIFT;
            rising <= 1'b0;
            level  <= '0;
          end else if (dwell >= WAKE_DWELL) begin
            dwell  <= (dwell == 6'd63) ? WAKE_DWELL : dwell + 6'd1;
            level  <= next_level;
          end else begin
            level  <= next_level;
            if (level == WAKE_CEILING)
              dwell <= dwell + 6'd1;
          end

        // search, halving at each reversal
        // The stride runs on below 16 coarse units into single fine steps, and the
        // output carries a kick of two strides. With two samples of delay a
        // search that halves the stride alone lets VOUT's excursions grow at
        // light load, where the domain is a pure integrator.
        SEARCH: begin
          raise <= below;
          level <= next_level;
          if (reversal && shift == '0) begin
            mode   <= TRACK;
          end else if (reversal) begin
            shift  <= shift - 4'd1;
            rising <= below;
          end
        end

        // fine steps with the proportional kick
        default: begin
          level <= next_level;
          if (far_below || far_above) begin
            mode   <= SEARCH;
            shift  <= FIRST_SHIFT;
            rising <= far_below;
            raise  <= far_below;
          end else begin
            raise  <= below;
          end
        end

      endcase
    end

  // -------------------------------------------------------------------------
  // Output code and decoders
  // -------------------------------------------------------------------------
  logic [10:0] code;
  logic [6:0]  coarse_count;
  logic [3:0]  fine_count;

  assign code         = (mode == RAMP) ? level : move(level, shift + KICK_SHIFT, raise, FULL);
  assign coarse_count = code[10:4];
  assign fine_count   = code[3:0];

  always_comb begin
    for (int i = 0; i < 64; i++)
      coarse[i] = coarse_count > 7'(i);
    for (int j = 0; j < 15; j++)
      fine[j] = fine_count > 4'(j);
  end

endmodule
