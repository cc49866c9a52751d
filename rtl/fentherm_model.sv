// Real-number model of the Fentherm analog core. Each generator's current is a gain
// times UT or V_REF over one rppd unit, with the gains and the unit fitted from block
// runs, so no unit count or copy ratio of the design enters it. Each ring's period is
// (a + b ln(I / 1 uA)) / I + d, with a, b and d fitted at three temperatures. The
// rings start when en_a rises, their currents settle exponentially, and both stop
// low when en_a falls.

`timescale 1ns / 1fs

// The defaults are the fit of the model bench at the typical corner.
module fentherm_model #(
    // One rppd unit, R(T) = R0 (1 + TC1 dT + TC2 dT^2) about 27 C
    parameter real UNIT_OHMS = 34671.2,
    parameter real UNIT_TC1 = 1.6549e-4,
    parameter real UNIT_TC2 = 3.983e-7,

    // PTAT core, I = G (1 + TC1 dT + TC2 dT^2) UT / R(T)
    parameter real PTAT_GAIN = 1.19959,
    parameter real PTAT_GAIN_TC1 = -2.17949e-4,
    parameter real PTAT_GAIN_TC2 = 8.79393e-7,

    // Reference generator, I = G (1 + TC1 dT + TC2 dT^2) V_REF / R(T)
    parameter real VREF = 0.3,
    parameter real REFERENCE_GAIN = 0.0475244,
    parameter real REFERENCE_GAIN_TC1 = 1.13005e-5,
    parameter real REFERENCE_GAIN_TC2 = 1.00443e-8,

    // Ring period coefficients at three temperatures, in seconds times amps,
    // seconds times amps, and seconds
    parameter real RING_COLD_C = -40.0,
    parameter real RING_MIDDLE_C = 40.0,
    parameter real RING_HOT_C = 125.0,
    parameter real RING_A_COLD = 2.49882e-13,
    parameter real RING_A_MIDDLE = 2.70291e-13,
    parameter real RING_A_HOT = 3.01243e-13,
    parameter real RING_B_COLD = -1.79931e-14,
    parameter real RING_B_MIDDLE = -2.17041e-14,
    parameter real RING_B_HOT = -2.04015e-14,
    parameter real RING_D_COLD = -1.06696e-9,
    parameter real RING_D_MIDDLE = -5.97456e-9,
    parameter real RING_D_HOT = -1.40104e-8,

    // Time for both currents to come within 1% after en_a rises
    parameter real SETTLE_SECONDS = 10.47e-6
) (
    input  real  temperature,
    input  logic en_a,
    output logic clk_ref,
    output logic clk_ptat
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real ZERO_CELSIUS = 273.15;
  localparam real NOMINAL_C = 27.0;
  localparam real MICROAMP = 1e-6;

  // Slowest start: a ring's current begins at this fraction of its final value
  localparam real FIRST_FRACTION = 0.05;

  // Generator equations

  function automatic real thermal_voltage(input real celsius);
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE;
  endfunction

  // value (1 + tc1 dT + tc2 dT^2) about 27 C
  function automatic real relative(input real value, input real tc1, input real tc2, input real celsius);
    real delta;
    delta = celsius - NOMINAL_C;
    return value * (1.0 + tc1 * delta + tc2 * delta * delta);
  endfunction

  function automatic real unit_resistance(input real celsius);
    return relative(UNIT_OHMS, UNIT_TC1, UNIT_TC2, celsius);
  endfunction

  function automatic real ptat_current(input real celsius);
    return relative(PTAT_GAIN, PTAT_GAIN_TC1, PTAT_GAIN_TC2, celsius) * thermal_voltage(celsius)
         / unit_resistance(celsius);
  endfunction

  function automatic real reference_current(input real celsius);
    return relative(REFERENCE_GAIN, REFERENCE_GAIN_TC1, REFERENCE_GAIN_TC2, celsius) * VREF
         / unit_resistance(celsius);
  endfunction

  // Ring equation

  // Quadratic through the three ring temperatures
  function automatic real across_temperature(input real celsius, input real cold, input real middle,
                                             input real hot);
    real to_cold, to_middle, to_hot;
    to_cold = celsius - RING_COLD_C;
    to_middle = celsius - RING_MIDDLE_C;
    to_hot = celsius - RING_HOT_C;
    return cold * to_middle * to_hot / ((RING_COLD_C - RING_MIDDLE_C) * (RING_COLD_C - RING_HOT_C))
         + middle * to_cold * to_hot / ((RING_MIDDLE_C - RING_COLD_C) * (RING_MIDDLE_C - RING_HOT_C))
         + hot * to_cold * to_middle / ((RING_HOT_C - RING_COLD_C) * (RING_HOT_C - RING_MIDDLE_C));
  endfunction

  // period = (a + b ln(I / 1 uA)) / I + d
  function automatic real ring_period(input real current, input real celsius);
    real a, b, d;
    a = across_temperature(celsius, RING_A_COLD, RING_A_MIDDLE, RING_A_HOT);
    b = across_temperature(celsius, RING_B_COLD, RING_B_MIDDLE, RING_B_HOT);
    d = across_temperature(celsius, RING_D_COLD, RING_D_MIDDLE, RING_D_HOT);
    return (a + b * $ln(current / MICROAMP)) / current + d;
  endfunction

  // Settled frequency ratio, f_ptat / f_ref
  function automatic real frequency_ratio(input real celsius);
    return ring_period(reference_current(celsius), celsius) / ring_period(ptat_current(celsius), celsius);
  endfunction

  // Enable and settling

  // Fraction of the final current reached, 99% after SETTLE_SECONDS
  function automatic real settled_fraction(input realtime enabled_at);
    real seconds;
    seconds = ($realtime - enabled_at) * 1e-9;
    return 1.0 - (1.0 - FIRST_FRACTION) * $exp(-seconds * $ln(100.0) / SETTLE_SECONDS);
  endfunction

  // Rings, 0 the reference ring and 1 the PTAT ring

  logic ring_clocks[2];

  function automatic real ring_current(input int ring, input real celsius);
    return ring == 0 ? reference_current(celsius) : ptat_current(celsius);
  endfunction

  for (genvar ring = 0; ring < 2; ring++) begin : rings
    initial ring_clocks[ring] = 1'b0;

    always begin : run
      realtime enabled_at;
      wait (en_a === 1'b1);
      enabled_at = $realtime;
      while (en_a === 1'b1) begin
        #(0.5e9 * ring_period(settled_fraction(enabled_at) * ring_current(ring, temperature), temperature));
        ring_clocks[ring] = en_a === 1'b1 ? !ring_clocks[ring] : 1'b0;
      end
      ring_clocks[ring] = 1'b0;
    end
  end

  assign clk_ref = ring_clocks[0];
  assign clk_ptat = ring_clocks[1];

endmodule
