// Seeded Gaussian noise source

module noise_source (
    input  logic   clock,
    input  logic   reset,
    input  longint seed,
    input  real    sigma,
    output real    sample
);

    longint unsigned state;
    longint unsigned first_state;
    longint unsigned second_state;
    real gaussian;

    // Step the xorshift generator
    function automatic longint unsigned shuffle(longint unsigned value);
        value ^= value << 13;
        value ^= value >> 7;
        value ^= value << 17;
        return value;
    endfunction

    // Map to the open interval from 0 to 1
    function automatic real uniform(longint unsigned value);
        return (real'(value >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Draw a normal sample by Box-Muller
    assign first_state = shuffle(state);
    assign second_state = shuffle(first_state);
    assign gaussian = $sqrt(-2.0 * $ln(uniform(first_state))) * $cos(6.283185307179586 * uniform(second_state));

    // Hold one sample a clock
    always_ff @(posedge clock) begin
        if (reset) begin
            state <= 64'h9e3779b97f4a7c15 ^ (seed * 64'hbf58476d1ce4e5b9);
            sample <= 0.0;
        end else begin
            state <= second_state;
            sample <= sigma * gaussian;
        end
    end

endmodule
