// Self-test sequencer for the KOBRA gain code.
module kobra_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_en,
  input  logic        cmp,
  output logic [31:0] dac,
  output logic        mute,
  output logic        az_det,
  output logic        az_cmp,
  output logic        strobe,
  output logic        sdo,
  output logic        done
);

  // STATES
  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] TRIAL  = 3'd2;
  localparam logic [2:0] SHIFT  = 3'd3;
  localparam logic [2:0] HOLD   = 3'd4;

  localparam logic [4:0] SETTLE_LAST = 5'd31;  // 32 cycles for the bias to settle
  localparam logic [4:0] TRIAL_LAST  = 5'd11;  // 12 cycles a trial
  localparam logic [4:0] SHIFT_LAST  = 5'd4;   // 5 code bits

  // Trial cycles count from 0 here, so cycle 6 of a trial is count 5
  localparam logic [4:0] AZ_DET_OFF = 5'd5;
  localparam logic [4:0] AZ_CMP_OFF = 5'd6;
  localparam logic [4:0] TONE_ON    = 5'd7;

  logic [2:0] state, state_next;
  logic [4:0] count, count_next;      // cycle within a state
  logic [2:0] trial_bit, trial_bit_next;
  logic [4:0] code, code_next;        // kept bits and the bit on trial
  logic [4:0] decided;
  logic       test_en_meta, test_en_sync;  // test_en after the first and second flop

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count;
    trial_bit_next = trial_bit;
    code_next      = code;
    decided        = code;

    if (!test_en_sync) begin
      state_next     = IDLE;
      count_next     = '0;
      trial_bit_next = 3'd4;
      code_next      = '0;
    end else begin
      case (state)
        IDLE: begin
          state_next = SETTLE;
          count_next = '0;
        end

        SETTLE: begin
          if (count == SETTLE_LAST) begin
            state_next     = TRIAL;
            count_next     = '0;
            trial_bit_next = 3'd4;
            code_next      = 5'b10000;
          end else begin
            count_next = count + 5'd1;
          end
        end

        TRIAL: begin
          if (count == TRIAL_LAST) begin
            // cmp is the latch output of this trial's strobe
            decided[trial_bit] = cmp;
            count_next = '0;
            if (trial_bit == 3'd0) begin
              state_next = SHIFT;
              code_next  = decided;
            end else begin
              trial_bit_next = trial_bit - 3'd1;
              code_next      = decided | (5'b00001 << (trial_bit - 3'd1));
            end
          end else begin
            count_next = count + 5'd1;
          end
        end

        SHIFT: begin
          if (count == SHIFT_LAST) begin
            state_next = HOLD;
            count_next = '0;
          end else begin
            count_next = count + 5'd1;
          end
        end

        default: begin
          state_next = HOLD;
          count_next = '0;
        end
      endcase
    end
  end

  // SYNCHRONISER
  // The tester moves test_en at any time, so the state machine sees it two flops later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_en_meta <= 1'b0;
      test_en_sync <= 1'b0;
    end else begin
      test_en_meta <= test_en;
      test_en_sync <= test_en_meta;
    end
  end

  // STATE REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      trial_bit <= 3'd4;
      code      <= '0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      trial_bit <= trial_bit_next;
      code      <= code_next;
    end
  end

  // OUTPUT REGISTERS
  // Outputs are decoded from the next state, so every line changes on the clock edge that starts its cycle
  logic in_trial, in_shift;
  assign in_trial = state_next == TRIAL;
  assign in_shift = state_next == SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac    <= '0;
      mute   <= 1'b0;
      az_det <= 1'b1;
      az_cmp <= 1'b1;
      strobe <= 1'b0;
      sdo    <= 1'b0;
      done   <= 1'b0;
    end else begin
      dac    <= in_trial ? 32'd1 << code_next : 32'd0;
      mute   <= in_trial && count_next < TONE_ON;
      az_det <= !(in_trial && count_next >= AZ_DET_OFF);
      az_cmp <= !(in_trial && count_next >= AZ_CMP_OFF);
      strobe <= in_trial && count_next == TRIAL_LAST;
      sdo    <= in_shift && code_next[3'd4 - count_next[2:0]];
      done   <= in_shift || state_next == HOLD;
    end
  end

endmodule
