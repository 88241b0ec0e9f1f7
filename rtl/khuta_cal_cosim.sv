// Offset search with one input and one output vector for ngspice d_cosim.
`timescale 1ns / 1ps

module khuta_cal_cosim (
  input  logic [5:0] inputs,   // clk rst_n en calen done d9
  output logic [7:0] outputs   // trim[5:0] cal caldone
);

  khuta_cal search (
    .clk     (inputs[5]),
    .rst_n   (inputs[4]),
    .en      (inputs[3]),
    .calen   (inputs[2]),
    .done    (inputs[1]),
    .d9      (inputs[0]),
    .trim    (outputs[7:2]),
    .cal     (outputs[1]),
    .caldone (outputs[0])
  );

endmodule
