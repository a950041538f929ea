// CMS sequencer for one column read.
//
// A rising edge on start while idle runs one read: pixel reset and settling, the reset frame
// (a dumped sample 0, M sample slots of 32 clocks, a 16-clock hold slot), the transfer pulse and
// settling, then the signal frame in the same form. Every output is a flip-flop that resets to 0
// and is loaded from the decode of the next state, so no output can glitch. The clamp and the
// integrator reset are closed while idle, so they leave active low (clamp_n, phi_r_n). The read
// takes 352 + 64 M clocks.

`timescale 1ns / 1ps

module cms_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [2:0] log2_m,
    output logic       busy,
    output logic       done,
    output logic       row_rst,
    output logic       row_tx,
    output logic       clamp_n,
    output logic       phi_r_n,
    output logic       phi_1,
    output logic       phi_1d,
    output logic       phi_2,
    output logic       phi_2d,
    output logic       hold_rst,
    output logic       hold_sig,
    output logic [3:0] c2_code
);

  typedef enum logic [3:0] {
    IDLE,
    PIXEL_RESET,
    RESET_SETTLE,
    RESET_FRAME,
    RESET_HOLD,
    TRANSFER,
    SIGNAL_SETTLE,
    SIGNAL_FRAME,
    SIGNAL_HOLD
  } state_t;

  state_t     state, state_next;
  logic [5:0] count, count_next;
  logic [7:0] sample, sample_next;
  logic [2:0] m_code;
  logic       start_last;
  logic       start_edge;
  logic [7:0] last_sample;
  logic [4:0] k;
  logic       in_frame;

  assign start_edge  = start && !start_last;
  assign last_sample = 8'd1 << m_code;

  // Next state
  always_comb begin
    state_next  = state;
    count_next  = count + 6'd1;
    sample_next = sample;

    case (state)
      IDLE: begin
        count_next  = '0;
        sample_next = '0;
        if (start_edge) state_next = PIXEL_RESET;
      end

      PIXEL_RESET, RESET_SETTLE, TRANSFER, SIGNAL_SETTLE:
        if (count == 6'd63) begin
          count_next = '0;
          case (state)
            PIXEL_RESET:  state_next = RESET_SETTLE;
            RESET_SETTLE: state_next = RESET_FRAME;
            TRANSFER:     state_next = SIGNAL_SETTLE;
            default:      state_next = SIGNAL_FRAME;
          endcase
        end

      RESET_FRAME, SIGNAL_FRAME:
        if (count == 6'd31) begin
          count_next = '0;
          if (sample == last_sample) begin
            sample_next = '0;
            if (state == RESET_FRAME) state_next = RESET_HOLD;
            else state_next = SIGNAL_HOLD;
          end else begin
            sample_next = sample + 8'd1;
          end
        end

      RESET_HOLD, SIGNAL_HOLD:
        if (count == 6'd15) begin
          count_next = '0;
          if (state == RESET_HOLD) state_next = TRANSFER;
          else state_next = IDLE;
        end

      default: begin
        count_next  = '0;
        sample_next = '0;
        state_next  = IDLE;
      end
    endcase
  end

  // Phase decode of the next state, loaded into the output flops below
  assign k        = count_next[4:0];
  assign in_frame = (state_next == RESET_FRAME) || (state_next == SIGNAL_FRAME);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      count      <= '0;
      sample     <= '0;
      m_code     <= '0;
      start_last <= 1'b1;
      busy       <= 1'b0;
      done       <= 1'b0;
      row_rst    <= 1'b0;
      row_tx     <= 1'b0;
      clamp_n    <= 1'b0;
      phi_r_n    <= 1'b0;
      phi_1      <= 1'b0;
      phi_1d     <= 1'b0;
      phi_2      <= 1'b0;
      phi_2d     <= 1'b0;
      hold_rst   <= 1'b0;
      hold_sig   <= 1'b0;
      c2_code    <= '0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      sample     <= sample_next;
      start_last <= start;

      busy     <= state_next != IDLE;
      row_rst  <= state_next == PIXEL_RESET;
      row_tx   <= state_next == TRANSFER;
      phi_1    <= in_frame && k >= 5'd1 && k <= 5'd13;
      phi_1d   <= in_frame && k >= 5'd1 && k <= 5'd14;
      phi_2    <= in_frame && k >= 5'd17 && k <= 5'd29;
      phi_2d   <= in_frame && k >= 5'd17 && k <= 5'd30;
      hold_rst <= state_next == RESET_HOLD && count_next < 6'd14;
      hold_sig <= state_next == SIGNAL_HOLD && count_next < 6'd14;

      // Sample 0 is taken with the integrator still in reset, so its charge is dumped
      phi_r_n <= in_frame && sample_next != 8'd0
                 || state_next == RESET_HOLD || state_next == SIGNAL_HOLD;

      // The clamp opens after the first reset sample is taken and before its transfer
      clamp_n <= !(state_next == IDLE || state_next == PIXEL_RESET || state_next == RESET_SETTLE
                   || state_next == RESET_FRAME && sample_next == 8'd0 && k < 5'd16);

      // M and the C2 code are taken only at start, which falls while phi_r_n is low
      if (state == IDLE && start_edge) begin
        m_code <= log2_m;
        done   <= 1'b0;
        case (log2_m)
          3'd4:    c2_code <= 4'd1;
          3'd5:    c2_code <= 4'd3;
          3'd6:    c2_code <= 4'd7;
          3'd7:    c2_code <= 4'd15;
          default: c2_code <= 4'd0;
        endcase
      end else if (state == SIGNAL_HOLD && state_next == IDLE) begin
        done <= 1'b1;
      end
    end
  end

endmodule
