// Successive-approximation search for the output trim code, driven by the tester's compare bit.
module trim_sar (
  input  logic        clk,            // 10 MHz
  input  logic        rst_n,          // asynchronous assert, synchronous release
  input  logic        start,          // one search; ignored while busy
  input  logic [15:0] settle_cycles,  // clocks between a trial code and its compare
  input  logic        above,          // tester: output above 9.000 V + LSB/2, asynchronous
  input  logic [4:0]  stored,         // code from non-volatile memory
  output logic [4:0]  trim,           // to the macro's TRIM pins
  output logic [4:0]  result,
  output logic        busy,
  output logic        done);

  logic [4:0]  search;        // trial code
  logic [4:0]  trial_bit;
  logic [16:0] wait_count;
  logic [1:0]  above_sync;
  logic        start_last;
  logic [4:0]  kept;

  // TRIM SOURCE
  always_comb begin
    if (busy)
      trim = search;
    else if (done)
      trim = result;
    else
      trim = stored;
  end

  assign kept = above_sync[1] ? (search & ~trial_bit) : search;

  // SEARCH
  // A step lasts settle_cycles + 3 clocks. TRIM changes just after a clock edge, so the first sample
  // that follows a full settle_cycles clocks of the trial code is taken one edge later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search     <= '0;
      trial_bit  <= '0;
      wait_count <= '0;
      above_sync <= '0;
      start_last <= 1'b0;
      result     <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
    end else begin
      above_sync <= {above_sync[0], above};
      start_last <= start;

      if (!busy) begin
        if (start && !start_last) begin
          search     <= 5'b10000;
          trial_bit  <= 5'b10000;
          wait_count <= {1'b0, settle_cycles} + 17'd2;
          busy       <= 1'b1;
          done       <= 1'b0;
        end
      end else if (wait_count != '0) begin
        wait_count <= wait_count - 17'd1;
      end else if (trial_bit[0]) begin
        search <= kept;
        result <= kept;
        busy   <= 1'b0;
        done   <= 1'b1;
      end else begin
        search     <= kept | (trial_bit >> 1);
        trial_bit  <= trial_bit >> 1;
        wait_count <= {1'b0, settle_cycles} + 17'd2;
      end
    end
  end

endmodule
