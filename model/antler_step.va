// antler-step behavioural model

`include "constants.vams"
`include "disciplines.vams"

module antler_step_model(VDD, VSS, RFIN, RFOUT, RANGE);
    inout VDD, VSS, RFIN, RFOUT, RANGE;
    electrical VDD, VSS, RFIN, RFOUT, RANGE;
    electrical lift, second_lift, response, slope;

    // high range
    parameter real r_in_high = 50 from (0:inf);       // ohm
    parameter real r_out_high = 50 from (0:inf);      // ohm
    parameter real gain_high = 4.0 from (0:inf);      // V/V, open circuit, in band
    parameter real shelf_high = 1.0 from (0:inf);     // V/V, gain below the shelf over gain in band
    parameter real f_shelf_high = 30e6 from (0:inf);  // Hz, upper corner of the shelf
    parameter real couple_high = 1.0 from (0:inf);    // V/V, second section, C_C's droop when below 1
    parameter real f_couple_high = 150e6 from (0:inf); // Hz
    parameter real f_pole_high = 5e9 from (0:inf);    // Hz
    parameter real q_pole_high = 0.5 from (0:inf);    // 1

    // low range
    parameter real r_in_low = 50 from (0:inf);        // ohm
    parameter real r_out_low = 50 from (0:inf);       // ohm
    parameter real gain_low = 2.0 from (0:inf);       // V/V, open circuit, in band
    parameter real shelf_low = 1.0 from (0:inf);      // V/V
    parameter real f_shelf_low = 30e6 from (0:inf);   // Hz
    parameter real leg_low = 1.0 from (0:inf);        // V/V, second shelf of the switched R_F1 leg
    parameter real f_leg_low = 60e6 from (0:inf);     // Hz
    parameter real f_pole_low = 5e9 from (0:inf);     // Hz
    parameter real q_pole_low = 0.5 from (0:inf);     // 1

    // output compression
    parameter real v_sat = 1.0 from (0:inf);          // V, open circuit

    real high, r_in, r_out, gain, shelf, f_shelf, second, f_second, omega, q_pole, coupled, shaped;

    analog begin
        // select range
        high = V(RANGE, VSS) > 0.5 * V(VDD, VSS);
        r_in = high ? r_in_high : r_in_low;
        r_out = high ? r_out_high : r_out_low;
        gain = high ? gain_high : gain_low;
        shelf = high ? shelf_high : shelf_low;
        f_shelf = high ? f_shelf_high : f_shelf_low;
        second = high ? couple_high : leg_low;
        f_second = high ? f_couple_high : f_leg_low;
        omega = 2 * `M_PI * (high ? f_pole_high : f_pole_low);
        q_pole = high ? q_pole_high : q_pole_low;

        // input port
        I(RFIN, VSS) <+ V(RFIN, VSS) / r_in;

        // coupling sections
        // Each is y = u + w with w'/omega_c + w = (depth - 1) u, omega_c at the lower
        // corner f/depth, so (s + depth omega_c)/(s + omega_c): flat in band and
        // depth times the band gain well below f/depth. A depth below 1 is a droop.
        I(lift) <+ ddt(V(lift)) / (2 * `M_PI * f_shelf / shelf) + V(lift) - (shelf - 1) * V(RFIN, VSS);
        coupled = V(RFIN, VSS) + V(lift);
        I(second_lift) <+ ddt(V(second_lift)) / (2 * `M_PI * f_second / second) + V(second_lift) - (second - 1) * coupled;
        shaped = coupled + V(second_lift);

        // two poles: y''/omega^2 + y'/(q omega) + y = shaped
        // The slope node holds y'/omega, and both nodes are unit conductances.
        I(response) <+ ddt(V(response)) / omega - V(slope);
        I(slope) <+ ddt(V(slope)) / omega + V(slope) / q_pole + V(response) - shaped;

        // compressed Thevenin source behind the output port
        I(RFOUT, VDD) <+ (V(RFOUT, VDD) - v_sat * tanh(gain * V(response) / v_sat)) / r_out;
    end
endmodule
