// Real-number model of the self-test path from the taps to the latch.
`timescale 1ns / 1ps

module kobra_selftest (
  input  real         rfin_v,     // tone amplitude at rfin
  input  real         rfout_v,    // tone amplitude at rfout
  input  logic [31:0] dac,
  input  logic        mute,
  input  logic        az_det,
  input  logic        az_cmp,
  input  logic        strobe,
  output logic        cmp
);

  `include "kobra_fit.svh"

  // DESIGN VALUES
  localparam real GAIN_STEP_DB = 0.5;           // gain a code; the detectors square, so the string steps 10^(-0.05)
  localparam int  REPLICA_CODE = 4;             // the replica string's fixed tap, 10^(-0.2)
  localparam real MUTE_LEAK_IN = 0.177;         // 100 ohm switch against 577 ohm and the port's 25 ohm, over the unmuted 0.806
  localparam real MUTE_LEAK_OUT = 0.195;        // 100 ohm switch against the divider's 537 ohm, over the unmuted 0.403
  localparam real GAIN_STAGE_OFFSET_IN_V = 40e-3;
  localparam real GAIN_STAGE_OFFSET_OUT_V = -40e-3;
  localparam real LATCH_DELAY_NS = 1.0;         // resolve time the latch is sized for at slow_cold

  localparam int INPUT = 0;
  localparam int OUTPUT = 1;

  // STATIC EQUATIONS
  // The fitted law is read at the gain stage's output, so it carries the stage's own compression
  function automatic real square_law(input real amplitude);
    return DET_GAIN_PER_V2 * amplitude ** 2 / (1.0 + (amplitude / DET_SAT_V) ** 6) ** (1.0 / 3.0);
  endfunction

  function automatic real tap_gain(input int side);
    return side == INPUT ? TAP_IN_GAIN : TAP_OUT_GAIN;
  endfunction

  function automatic real mute_leak(input int side);
    return side == INPUT ? MUTE_LEAK_IN : MUTE_LEAK_OUT;
  endfunction

  function automatic real gain_stage(input int side, input real signal);
    return signal + (side == INPUT ? GAIN_STAGE_OFFSET_IN_V : GAIN_STAGE_OFFSET_OUT_V);
  endfunction

  function automatic real string_ratio(input int code);
    return 10.0 ** (-GAIN_STEP_DB * code / 10.0);
  endfunction

  // Gain-stage output with the tone on, the muted squarer output stored
  function automatic real branch(input int side, input real port_v);
    real amplitude;
    amplitude = tap_gain(side) * port_v;
    return gain_stage(side, square_law(amplitude) - square_law(mute_leak(side) * amplitude));
  endfunction

  // Preamp input, (pbp - pbn) - (pap - pan), less what az_cmp stored with the taps muted
  function automatic real preamp_signal(input int code, input real rfin, input real rfout);
    return string_ratio(code) * (branch(OUTPUT, rfout) - gain_stage(OUTPUT, 0.0))
         - string_ratio(REPLICA_CODE) * (branch(INPUT, rfin) - gain_stage(INPUT, 0.0));
  endfunction

  // The rfout amplitude at which the latch turns high at this code, or -1 where none does.
  // The search spans 20 dB either side of rfin, because far beyond DET_SAT_V the
  // muted and unmuted squarer outputs meet again.
  function automatic real balance_rfout_v(input int code, input real rfin);
    real low, high, middle;
    low = 0.1 * rfin;
    high = 10.0 * rfin;
    if (preamp_signal(code, rfin, high) <= CMP_OFFSET_V) return -1.0;
    if (preamp_signal(code, rfin, low) > CMP_OFFSET_V) return 0.0;
    repeat (60) begin
      middle = $sqrt(low * high);
      if (preamp_signal(code, rfin, middle) > CMP_OFFSET_V) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  // TAPS
  real detector_in_v, detector_out_v;
  assign detector_in_v = tap_gain(INPUT) * rfin_v * (mute === 1'b1 ? MUTE_LEAK_IN : 1.0);
  assign detector_out_v = tap_gain(OUTPUT) * rfout_v * (mute === 1'b1 ? MUTE_LEAK_OUT : 1.0);

  // DETECTORS
  // Each squarer output moves toward the law at its input with one time constant.
  real law_target [0:1];
  real law_from [0:1];
  real law_since [0:1];                         // ns
  real stored_squarer [0:1];

  initial begin
    for (int side = 0; side < 2; side++) begin
      law_target[side] = 0.0;
      law_from[side] = 0.0;
      law_since[side] = 0.0;
      stored_squarer[side] = 0.0;
    end
  end

  function automatic real squarer_now(input int side);
    real elapsed_s;
    elapsed_s = ($realtime - law_since[side]) * 1e-9;
    return law_target[side] + (law_from[side] - law_target[side]) * $exp(-elapsed_s / DET_TAU_S);
  endfunction

  // Real nets start as NaN before their drivers run, so a squarer that holds one
  // restarts from its new target, settled.
  task automatic retarget(input int side, input real amplitude);
    law_from[side] = squarer_now(side);
    law_since[side] = $realtime;
    law_target[side] = square_law(amplitude);
    if (law_from[side] != law_from[side]) law_from[side] = law_target[side];
  endtask

  always @(detector_in_v) retarget(INPUT, detector_in_v);
  always @(detector_out_v) retarget(OUTPUT, detector_out_v);

  // DETECTOR AUTOZERO
  // While az_det is high the far side of the capacitors sits at the reference, so the stage sees no signal
  always @(negedge az_det) begin
    stored_squarer[INPUT] = squarer_now(INPUT);
    stored_squarer[OUTPUT] = squarer_now(OUTPUT);
  end

  function automatic real stage_now(input int side);
    return gain_stage(side, az_det === 1'b0 ? squarer_now(side) - stored_squarer[side] : 0.0);
  endfunction

  // DAC AND REPLICA
  function automatic int one_hot_code(input logic [31:0] lines);
    int found;
    found = -1;
    if ($isunknown(lines) || $countones(lines) != 1) return -1;
    for (int n = 0; n < 32; n++)
      if (lines[n]) found = n;
    return found;
  endfunction

  function automatic real preamp_now(input int code);
    return string_ratio(code) * stage_now(OUTPUT) - string_ratio(REPLICA_CODE) * stage_now(INPUT);
  endfunction

  // COMPARATOR AUTOZERO
  real stored_preamp = 0.0;
  logic stored_valid = 1'b0;

  always @(negedge az_cmp) begin
    stored_valid = one_hot_code(dac) >= 0;
    stored_preamp = stored_valid ? preamp_now(one_hot_code(dac)) : 0.0;
  end

  always @(posedge az_cmp) stored_valid = 1'b0;

  // LATCH
  // A strobe in autozero, with no single DAC tap on or with no number at the preamp leaves the latch undecided
  always @(posedge strobe) begin
    logic decision;
    real difference;
    difference = one_hot_code(dac) < 0 ? 0.0 : preamp_now(one_hot_code(dac)) - stored_preamp;
    if (az_cmp !== 1'b0 || !stored_valid || one_hot_code(dac) < 0 || difference != difference)
      decision = 1'bx;
    else
      decision = difference > CMP_OFFSET_V;
    cmp <= #(LATCH_DELAY_NS) decision;
  end

endmodule
