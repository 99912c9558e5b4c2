// ============================================================================
//  channel_model.sv   behavioural channel for the trim-search benches
// ============================================================================

`timescale 1ns / 1ps

module channel_model #(
    parameter real THR16_E   = 1200.5,   // threshold at code 16, electrons
    parameter real STEP_E    = 34.0,     // trim DAC step, electrons a code
    parameter real ENC_E     = 115.0,    // noise on each pulse, electrons rms
    parameter real CHATTER_E = 10.0,     // band around threshold that fires twice
    parameter real DELAY_NS  = 940.0,    // calibration strobe to discriminator edge
    parameter real WIDTH_NS  = 500.0,
    parameter int  SEED      = 5813,
    parameter int  LOG_SIZE  = 2048      // strobes kept in the firing log
) (
    input  logic       cal,
    input  logic [4:0] trim,
    output logic       hit
);

    real    charge_e = 0.0;
    integer seed     = SEED;
    integer strobes  = 0;
    integer fired    = 0;
    logic   fired_log [0:LOG_SIZE-1];

    real    noise_e;
    real    excess_e;

    function automatic real threshold_e(input int code);
        return THR16_E + (code - 16) * STEP_E;
    endfunction

    initial hit = 1'b0;

    // Noise is drawn in milli-electrons, because $dist_normal returns integers.
    always @(posedge cal) begin
        strobes  = strobes + 1;
        noise_e  = $dist_normal(seed, 0, $rtoi(ENC_E * 1000.0)) / 1000.0;
        excess_e = charge_e + noise_e - threshold_e(trim);
        fired_log[(strobes - 1) % LOG_SIZE] = (excess_e > 0.0);
        if (excess_e > 0.0) begin
            fired = fired + 1;
            hit <= #(DELAY_NS) 1'b1;
            hit <= #(DELAY_NS + WIDTH_NS) 1'b0;

            // a pulse that barely crosses drops out once and fires again
            if (excess_e < CHATTER_E) begin
                hit <= #(DELAY_NS + 0.3 * WIDTH_NS) 1'b0;
                hit <= #(DELAY_NS + 0.4 * WIDTH_NS) 1'b1;
            end
        end
    end

endmodule
