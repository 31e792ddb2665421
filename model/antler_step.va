// antler-step behavioural model

`include "constants.vams"
`include "disciplines.vams"

module antler_step_model(VDD, VSS, RFIN, RFOUT, RANGE);
    inout VDD, VSS, RFIN, RFOUT, RANGE;
    electrical VDD, VSS, RFIN, RFOUT, RANGE;
    electrical response, slope;

    // high range
    parameter real r_in_high = 50 from (0:inf);       // ohm
    parameter real r_out_high = 50 from (0:inf);      // ohm
    parameter real gain_high = 4.0 from (0:inf);      // V/V, open circuit
    parameter real f_pole_high = 5e9 from (0:inf);    // Hz
    parameter real q_pole_high = 0.5 from (0:inf);    // 1

    // low range
    parameter real r_in_low = 50 from (0:inf);        // ohm
    parameter real r_out_low = 50 from (0:inf);       // ohm
    parameter real gain_low = 2.0 from (0:inf);       // V/V, open circuit
    parameter real f_pole_low = 5e9 from (0:inf);     // Hz
    parameter real q_pole_low = 0.5 from (0:inf);     // 1

    // output compression
    parameter real v_sat = 1.0 from (0:inf);          // V, open circuit

    real high, r_in, r_out, gain, omega, q_pole;

    analog begin
        // select range
        high = V(RANGE, VSS) > 0.5 * V(VDD, VSS);
        r_in = high ? r_in_high : r_in_low;
        r_out = high ? r_out_high : r_out_low;
        gain = high ? gain_high : gain_low;
        omega = 2 * `M_PI * (high ? f_pole_high : f_pole_low);
        q_pole = high ? q_pole_high : q_pole_low;

        // input port
        I(RFIN, VSS) <+ V(RFIN, VSS) / r_in;

        // two poles: y''/omega^2 + y'/(q omega) + y = v(RFIN)
        // The slope node holds y'/omega, and both nodes are unit conductances.
        I(response) <+ ddt(V(response)) / omega - V(slope);
        I(slope) <+ ddt(V(slope)) / omega + V(slope) / q_pole + V(response) - V(RFIN, VSS);

        // compressed Thevenin source behind the output port
        I(RFOUT, VDD) <+ (V(RFOUT, VDD) - v_sat * tanh(gain * V(response) / v_sat)) / r_out;
    end
endmodule
