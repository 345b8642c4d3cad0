// Hodra channel real-number model

`timescale 1ns / 1fs

module hodra_model
  import hodra_model_pkg::*;
(
    input  logic              clk,
    input  logic              rst_n,
    input  logic              long,
    input  logic [7:0]        member,
    input  logic              freeze,
    input  logic [4:0]        offset_trim,
    input  logic [3:0]        gain_trim,
    input  real               vin,
    output real               vout,
    output logic              sample,

    // simulation controls
    input  channel_parameters parameters,
    input  logic              advance,
    input  real               step,
    input  logic              noise_on,
    input  longint unsigned   seed,
    output real               weighted_input  // chip-weighted integral of vin since reset (V s)
);

  logic straight, crossed, reset, phi_a, phi_b, precharge;

  hodra_sequencer sequencer (
      .clk(clk), .rst_n(rst_n), .long(long), .member(member), .freeze(freeze),
      .straight(straight), .crossed(crossed), .reset(reset), .sample(sample),
      .phi_a(phi_a), .phi_b(phi_b), .precharge(precharge)
  );

  // Switch state of the coming step
  // advance rises at each step boundary and falls in the middle of the step.
  // No clock edge falls mid-step, so sampling the sequencer here never races
  // its own update at a boundary.
  real  polarity = 0.0;
  logic shorted = 1'b0;
  int   offset_code = 0;
  int   gain_code = 0;

  always @(negedge advance) begin
    if (straight && crossed) $fatal(1, "hodra_model: straight and crossed both high at %0t", $realtime);
    polarity = straight ? 1.0 : crossed ? -1.0 : 0.0;
    shorted = reset;
    offset_code = int'(offset_trim);
    gain_code = int'(gain_trim);
  end

  // Noise
  // The density is an estimate from ngspice .noise with the mixer static,
  // because devices are silent in a transient. It is drawn as white noise of
  // that one-sided density, band-limited to half the step rate.
  normal_source noise = new(0);

  // Integrate the step that ends now
  // The mixed input is trapezoidal in vin, and the leak term is trapezoidal
  // in vout, which is exact to second order and stable for any A0.
  real vin_before = 0.0;
  real time_constant, voffset, mixed, drive, leak;

  initial vout = 0.0;
  initial weighted_input = 0.0;

  always @(posedge advance) begin
    // Restart the noise in reset, so that one seed always gives one record
    if (!rst_n) noise.restart(seed);

    time_constant = parameters.resistance * parameters.capacitance[gain_code];
    voffset = parameters.offset[offset_code];

    // Reset shorts the feedback, so the output sits at the offset level
    if (shorted) begin
      vout = voffset;
      weighted_input = 0.0;

    // d vout/dt = (p vin + voffset + n) / (R C) - vout / (A0(vout) R C)
    end else if (polarity != 0.0) begin
      mixed = polarity * (vin_before + vin) / 2.0;
      drive = mixed + voffset;
      if (noise_on) drive += parameters.noise_density * $sqrt(1.0 / (2.0 * step)) * noise.next();
      leak = step / (gain_at(parameters, vout) * time_constant);
      vout = (vout * (1.0 - leak / 2.0) + drive * step / time_constant) / (1.0 + leak / 2.0);
      if (vout > parameters.saturation) vout = parameters.saturation;
      if (vout < -parameters.saturation) vout = -parameters.saturation;
      weighted_input += mixed * step;
    end

    // With the mixer open in the hold quarter, vout holds
    vin_before = vin;
  end

endmodule
