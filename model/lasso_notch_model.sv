// lasso-notch loop model

module lasso_notch_model (
    input  logic       clock,
    input  logic       reset,
    input  real        u,
    input  longint     seed,

    // First integrator
    input  real        int1_dc_gain,
    input  real        int1_residual,
    input  real        int1_clip,
    input  real        int1_ktc_sigma,
    input  real        int1_amplifier_sigma,
    input  real        int1_input_weight,
    input  real        int1_x2_weight,
    input  real        int1_own_weight,
    input  real        int1_load_ratio,
    input  real        int1_dac_weight [7],

    // Second integrator
    input  real        int2_dac_weight [7],
    input  real        int2_dc_gain,
    input  real        int2_residual,
    input  real        int2_clip,
    input  real        int2_ktc_sigma,
    input  real        int2_amplifier_sigma,
    input  real        int2_input_weight,
    input  real        int2_x1_weight,
    input  real        int2_load_ratio,

    // Quantizer
    input  real        comparator_offset [7],

    output real        x1,
    output real        x2,
    output logic [2:0] code
);

    logic [6:0] therm;
    real dac1_level;
    real dac2_level;
    real charge1;
    real charge2;
    real sigma1;
    real sigma2;
    real noise1;
    real noise2;

    // Quantize x1
    quantizer flash (.level(x1), .offset(comparator_offset), .therm(therm));

    // Drive both DACs from the thermometer code
    dac dac1 (.therm(therm), .weight(int1_dac_weight), .level(dac1_level));
    dac dac2 (.therm(therm), .weight(int2_dac_weight), .level(dac2_level));

    // Sum the input charges
    // x1[n+1] = (1 - a) x1[n] - x2[n] + a v[n] + u[n]
    // x2[n+1] = -x2[n] + (3/8) x1[n] + (5/8) v[n] + u[n]
    assign charge1 = int1_input_weight * u - int1_x2_weight * x2 - int1_own_weight * x1 + dac1_level;
    assign charge2 = int2_input_weight * u + int2_x1_weight * x1 + dac2_level;

    // Draw kT/C and amplifier noise
    // Both are white and independent, so one draw carries their summed variance.
    assign sigma1 = $sqrt(int1_ktc_sigma ** 2 + int1_amplifier_sigma ** 2);
    assign sigma2 = $sqrt(int2_ktc_sigma ** 2 + int2_amplifier_sigma ** 2);
    noise_source noise_int1 (.clock(clock), .reset(reset), .seed(2 * seed + 1),
                             .sigma(sigma1), .sample(noise1));
    noise_source noise_int2 (.clock(clock), .reset(reset), .seed(2 * seed + 2),
                             .sigma(sigma2), .sample(noise2));

    // Integrate
    // The second integrator is chopped, so its held state enters with a sign of -1.
    integrator int1 (.clock(clock), .reset(reset), .self_sign(1.0), .dc_gain(int1_dc_gain),
                     .load_ratio(int1_load_ratio), .residual(int1_residual), .clip(int1_clip),
                     .charge(charge1), .noise(noise1), .state(x1));
    integrator int2 (.clock(clock), .reset(reset), .self_sign(-1.0), .dc_gain(int2_dc_gain),
                     .load_ratio(int2_load_ratio), .residual(int2_residual), .clip(int2_clip),
                     .charge(charge2), .noise(noise2), .state(x2));

    // Register the output code
    always_ff @(posedge clock) begin
        if (reset)
            code <= 3'd0;
        else
            code <= 3'($countones(therm));
    end

endmodule
