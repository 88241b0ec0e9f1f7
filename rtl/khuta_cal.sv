// Start-up search that trims the comparator offset.
`timescale 1ns / 1ps

module khuta_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       calen,
  input  logic       done,
  input  logic       d9,
  output logic [5:0] trim,
  output logic       cal,
  output logic       caldone
);

  // RESET AND ENABLE SYNCHRONISERS
  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic       reset_n;
  logic       enable;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_sync  <= '0;
      enable_sync <= '0;
    end else begin
      reset_sync  <= {reset_sync[0], 1'b1};
      enable_sync <= {enable_sync[0], en};
    end

  assign reset_n = reset_sync[1];
  assign enable  = enable_sync[1];

  // SEARCH STATE
  logic       waiting;
  logic [3:0] count;           // wait cycles, then votes of the current step
  logic [3:0] ones;
  logic [2:0] step;            // 0 trims bit 5, 5 trims bit 0, 6 and 7 settle
  logic [5:0] code;            // trim with its MSB inverted
  logic       enable_seen;
  logic       toggle_seen;

  // DECISION CAPTURE
  // The capture clock is gated by cal so that conversions never clock it.
  // The latch is closed while done is high, because done can still be high
  // from the last conversion when cal rises.
  logic capture_enable;
  logic capture_clk;
  logic decision;
  logic decision_toggle;

  always_latch
    if (!done) capture_enable = cal;

  assign capture_clk = done & capture_enable;

  always_ff @(posedge capture_clk or negedge reset_n)
    if (!reset_n) begin
      decision        <= 1'b0;
      decision_toggle <= 1'b0;
    end else begin
      decision        <= d9;
      decision_toggle <= ~decision_toggle;
    end

  // SEARCH CLOCK GATE
  // Stopped once caldone is high, except for the edge that records a change
  // of en.
  logic search_enable;
  logic search_enable_latched;
  logic search_clk;

  assign search_enable = ~caldone | (enable ^ enable_seen);

  always_latch
    if (!clk) search_enable_latched = search_enable;

  assign search_clk = clk & search_enable_latched;

  // NEXT CODE
  // At the weakest trim step a trial one to two steps from the crossing loses
  // its majority of seven up to three times in a hundred, and any bit can meet
  // such a trial, so the binary search can end two codes off. Two settling
  // steps of nine votes follow it. The code is raised by one, and each
  // settling step lowers it by one unless its majority keeps it.
  logic       start;
  logic       bypass;
  logic       fresh;
  logic       settling;
  logic       last_vote;
  logic [4:0] tally;
  logic       keep;
  logic [5:0] trial;
  logic [5:0] searched;
  logic [5:0] next_trim;

  // A period without done leaves the toggle as last seen, so its vote is
  // taken again in the next period.
  assign fresh     = decision_toggle ^ toggle_seen;
  assign start     = enable & ~enable_seen;
  assign bypass    = ~calen & (start | ~(waiting | cal | caldone));
  assign settling  = step[2] & step[1];
  assign last_vote = count == (settling ? 4'd8 : 4'd6);
  assign tally     = {1'b0, ones} + {4'b0000, decision};
  assign keep      = tally >= (settling ? 5'd5 : 5'd4);
  assign trial     = 6'b100000 >> step;
  assign searched  = (trim & ~trial) | (keep ? trial : 6'b000000) | (trial >> 1);

  always_comb
    if (settling)
      next_trim = (keep || trim == 6'd0) ? trim : trim - 6'd1;
    else if (step == 3'd5)
      next_trim = (searched == 6'd63) ? searched : searched + 6'd1;
    else
      next_trim = searched;

  // SUCCESSIVE APPROXIMATION
  always_ff @(posedge search_clk or negedge reset_n)
    if (!reset_n) begin
      waiting     <= 1'b0;
      cal         <= 1'b0;
      caldone     <= 1'b0;
      count       <= '0;
      ones        <= '0;
      step        <= '0;
      code        <= '0;
      enable_seen <= 1'b0;
      toggle_seen <= 1'b0;
    end else begin
      enable_seen <= enable;
      toggle_seen <= decision_toggle;

      if (bypass) begin
        waiting <= 1'b0;
        cal     <= 1'b0;
        caldone <= 1'b1;
        code    <= '0;
      end else if (start) begin
        waiting <= 1'b1;
        cal     <= 1'b0;
        caldone <= 1'b0;
        count   <= '0;
        ones    <= '0;
        step    <= '0;
        code    <= '0;
      end else if (enable && waiting) begin
        if (count == 4'd2) begin  // four cycles after reset release
          waiting <= 1'b0;
          cal     <= 1'b1;
          count   <= '0;
        end else begin
          count <= count + 4'd1;
        end
      end else if (enable && cal && fresh) begin
        if (last_vote) begin
          code  <= next_trim ^ 6'b100000;
          count <= '0;
          ones  <= '0;
          step  <= step + 3'd1;
          if (step == 3'd7) begin
            cal     <= 1'b0;
            caldone <= 1'b1;
          end
        end else begin
          count <= count + 4'd1;
          ones  <= ones + {3'b000, decision};
        end
      end
    end

  // OUTPUTS
  // A cleared register reads as code 32, which is also what a simulator
  // that starts from zeros shows before the first reset edge.
  assign trim = code ^ 6'b100000;

endmodule
