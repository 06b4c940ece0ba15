`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real PERIOD_NS = 100.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start;
  logic [15:0] settle_cycles;
  logic        above;
  logic [4:0]  stored;
  logic [4:0]  trim;
  logic [4:0]  result;
  logic        busy;
  logic        done;

  int unknown_outputs = 0;
  int checks = 0;

  trim_sar dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  task automatic check_known(input string moment);
    logic [11:0] outputs;
    outputs = {trim, result, busy, done};
    checks++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown_outputs++;
        $display("unknown output bit %0d %s", i, moment);
      end
  endtask

  task automatic release_reset();
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  initial begin
    // Start and above stay unknown until reset is asserted, as at power-up.
    rst_n = 1'bx;
    start = 1'bx;
    above = 1'bx;
    settle_cycles = 16'd3;
    stored = 5'd21;
    #(PERIOD_NS * 1.3);

    // POWER-UP RESET
    rst_n = 1'b0;
    #1 check_known("at reset assertion");
    start = 1'b0;
    above = 1'b0;
    repeat (2) @(posedge clk);
    #1 check_known("during reset");
    release_reset();
    #1 check_known("at release");
    for (int cycle = 1; cycle <= 4; cycle++) begin
      @(posedge clk);
      #1 check_known($sformatf("%0d clocks after release", cycle));
    end

    // RESET DURING A SEARCH
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    above = 1'b1;
    repeat (7) @(posedge clk);
    #1 check_known("during the search");
    #(PERIOD_NS * 0.3) rst_n = 1'b0;
    #1 check_known("at reset assertion in a search");
    repeat (2) @(posedge clk);
    #1 check_known("during reset after a search");
    release_reset();
    for (int cycle = 1; cycle <= 4; cycle++) begin
      @(posedge clk);
      #1 check_known($sformatf("%0d clocks after release from a search", cycle));
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test finished");
    $finish;
  end

endmodule
