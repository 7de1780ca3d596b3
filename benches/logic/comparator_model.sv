// ----------------------------------------------------------------------
// comparator_model.sv  behavioural integrator and hysteretic comparator
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module comparator_model #(
    parameter real THRESHOLD_UV = 2900.0,  // A_th at tt
    parameter real TIME_NS      = 8000.0,  // C_int V_trip / I_th
    parameter real TRIP_V       = 0.30,
    parameter real HYSTERESIS_V = 0.03,
    parameter real STEP_NS      = 50.0
) (
    input  logic        biased,
    input  logic        release_integrator,
    input  logic [15:0] amplitude_uv,
    output logic        cmp
);

    real level;

    initial begin
        level = 0.0;
        cmp   = 1'bx;
    end

    // The output is unknown with no bias, so that a sequencer which lets
    // it through before ready shows an unknown WAKE.
    always #(STEP_NS) begin
        if (biased !== 1'b1) begin
            level = 0.0;
            cmp   = 1'bx;
        end else begin
            if (release_integrator !== 1'b1)
                level = 0.0;
            else
                level = level + TRIP_V * (amplitude_uv / THRESHOLD_UV - 1.0) * STEP_NS / TIME_NS;

            // Clamps
            if (level < 0.0) level = 0.0;
            if (level > 1.8) level = 1.8;

            // Hysteresis
            if (level >= TRIP_V)
                cmp = 1'b1;
            else if (level <= TRIP_V - HYSTERESIS_V || cmp === 1'bx)
                cmp = 1'b0;
        end
    end

endmodule
