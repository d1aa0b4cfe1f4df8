// Switched-capacitor integrator model

module integrator (
    input  logic clock,
    input  logic reset,
    input  real  self_sign,
    input  real  dc_gain,
    input  real  load_ratio,
    input  real  residual,
    input  real  clip,
    input  real  charge,
    input  real  noise,
    output real  state
);

    real transfer;
    real leak;
    real target;
    real settled;

    // Apply the finite-gain integrator leak
    // load_ratio is the sum of the input capacitors over C_I. The held state decays by
    // leak and every input charge transfers short by transfer.
    assign transfer = 1.0 / (1.0 + (1.0 + load_ratio) / dc_gain);
    assign leak = (1.0 + 1.0 / dc_gain) * transfer;

    // Settle towards the new state
    // The output starts phase 2 at self_sign * state, because the second integrator's
    // output chopper flips it, and misses its target by residual of the step.
    assign target = self_sign * leak * state + transfer * charge + noise;
    assign settled = target - residual * (target - self_sign * state);

    // Clip to the amplifier's output range
    always_ff @(posedge clock) begin
        if (reset)
            state <= 0.0;
        else if (settled > clip)
            state <= clip;
        else if (settled < -clip)
            state <= -clip;
        else
            state <= settled;
    end

endmodule
