// Real-number model of the Alfhiv regulated charge pump at one corner.
`timescale 1ns / 1ps

module alfhiv_model #(
  parameter real TEMP_C = 27.0,
  parameter real FIT_TEMP_C = 27.0,      // temperature of the fitted values below
  parameter real STEP_NS = 5.0,          // internal time step

  // PUMP
  parameter real F_CLK = 10.0e6,         // Hz
  parameter real ALPHA = 1.03,           // stage gain on VREG
  parameter real C_EFF = 4.5e-12,        // F, effective pump capacitance of a stage
  parameter real C_OUT = 20.0e-12,       // F, external output capacitance
  parameter real DROPOUT = 0.05,         // V, pass device fully on

  // DIVIDER
  parameter real R_DIV = 9.0e6,          // ohm, VOUT to ground
  parameter real RATIO_0 = 0.126400,
  parameter real RATIO_1 = 0.126833,
  parameter real RATIO_2 = 0.127267,
  parameter real RATIO_3 = 0.127700,
  parameter real RATIO_4 = 0.128133,
  parameter real RATIO_5 = 0.128567,
  parameter real RATIO_6 = 0.129000,
  parameter real RATIO_7 = 0.129433,
  parameter real RATIO_8 = 0.129867,
  parameter real RATIO_9 = 0.130300,
  parameter real RATIO_10 = 0.130733,
  parameter real RATIO_11 = 0.131167,
  parameter real RATIO_12 = 0.131600,
  parameter real RATIO_13 = 0.132033,
  parameter real RATIO_14 = 0.132467,
  parameter real RATIO_15 = 0.132900,
  parameter real RATIO_16 = 0.133333,
  parameter real RATIO_17 = 0.133767,
  parameter real RATIO_18 = 0.134200,
  parameter real RATIO_19 = 0.134633,
  parameter real RATIO_20 = 0.135067,
  parameter real RATIO_21 = 0.135500,
  parameter real RATIO_22 = 0.135933,
  parameter real RATIO_23 = 0.136367,
  parameter real RATIO_24 = 0.136800,
  parameter real RATIO_25 = 0.137233,
  parameter real RATIO_26 = 0.137667,
  parameter real RATIO_27 = 0.138100,
  parameter real RATIO_28 = 0.138533,
  parameter real RATIO_29 = 0.138967,
  parameter real RATIO_30 = 0.139400,
  parameter real RATIO_31 = 0.139833,

  // AMPLIFIER AND LOOP
  parameter real OFFSET = 0.0,           // V at FB, extrapolated to VREG = 0
  parameter real OFFSET_DRIFT = 0.0,     // V/C
  parameter real GAIN = 3000.0,          // VREG per volt of error at FB
  parameter real F_CROSS = 60.0e3,       // Hz, loop crossover at code 16
  parameter real PHASE_MARGIN = 74.0     // deg
) (
  input  real        vdd,      // V
  input  logic       en,
  input  real        vref,     // V
  input  logic [4:0] trim,
  input  logic       sel,
  input  real        load_ua,  // external load at VOUT, uA
  output real        vout,     // V
  output real        elec);    // V

  localparam int STAGES = 3;
  localparam real PI = 3.141592653589793;

  real ratio [0:31];
  real vreg_demand;              // amplifier output, as the VREG that it asks of the pass device
  real vreg;
  real pumped;                   // pump output with VOUT's present current, before the output pole
  real current;
  real error;
  real change;
  real dt;
  real p_amplifier;              // rad/s, dominant pole
  real p_output;                 // rad/s, second pole

  // TAP RATIOS
  initial begin
    ratio[0]  = RATIO_0;  ratio[1]  = RATIO_1;  ratio[2]  = RATIO_2;  ratio[3]  = RATIO_3;
    ratio[4]  = RATIO_4;  ratio[5]  = RATIO_5;  ratio[6]  = RATIO_6;  ratio[7]  = RATIO_7;
    ratio[8]  = RATIO_8;  ratio[9]  = RATIO_9;  ratio[10] = RATIO_10; ratio[11] = RATIO_11;
    ratio[12] = RATIO_12; ratio[13] = RATIO_13; ratio[14] = RATIO_14; ratio[15] = RATIO_15;
    ratio[16] = RATIO_16; ratio[17] = RATIO_17; ratio[18] = RATIO_18; ratio[19] = RATIO_19;
    ratio[20] = RATIO_20; ratio[21] = RATIO_21; ratio[22] = RATIO_22; ratio[23] = RATIO_23;
    ratio[24] = RATIO_24; ratio[25] = RATIO_25; ratio[26] = RATIO_26; ratio[27] = RATIO_27;
    ratio[28] = RATIO_28; ratio[29] = RATIO_29; ratio[30] = RATIO_30; ratio[31] = RATIO_31;
  end

  // LOOP POLES
  // The output pole sets the phase margin at the crossover, and the dominant pole puts the
  // crossover where the model bench fitted it, with the loop's DC gain at code 16.
  function automatic real loop_gain_at_code_16();
    return GAIN * STAGES * ALPHA * RATIO_16 / (1.0 + STAGES / (F_CLK * C_EFF * R_DIV));
  endfunction

  initial begin
    real crossover;
    crossover = 2.0 * PI * F_CROSS;
    p_output = crossover * $tan(PHASE_MARGIN * PI / 180.0);
    p_amplifier = crossover * $sqrt(1.0 + (crossover / p_output) ** 2) / loop_gain_at_code_16();
    dt = STEP_NS * 1.0e-9;
    vreg_demand = 0.0;
    vreg = 0.0;
    vout = 0.0;
    elec = 0.0;
  end

  // TIME STEP
  always #(STEP_NS) begin
    current = load_ua * 1.0e-6 + vout / R_DIV;

    if (en) begin
      error = vref + OFFSET + OFFSET_DRIFT * (TEMP_C - FIT_TEMP_C) - ratio[trim] * vout;
      vreg_demand = vreg_demand + dt * p_amplifier * (GAIN * error - vreg_demand);
      if (vreg_demand < 0.0) vreg_demand = 0.0;
      if (vreg_demand > vdd - DROPOUT) vreg_demand = vdd - DROPOUT;
      vreg = vreg_demand;

      pumped = vdd;
      for (int stage = 0; stage < STAGES; stage++)
        pumped = pumped + ALPHA * vreg - current / (F_CLK * C_EFF);

      // The pump only sources charge, so the output falls no faster than its load discharges C_OUT.
      change = dt * p_output * (pumped - vout);
      if (change < -dt * current / C_OUT) change = -dt * current / C_OUT;
      vout = vout + change;
    end else begin
      vreg_demand = 0.0;
      vreg = 0.0;
      vout = vout - dt * current / C_OUT;
    end

    if (vout < 0.0) vout = 0.0;
    elec = sel ? vout : 0.0;
  end

endmodule
