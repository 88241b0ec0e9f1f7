// Reset testbench that counts unknown outputs of the offset search in Icarus.
`timescale 1ns / 1ps

// Each case holds its own search from power-up, so every one of them starts
// with unknown state as well as unknown inputs.
module khuta_cal_reset_case #(
  parameter bit CALEN      = 1'b1,
  parameter bit EN         = 1'b1,
  parameter bit DEAD       = 1'b0,
  parameter int TOGGLE_AT  = 0,
  parameter int RESTORE_AT = 0
) (
  output logic [7:0] unknown,
  output logic [7:0] last,      // trim, cal and caldone at the end
  output int         checks,
  output bit         finished
);

  logic       clk;
  logic       rst_n;
  logic       en;
  logic       calen;
  logic       done;
  logic       d9;
  logic [5:0] trim;
  logic       cal;
  logic       caldone;
  logic [7:0] outputs;
  bit         running  = 1'b0;
  bit         checking = 1'b0;

  khuta_cal dut (.*);

  assign outputs = {trim, cal, caldone};

  // CLOCK
  always begin
    #25;
    if (running) clk = 1'b0;
    #75;
    if (running) clk = 1'b1;
  end

  // COMPARATOR
  always @(negedge clk)
    if (running && en && !DEAD) begin
      #3 d9 = trim < 6'd40;
      #2 done = 1'b1;
    end

  always @(posedge clk)
    if (running) begin
      #1 done = 1'b0;
    end

  // OUTPUT CHECK
  always begin
    #5;
    if (checking) begin
      checks++;
      for (int b = 0; b < 8; b++)
        if ($isunknown(outputs[b])) unknown[b] = 1'b1;
    end
  end

  // RUN
  // Inputs are unknown first, then driven and reset, then the mode runs.
  task automatic run();
    checking = 1'b0;
    running  = 1'b0;
    {clk, rst_n, en, calen, done, d9} = 'x;
    #300;

    running = 1'b1;
    clk     = 1'b1;
    done    = 1'b0;
    d9      = 1'b0;
    en      = EN;
    calen   = CALEN;
    rst_n   = 1'b0;
    #1 checking = 1'b1;
    #339 rst_n = 1'b1;

    for (int k = 1; k <= 150; k++) begin
      @(posedge clk);
      if (k == TOGGLE_AT || k == RESTORE_AT) #30 en = ~en;
    end
    checking = 1'b0;
    last     = outputs;
  endtask

  initial begin
    unknown  = 8'h00;
    checks   = 0;
    finished = 1'b0;
    run();
    run();
    finished = 1'b1;
  end

endmodule

module khuta_cal_reset_tb;

  localparam int CASES = 6;

  logic [7:0] unknown [CASES];
  logic [7:0] last [CASES];
  int         checks [CASES];
  bit         finished [CASES];

  khuta_cal_reset_case #(.CALEN(1'b1), .EN(1'b1))
    search (.unknown(unknown[0]), .last(last[0]), .checks(checks[0]), .finished(finished[0]));
  khuta_cal_reset_case #(.CALEN(1'b1), .EN(1'b1), .DEAD(1'b1))
    dead_comparator (.unknown(unknown[1]), .last(last[1]), .checks(checks[1]), .finished(finished[1]));
  khuta_cal_reset_case #(.CALEN(1'b1), .EN(1'b0), .TOGGLE_AT(60))
    enable_low_at_release (.unknown(unknown[2]), .last(last[2]), .checks(checks[2]), .finished(finished[2]));
  khuta_cal_reset_case #(.CALEN(1'b1), .EN(1'b1), .TOGGLE_AT(25), .RESTORE_AT(40))
    enable_drop_mid_search (.unknown(unknown[3]), .last(last[3]), .checks(checks[3]), .finished(finished[3]));
  khuta_cal_reset_case #(.CALEN(1'b0), .EN(1'b1))
    calibration_off (.unknown(unknown[4]), .last(last[4]), .checks(checks[4]), .finished(finished[4]));
  khuta_cal_reset_case #(.CALEN(1'b0), .EN(1'b0), .TOGGLE_AT(30))
    calibration_off_enable_low (.unknown(unknown[5]), .last(last[5]), .checks(checks[5]), .finished(finished[5]));

  string names [CASES] = '{"search", "dead_comparator", "enable_low_at_release",
                           "enable_drop_mid_search", "calibration_off",
                           "calibration_off_enable_low"};

  initial begin
    int total;
    wait (finished[0] && finished[1] && finished[2] && finished[3] && finished[4] && finished[5]);
    total = 0;
    for (int i = 0; i < CASES; i++) begin
      $display("case %s: %0d unknown output bits in %0d checks, ends with code %0d, cal %b, caldone %b",
               names[i], $countones(unknown[i]), checks[i], last[i][7:2], last[i][1], last[i][0]);
      total += $countones(unknown[i]);
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
