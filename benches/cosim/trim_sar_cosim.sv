// Single-bit ports around the trim sequencer for ngspice's d_cosim, blank stored code.
`timescale 1ns / 1ps
module trim_sar_cosim #(
  parameter int SETTLE = 150
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic above,
  output logic trim4,
  output logic trim3,
  output logic trim2,
  output logic trim1,
  output logic trim0,
  output logic busy,
  output logic done);

  logic [4:0] trim;
  logic [4:0] result;

  trim_sar sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .settle_cycles(16'(SETTLE)), .above(above),
    .stored(5'd0), .trim(trim), .result(result), .busy(busy), .done(done));

  assign {trim4, trim3, trim2, trim1, trim0} = trim;

endmodule
