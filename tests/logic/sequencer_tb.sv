`timescale 1ns / 1ps
`include "corners.svh"

module sequencer_tb;

  parameter int CORNER = 0;                // 0 tt, 1 slow_cold, 2 fast_hot
  parameter bit LARGEST_COUNT = 1;         // search once with a settle count of 65535

  localparam real PERIOD_NS = 100.0;
  localparam real TARGET_V = 9.0;
  localparam real C_OUT = 20.0e-12;        // F, outside the macro
  localparam real R_DIVIDER = 9.0e6;       // ohm

  // Accuracy cases use 250 clocks (25 us) a step. A trial code that lowers the output leaves the
  // pump nothing to pull VOUT down with, so the output falls through its load: with no external load
  // the divider's 1 uA alone discharges 20 pF at 0.05 V/us, and a search that starts from a stored
  // code 31 falls 0.46 V to its first trial in about 9 us. The loop's slow tail then decays with
  // about 3 us, and five of those bring the last 30 mV under 0.3 mV.
  localparam int SETTLE_ACCURATE = 250;

  // The largest count takes 33 ms of simulated time a search, so it runs once, on the nominal part at tt.
  localparam int SETTLE_LARGEST = 65535;

  // Accept the second nearest code when the two codes lie this close to equal distance.
  localparam real TIE_V = 0.5e-3;

  function automatic string corner_name();
    case (CORNER)
      0: return "tt";
      1: return "slow_cold";
      default: return "fast_hot";
    endcase
  endfunction

  // CLOCK AND SEQUENCER
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] settle_cycles = SETTLE_ACCURATE;
  logic        above;
  logic [4:0]  stored = 5'd0;
  logic [4:0]  trim, result;
  logic        busy, done;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  trim_sar sequencer (
    .clk(clk), .rst_n(rst_n), .start(start), .settle_cycles(settle_cycles), .above(above),
    .stored(stored), .trim(trim), .result(result), .busy(busy), .done(done));

  // PART
  // An input offset at FB is applied as the same shift of VREF, which the loop cannot tell apart.
  real        vdd, vref_part = 1.2, load_part = 10.0;
  real        vout, elec;
  logic       bench_drives = 1'b0;
  logic [4:0] bench_code = 5'd16;
  logic [4:0] part_trim;

  assign part_trim = bench_drives ? bench_code : trim;

  generate
    if (CORNER == 0) begin : part_tt
      initial vdd = `ALFHIV_TT_VDD;
      alfhiv_model #(.TEMP_C(`ALFHIV_TT_TEMP), `ALFHIV_TT) part (
        .vdd(vdd), .en(1'b1), .vref(vref_part), .trim(part_trim), .sel(1'b0), .load_ua(load_part),
        .vout(vout), .elec(elec));
    end else if (CORNER == 1) begin : part_slow_cold
      initial vdd = `ALFHIV_SLOW_COLD_VDD;
      alfhiv_model #(.TEMP_C(`ALFHIV_SLOW_COLD_TEMP), `ALFHIV_SLOW_COLD) part (
        .vdd(vdd), .en(1'b1), .vref(vref_part), .trim(part_trim), .sel(1'b0), .load_ua(load_part),
        .vout(vout), .elec(elec));
    end else begin : part_fast_hot
      initial vdd = `ALFHIV_FAST_HOT_VDD;
      alfhiv_model #(.TEMP_C(`ALFHIV_FAST_HOT_TEMP), `ALFHIV_FAST_HOT) part (
        .vdd(vdd), .en(1'b1), .vref(vref_part), .trim(part_trim), .sel(1'b0), .load_ua(load_part),
        .vout(vout), .elec(elec));
    end
  endgenerate

  // TESTER
  // The averaging window closes 30 ns after each rising clock edge, so `above` never changes on an
  // edge of the sequencer's clock.
  real  setpoint = TARGET_V;
  real  lsb = 0.029;
  real  window_area = 0.0, window_start = 0.0, last_vout = 0.0, last_change = 0.0;
  real  period_average = 0.0;
  logic average_above = 1'b0;

  always @(vout) begin
    window_area = window_area + last_vout * ($realtime - last_change);
    last_vout = vout;
    last_change = $realtime;
  end

  always @(posedge clk) begin
    #30;
    window_area = window_area + last_vout * ($realtime - last_change);
    last_change = $realtime;
    period_average = window_area / ($realtime - window_start);
    window_area = 0.0;
    window_start = $realtime;
    average_above = period_average > setpoint + lsb / 2.0;
  end

  // SCRIPTED TESTER
  // Answers script_early until half a clock before the settle count has run from the last change of
  // TRIM, and script_late from then on, so that a compare on an earlier sample takes the other branch.
  logic script_early = 1'b0, script_late = 1'b0, script_above = 1'b0;
  real  trim_changed_at = 0.0, flip_after = 50.0;

  always @(trim) begin
    trim_changed_at = $realtime;
    script_above = script_early;
    fork
      begin
        #(flip_after);
        script_above = ($realtime - trim_changed_at >= flip_after - 0.001) ? script_late : script_early;
      end
    join_none
  end

  // TESTER SELECT
  localparam int AVERAGE = 0, SCRIPTED = 1, FIXED = 2;
  int   tester = AVERAGE;
  logic fixed_above = 1'b0;

  assign above = tester == SCRIPTED ? script_above : tester == FIXED ? fixed_above : average_above;

  // CASES
  string case_name;
  int    cases = 0, failures = 0, misses = 0;

  task automatic begin_case(input string name);
    case_name = name;
    misses = 0;
  endtask

  task automatic check(input logic condition, input string what);
    if (condition !== 1'b1) begin
      misses++;
      $display("FAIL %s: %s (at %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  task automatic end_case;
    cases++;
    if (misses > 0) failures++;
    else $display("pass %s", case_name);
  endtask

  // LADDER
  // The static output of every code, as the tester's period average once two averages 1 us apart
  // agree within 30 uV.
  real ladder [0:31];

  task automatic read_steady(output real level, output logic steady);
    real previous;
    previous = -1.0;
    steady = 1'b0;
    for (int tries = 0; tries < 200 && !steady; tries++) begin
      repeat (10) @(posedge clk);
      #31;
      steady = previous >= 0.0 && (period_average - previous < 30e-6 && previous - period_average < 30e-6);
      previous = period_average;
    end
    level = period_average;
  endtask

  task automatic measure_ladder(input string part_name);
    logic steady, every_steady, rising;
    real level;
    begin_case({part_name, ", static output of every code"});
    bench_drives = 1'b1;
    every_steady = 1'b1;
    for (int code = 0; code < 32; code++) begin
      bench_code = code;
      read_steady(level, steady);
      ladder[code] = level;
      if (!steady) every_steady = 1'b0;
    end
    bench_drives = 1'b0;
    check(every_steady, "the output did not settle at every code");
    rising = 1'b1;
    for (int code = 1; code < 32; code++)
      if (ladder[code] <= ladder[code - 1]) rising = 1'b0;
    check(rising, $sformatf("the output does not rise with every code (code 0 %.4f V, 16 %.4f V, 31 %.4f V)",
                            ladder[0], ladder[16], ladder[31]));
    end_case;
  endtask

  // The step between the two codes around the set-point.
  function automatic real step_at(input real level);
    for (int code = 1; code < 32; code++)
      if (ladder[code] > level) return ladder[code] - ladder[code - 1];
    return ladder[31] - ladder[30];
  endfunction

  function automatic logic nearest(input int code, input real level);
    real best;
    best = 1.0e9;
    for (int other = 0; other < 32; other++)
      if ((ladder[other] - level) ** 2 < best ** 2)
        best = ladder[other] > level ? ladder[other] - level : level - ladder[other];
    return (ladder[code] > level ? ladder[code] - level : level - ladder[code]) <= best + TIE_V;
  endfunction

  function automatic int nearest_code(input real level);
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if ((ladder[code] - level) ** 2 < (ladder[best] - level) ** 2) best = code;
    return best;
  endfunction

  // SEQUENCER CONTROL
  task automatic reset_sequencer(input logic [4:0] code);
    @(negedge clk);
    #20 rst_n = 1'b0;
    stored = code;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // SEARCH
  // Starts a search with one start pulse and follows it to done, recording each trial code on TRIM
  // and the clock on which it appeared. start_mode 1 pulses start again at three points during the
  // search, and 2 holds start high until the search ends.
  logic [4:0] trial_code [0:7];
  int         trial_cycle [0:7];
  int         trials, busy_cycles;

  task automatic search(input int settle, input int start_mode);
    int limit;
    logic protocol;
    settle_cycles = settle;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = start_mode == 2;
    if (!busy) @(negedge clk);
    check(busy === 1'b1, "busy did not rise within two clocks of start");
    check(done === 1'b0, "done stayed high after start");

    trials = 0;
    busy_cycles = 0;
    limit = 5 * (settle + 3) + 4;
    while (busy === 1'b1 && busy_cycles <= limit) begin
      if (trials == 0 || trim !== trial_code[trials - 1]) begin
        if (trials < 8) begin
          trial_code[trials] = trim;
          trial_cycle[trials] = busy_cycles;
        end
        trials++;
      end
      if (done !== 1'b0) check(1'b0, "done high during the search");
      busy_cycles++;
      @(negedge clk);
      start = start_mode == 2 ||
              (start_mode == 1 && (busy_cycles == 1 || busy_cycles == settle + 3 || busy_cycles == 3 * settle + 7));
    end
    start = 1'b0;

    check(busy === 1'b0, $sformatf("still busy after %0d clocks", busy_cycles));
    check(done === 1'b1, "done did not rise when busy fell");
    check(trim === result, $sformatf("TRIM %0d is not the result %0d at done", trim, result));
    check(busy_cycles >= 5 * (settle + 2) && busy_cycles <= 5 * (settle + 3),
          $sformatf("busy for %0d clocks, not %0d to %0d", busy_cycles, 5 * (settle + 2), 5 * (settle + 3)));
    check(trials == 5, $sformatf("%0d trial codes on TRIM, not 5", trials));

    protocol = trials == 5 && trial_code[0] === 5'b10000;
    for (int bit_index = 1; bit_index < 5 && bit_index < trials; bit_index++) begin
      logic [4:0] kept, cleared;
      kept = trial_code[bit_index - 1] | (5'b10000 >> bit_index);
      cleared = (trial_code[bit_index - 1] & ~(5'b10000 >> (bit_index - 1))) | (5'b10000 >> bit_index);
      if (trial_code[bit_index] !== kept && trial_code[bit_index] !== cleared) protocol = 1'b0;
    end
    if (trials == 5 && result !== trial_code[4] && result !== (trial_code[4] & 5'b11110)) protocol = 1'b0;
    check(protocol, $sformatf("trial codes %0d %0d %0d %0d %0d and result %0d are not a search from the MSB",
                              trial_code[0], trial_code[1], trial_code[2], trial_code[3], trial_code[4], result));

    for (int step = 0; step < trials && step < 5; step++) begin
      int length;
      length = (step == trials - 1 || step == 4) ? busy_cycles - trial_cycle[step]
                                                 : trial_cycle[step + 1] - trial_cycle[step];
      check(length >= settle + 2 && length <= settle + 3,
            $sformatf("trial %0d lasted %0d clocks, not %0d or %0d", step, length, settle + 2, settle + 3));
    end
  endtask

  // TRIM must stay on the result with done high while stored and `above` change.
  task automatic check_held(input int clocks);
    logic [4:0] held;
    logic kept_result;
    int saved_tester;
    held = result;
    kept_result = 1'b1;
    saved_tester = tester;
    tester = FIXED;
    for (int cycle = 0; cycle < clocks; cycle++) begin
      @(negedge clk);
      fixed_above = cycle[1];
      if (cycle % 16 == 5) stored = stored + 5'd7;
      if (trim !== held || result !== held || done !== 1'b1 || busy !== 1'b0) kept_result = 1'b0;
    end
    tester = saved_tester;
    check(kept_result, $sformatf("TRIM, result, busy or done moved within %0d clocks after done", clocks));
  endtask

  // ACCURACY
  // A search on the part from a steady output at the stored code, against the nearest code of the
  // part's ladder.
  task automatic nearest_search(input string name, input int settle, input logic [4:0] from_code,
                                input real level);
    begin_case(name);
    setpoint = level;
    lsb = step_at(level);
    tester = AVERAGE;
    reset_sequencer(from_code);
    repeat (300) @(posedge clk);
    search(settle, 0);
    check(nearest(result, level),
          $sformatf("result %0d at %.4f V, nearest code %0d at %.4f V to the set-point %.4f V",
                    result, ladder[result], nearest_code(level), ladder[nearest_code(level)], level));
    check_held(20);
    end_case;
    setpoint = TARGET_V;
  endtask

  task automatic set_part(input real offset_mv, input real vref, input real load_ua);
    vref_part = vref + offset_mv * 1.0e-3;
    load_part = load_ua;
  endtask

  function automatic string part_name(input real offset_mv, input real vref, input real load_ua);
    return $sformatf("%s, offset %0d mV, VREF %.3f V, %0d uA", corner_name(), $rtoi(offset_mv), vref,
                     $rtoi(load_ua));
  endfunction

  // Set-points 0.1 and 0.9 LSB above the code just below the target. The set-point moves rather than
  // the part, so that its distance from the code edge is exact.
  task automatic edge_searches(input string name);
    int below;
    real step;
    below = 0;
    for (int code = 0; code < 32; code++) if (ladder[code] <= TARGET_V) below = code;
    if (below == 31) below = 30;
    step = ladder[below + 1] - ladder[below];
    nearest_search($sformatf("%s, set-point 0.1 LSB above code %0d", name, below), SETTLE_ACCURATE, 5'd16,
                   ladder[below] + 0.1 * step);
    nearest_search($sformatf("%s, set-point 0.9 LSB above code %0d", name, below), SETTLE_ACCURATE, 5'd16,
                   ladder[below] + 0.9 * step);
  endtask

  // FALL THROUGH THE LOAD
  // A code 8 steps lower must take at least the time that the load and the divider need to discharge
  // 20 pF, less a margin for the loop's own undershoot.
  task automatic fall_case(input real load_ua);
    real low, high, expected_ns, fell_at;
    logic steady;
    begin_case($sformatf("%s, output falls through a %0d uA load after the MSB step", corner_name(),
                         $rtoi(load_ua)));
    set_part(0.0, 1.2, load_ua);
    bench_drives = 1'b1;
    bench_code = 5'd16;
    read_steady(high, steady);
    bench_code = 5'd8;
    fell_at = $realtime;
    low = ladder[8];
    while (vout > high - 0.9 * (high - low) && $realtime - fell_at < 50.0e3) #5;
    fell_at = $realtime - fell_at;
    expected_ns = C_OUT * 0.9 * (high - low) / (load_ua * 1.0e-6 + high / R_DIVIDER) * 1.0e9;
    check(fell_at >= 0.7 * expected_ns,
          $sformatf("fell 90%% of %.0f mV in %.0f ns, the load allows no less than %.0f ns",
                    (high - low) * 1.0e3, fell_at, expected_ns));
    read_steady(low, steady);
    bench_drives = 1'b0;
    end_case;
  endtask

  // PROTOCOL
  task automatic scripted_case(input int settle, input logic early, input logic late);
    logic [4:0] expected;
    expected = late ? 5'd0 : 5'd31;
    begin_case($sformatf("%s, settle %0d, compare sample taken after the settle count, above %0d then %0d",
                         corner_name(), settle, early, late));
    tester = SCRIPTED;
    script_early = early;
    script_late = late;
    flip_after = (settle - 0.5) * PERIOD_NS;
    reset_sequencer(5'd3);
    repeat (4) @(posedge clk);
    search(settle, 0);
    check(result === expected, $sformatf("result %0d, not %0d", result, expected));
    tester = AVERAGE;
    end_case;
  endtask

  task automatic short_settle_case(input int settle);
    begin_case($sformatf("%s, settle %0d, protocol only", corner_name(), settle));
    tester = AVERAGE;
    reset_sequencer(5'd16);
    repeat (300) @(posedge clk);
    search(settle, 0);
    check_held(50);
    end_case;
  endtask

  task automatic start_ignored_case(input int start_mode);
    if (start_mode == 1) begin_case($sformatf("%s, start pulsed three times during a search", corner_name()));
    else begin_case($sformatf("%s, start held high during a search", corner_name()));
    tester = AVERAGE;
    reset_sequencer(5'd16);
    repeat (300) @(posedge clk);
    search(SETTLE_ACCURATE, start_mode);
    check(nearest(result, TARGET_V), $sformatf("result %0d, nearest code %0d", result,
                                               nearest_code(TARGET_V)));
    check_held(20);
    end_case;
  endtask

  task automatic reset_during_search_case;
    logic follows;
    begin_case($sformatf("%s, reset during a search", corner_name()));
    tester = AVERAGE;
    reset_sequencer(5'd21);
    repeat (300) @(posedge clk);
    settle_cycles = SETTLE_ACCURATE;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (2 * SETTLE_ACCURATE + 7) @(negedge clk);
    check(busy === 1'b1, "not busy in the third trial");
    #23 rst_n = 1'b0;
    #1;
    check(trim === 5'd21 && busy === 1'b0 && done === 1'b0 && result === 5'd0,
          $sformatf("on reset TRIM %0d, busy %b, done %b, result %0d, not 21, 0, 0, 0", trim, busy, done, result));
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    follows = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(negedge clk);
      if (cycle == 20) stored = 5'd6;
      #1;
      if (trim !== stored || busy !== 1'b0 || done !== 1'b0 || result !== 5'd0) follows = 1'b0;
    end
    check(follows, "after reset, TRIM did not follow stored with busy, done and result low");
    repeat (300) @(posedge clk);
    search(SETTLE_ACCURATE, 0);
    check(nearest(result, TARGET_V), $sformatf("search after the reset ended on %0d, nearest code %0d",
                                               result, nearest_code(TARGET_V)));
    end_case;
  endtask

  // From power-up: stored until start, then the result until the next reset.
  task automatic stored_code_case;
    logic follows;
    logic [4:0] found;
    begin_case($sformatf("%s, stored code after reset, result held after done", corner_name()));
    check(trim === stored && busy === 1'b0 && done === 1'b0 && result === 5'd0,
          $sformatf("in reset TRIM %b, busy %b, done %b, result %b", trim, busy, done, result));
    rst_n = 1'b1;
    follows = 1'b1;
    tester = FIXED;
    for (int cycle = 0; cycle < 60; cycle++) begin
      @(negedge clk);
      fixed_above = cycle[2];
      if (cycle == 30) stored = 5'd25;
      #1;
      if (trim !== stored || busy !== 1'b0 || done !== 1'b0) follows = 1'b0;
    end
    check(follows, "TRIM did not follow stored before the first start");
    tester = AVERAGE;
    repeat (300) @(posedge clk);
    search(SETTLE_ACCURATE, 0);
    found = result;
    check_held(500);
    reset_sequencer(5'd12);
    #1;
    check(trim === 5'd12 && done === 1'b0 && result === 5'd0,
          $sformatf("after the next reset TRIM %0d, done %b, result %0d, not 12, 0, 0", trim, done, result));
    end_case;
  endtask

  // MAIN
  initial begin
    string name;
    real offsets [0:2];
    real references [0:2];
    offsets = '{-8.0, 0.0, 8.0};
    references = '{1.164, 1.2, 1.236};
    stored = 5'd21;

    set_part(0.0, 1.2, 10.0);
    repeat (3) @(negedge clk);
    stored_code_case;

    name = part_name(0.0, 1.2, 10.0);
    measure_ladder(name);
    reset_during_search_case;
    start_ignored_case(1);
    start_ignored_case(2);
    short_settle_case(0);
    short_settle_case(1);
    scripted_case(1, 1'b1, 1'b0);
    scripted_case(1, 1'b0, 1'b1);
    scripted_case(2, 1'b1, 1'b0);
    scripted_case(2, 1'b0, 1'b1);
    scripted_case(SETTLE_ACCURATE, 1'b1, 1'b0);
    scripted_case(SETTLE_ACCURATE, 1'b0, 1'b1);
    if (LARGEST_COUNT)
      nearest_search({name, ", settle 65535"}, SETTLE_LARGEST, 5'd16, TARGET_V);

    fall_case(0.0);
    fall_case(10.0);

    foreach (references[r])
      foreach (offsets[o]) begin
        set_part(offsets[o], references[r], 10.0);
        name = part_name(offsets[o], references[r], 10.0);
        measure_ladder(name);
        nearest_search({name, ", from code 0"}, SETTLE_ACCURATE, 5'd0, TARGET_V);
        if (offsets[o] == 0.0) edge_searches(name);
      end

    set_part(0.0, 1.2, 0.0);
    name = part_name(0.0, 1.2, 0.0);
    measure_ladder(name);
    nearest_search({name, ", from code 31"}, SETTLE_ACCURATE, 5'd31, TARGET_V);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
