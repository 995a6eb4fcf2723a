`timescale 1ns / 1ps

module arireg_model #(
  // reference and supply monitor
  parameter real T_BIAS = 0.25e-6,
  parameter real V_BIAS_MIN = 1.5,
  parameter real VDD_FALL = 2.765,
  parameter real VDD_RISE = 2.836,
  parameter real T_MONITOR = 0.6e-6,
  parameter real V_REF_NOMINAL = 0.6,
  parameter real REF_MISSING_RATIO = 0.11,

  // error amplifier
  parameter real GM_EA = 60e-6,
  parameter real I_EA_MAX = 10e-6,

  // loop
  parameter real C_MILLER = 10.8e-12,
  parameter real C_GATE = 1.5e-12,
  parameter real F_UNITY = 500e3,
  parameter real PHASE_MARGIN = 70.0,

  // pass device, source-gate voltage at 0 and 5 mA of load
  parameter real V_GATE_0MA = 0.75,
  parameter real V_GATE_5MA = 1.1,
  parameter real I_LOAD_FULL = 5e-3,
  parameter real V_OUT_NOMINAL = 1.2,

  // divider and output
  parameter real DIVIDER_RATIO = 0.5,
  parameter real R_DIVIDER = 40e3,
  parameter real C_OUT = 100e-12,

  // power-good comparator
  parameter real V_PG_LOW = 1.14,
  parameter real T_COMPARATOR = 0.2e-6,

  // supply currents
  parameter real I_QUIESCENT = 57e-6,
  parameter real I_POWER_DOWN = 0.03e-6,
  parameter real I_LOGIC = 11.4e-6,
  parameter real I_LOGIC_SLEEP = 0.1e-6,
  parameter real V_LOGIC_MIN = 0.6,

  parameter real T_STEP = 1e-9
) (
  input real VDD,
  input real VDDL,
  input real VSS,
  input real VREF,
  input logic EN,
  input logic CLK,
  input logic RST_N,
  input real ILOAD,
  output real VOUT,
  output logic PG,
  output logic FAULT
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = T_STEP * 1e9;

  // sequencer
  // EN and RST_N reach it 1 ps late, so that a low level held from time zero
  // still gives its flip-flops the falling clear edge that Icarus would
  // otherwise schedule before they wait for it.
  logic bias_ok, vdd_ok, vout_low;
  logic en_bias, en_amp, en_pass;
  wire enable_in, reset_in_n;

  assign #0.001 enable_in = EN;
  assign #0.001 reset_in_n = RST_N;

  sequencer u_sequencer (
    .EN(enable_in),
    .CLK(CLK),
    .RST_N(reset_in_n),
    .BIAS_OK(bias_ok),
    .VDD_OK(vdd_ok),
    .VOUT_LOW(vout_low),
    .EN_BIAS(en_bias),
    .EN_AMP(en_amp),
    .EN_PASS(en_pass),
    .PG(PG),
    .FAULT(FAULT)
  );

  // level shifters, every enable low while VDDL is absent
  logic logic_up, bias_on, amp_on, pass_on;

  always_comb begin
    logic_up = VDDL - VSS > V_LOGIC_MIN;
    bias_on = logic_up && en_bias === 1'b1;
    amp_on = logic_up && en_amp === 1'b1;
    pass_on = logic_up && en_pass === 1'b1;
  end

  // pass device, i = k (v_sg - v_threshold)^2 through the two gate points
  localparam real I_BLEED = V_OUT_NOMINAL / R_DIVIDER;
  localparam real ROOT_LOW = $sqrt(I_BLEED);
  localparam real ROOT_HIGH = $sqrt(I_LOAD_FULL + I_BLEED);
  localparam real V_THRESHOLD = V_GATE_0MA - (V_GATE_5MA - V_GATE_0MA) * ROOT_LOW / (ROOT_HIGH - ROOT_LOW);
  localparam real K_PASS = ((ROOT_HIGH - ROOT_LOW) / (V_GATE_5MA - V_GATE_0MA)) ** 2;

  function automatic real gate_for(input real current);
    gate_for = V_THRESHOLD + $sqrt((current > 0.0 ? current : 0.0) / K_PASS);
  endfunction

  // loop, L(s) = w_a / (s (1 + s / w_2)) with its crossover at F_UNITY
  // Two poles give at most 90 degrees, and the Miller zero can lift the
  // margin beyond that at full load, so larger margins are taken as 89
  // degrees, where the loop settles as a single pole at F_UNITY.
  localparam real W_UNITY = 2.0 * PI * F_UNITY;
  localparam real MARGIN = (PHASE_MARGIN < 89.0 ? PHASE_MARGIN : 89.0) * PI / 180.0;
  localparam real W_2 = W_UNITY * $tan(MARGIN);
  localparam real W_A = W_UNITY / $sin(MARGIN);

  function automatic real clamp(input real value, input real limit);
    clamp = value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  // analog state
  real v_feedback, v_error, i_amplifier, v_miller, v_sg, v_drive, slew;
  real i_pass, i_demand, vout_target, dvout;
  real bias_timer, monitor_timer, comparator_timer;
  real idd, iddl;
  real ref_scale;
  logic ref_missing;
  logic supply_good, released, comparator_on, comparator_raw;

  initial begin
    VOUT = 0.0;
    v_miller = 0.0;
    v_sg = 0.0;
    i_pass = 0.0;
    bias_timer = 0.0;
    monitor_timer = 0.0;
    comparator_timer = 0.0;
    supply_good = 1'b0;
    bias_ok = 1'b0;
    vdd_ok = 1'b0;
    vout_low = 1'b1;
    idd = 0.0;
    iddl = 0.0;
  end

  always #(STEP_NS) begin
    ref_scale = (VREF - VSS) / V_REF_NOMINAL;
    ref_missing = VREF - VSS < REF_MISSING_RATIO * (VDD - VSS);

    // reference start-up
    if (bias_on && VDD - VSS > V_BIAS_MIN) begin
      bias_timer += T_STEP;
      bias_ok = bias_timer >= T_BIAS;
    end else begin
      bias_timer = 0.0;
      bias_ok = 1'b0;
    end

    // supply monitor with hysteresis
    // Both trips compare a tap of VDD with VREF, so they scale with VREF, and
    // a reference below REF_MISSING_RATIO of VDD counts as missing.
    if (VDD - VSS < VDD_FALL * ref_scale || ref_missing)
      supply_good = 1'b0;
    else if (VDD - VSS > VDD_RISE * ref_scale)
      supply_good = 1'b1;
    if (bias_on) begin
      monitor_timer += T_STEP;
      vdd_ok = supply_good && monitor_timer >= T_MONITOR;
    end else begin
      monitor_timer = 0.0;
      vdd_ok = 1'b0;
    end

    // error amplifier, output current limit
    v_feedback = DIVIDER_RATIO * VOUT;
    v_error = VREF - v_feedback;
    i_amplifier = amp_on && bias_ok ? clamp(GM_EA * v_error, I_EA_MAX) : 0.0;

    // gate: interlock, Miller slew and linear settling
    // v_miller is VOUT plus the pass device's source-gate voltage, the
    // voltage that the Miller capacitor integrates. While the gate is above
    // the threshold the output stands still and the whole current moves the
    // gate through Cc + Cgate.
    released = pass_on && amp_on && bias_ok && vdd_ok;
    if (!released) begin
      v_miller = VOUT;
      slew = 0.0;
    end else if (v_miller - VOUT < V_THRESHOLD) begin
      slew = i_amplifier / (C_MILLER + C_GATE);
    end else begin
      slew = clamp(W_A / DIVIDER_RATIO * v_error, I_EA_MAX / C_MILLER);
    end
    v_miller += slew * T_STEP;
    v_drive = v_miller - VOUT;
    if (v_drive < 0.0) begin
      v_miller = VOUT;
      v_drive = 0.0;
    end else if (v_drive > VDD - VSS) begin
      v_miller = VOUT + VDD - VSS;
      v_drive = VDD - VSS;
    end

    // output node, second pole of the loop
    // The pass device only sources, so VOUT falls no faster than the load
    // and the divider discharge C_OUT.
    i_demand = ILOAD + VOUT / R_DIVIDER;
    vout_target = v_miller - gate_for(i_demand);
    dvout = W_2 * (vout_target - VOUT) * T_STEP;
    if (v_drive < V_THRESHOLD || dvout < -i_demand / C_OUT * T_STEP)
      dvout = -i_demand / C_OUT * T_STEP;
    if (VOUT + dvout > VDD)
      dvout = VDD - VOUT;
    i_pass = C_OUT * dvout / T_STEP + i_demand;
    if (i_pass < 0.0)
      i_pass = 0.0;
    VOUT += dvout;
    if (VOUT < VSS)
      VOUT = VSS;
    v_sg = i_pass > 0.0 ? gate_for(i_pass) : v_drive;

    // power-good comparator, disabled output reads as VOUT low
    comparator_on = amp_on && bias_ok;
    comparator_raw = !comparator_on || VOUT < V_PG_LOW * ref_scale;
    if (!comparator_on) begin
      vout_low = 1'b1;
      comparator_timer = 0.0;
    end else if (comparator_raw != vout_low) begin
      comparator_timer += T_STEP;
      if (comparator_timer >= T_COMPARATOR) begin
        vout_low = comparator_raw;
        comparator_timer = 0.0;
      end
    end else
      comparator_timer = 0.0;

    // supply currents
    idd = i_pass + (bias_on ? I_QUIESCENT - I_BLEED : I_POWER_DOWN);
    iddl = EN === 1'b1 ? I_LOGIC : I_LOGIC_SLEEP;
  end

endmodule
