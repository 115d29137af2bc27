// alblna behavioural model

`include "constants.vams"
`include "disciplines.vams"

module alblna(rfin, rfout, det_in, det_out);
    inout rfin, rfout, det_in, det_out;
    electrical rfin, rfout, det_in, det_out;
    electrical input_series, input_node, base1;
    electrical tank1, tank1_loss, interstage, input2_series, input2_node, base2;
    electrical tank2, tank2_loss;
    electrical hold_in, hold_out;

    // The defaults are the tt card's values, which make cards writes here.

    // input network
    parameter real c_pad_in = 1.5503751e-13 from [0:inf);
    parameter real l_in = 5.6252051e-10 from (0:inf);
    parameter real r_in = 21.42981 from (0:inf);
    parameter real c_in = 5.6545347e-13 from (0:inf);

    // stage 1
    parameter real gm1 = 0.18640673 from [0:inf);
    parameter real vlim1 = 0.080273872 from (0:inf);
    parameter real g1 = 0.033914845 from [0:inf);
    parameter real c1 = 1.6008403e-13 from (0:inf);
    parameter real l1 = 4.301991e-09 from (0:inf);
    parameter real r1 = 0.074103274 from [0:inf);
    parameter real r_f1 = 776.42314 from (0:inf);

    // interstage and stage 2 input
    parameter real l_m = 6.1931033e-10 from (0:inf);
    parameter real r_m = 3.3601199 from (0:inf);
    parameter real l2 = 4.4983711e-17 from [0:inf);
    parameter real r2 = 7.9523242 from (0:inf);
    parameter real c2 = 1.0528736e-13 from (0:inf);
    parameter real c_f2 = 1.2471875e-14 from [0:inf);

    // stage 2
    parameter real gm2 = 0.091948602 from [0:inf);
    parameter real vlim2 = 0.22926042 from (0:inf);
    parameter real g3 = 0.032403318 from [0:inf);
    parameter real c3 = 2.6507002e-13 from (0:inf);
    parameter real l3 = 4.6402687e-10 from (0:inf);
    parameter real r3 = 5.0825742 from [0:inf);
    parameter real c_out = 6.4619147e-12 from (0:inf);

    // detectors
    parameter real k_in = 4.5700021 from [0:inf);
    parameter real k_out = 0.082986231 from [0:inf);
    parameter real tau_in = 2.3855845e-09 from (0:inf);
    parameter real tau_out = 1.7312536e-09 from (0:inf);
    parameter real v0_in = 0.4234459;
    parameter real v0_out = 0.4234459;

    analog begin
        // input: pad, then a series L, R and the base-emitter C
        I(rfin) <+ c_pad_in * ddt(V(rfin));
        V(rfin, input_series) <+ l_in * ddt(I(rfin, input_series));
        I(input_series, base1) <+ V(input_series, base1) / r_in;
        I(base1) <+ c_in * ddt(V(base1));

        // stage 1 into its tank, with its shunt feedback
        I(tank1) <+ gm1 * vlim1 * tanh(V(base1) / vlim1);
        I(base1, tank1) <+ V(base1, tank1) / r_f1;
        I(tank1) <+ g1 * V(tank1) + c1 * ddt(V(tank1));
        V(tank1, tank1_loss) <+ l1 * ddt(I(tank1, tank1_loss));
        V(tank1_loss) <+ r1 * I(tank1_loss);

        // interstage inductor into stage 2's input
        V(tank1, interstage) <+ l_m * ddt(I(tank1, interstage));
        I(interstage, input2_series) <+ V(interstage, input2_series) / r_m;
        V(input2_series, input2_node) <+ l2 * ddt(I(input2_series, input2_node));
        I(input2_node, base2) <+ V(input2_node, base2) / r2;
        I(base2) <+ c2 * ddt(V(base2));

        // stage 2 into its tank and the output cap, with its collector-base C
        // The output pad is counted in the tank's cap.
        I(tank2) <+ gm2 * vlim2 * tanh(V(base2) / vlim2);
        I(base2, tank2) <+ c_f2 * ddt(V(base2, tank2));
        I(tank2) <+ g3 * V(tank2) + c3 * ddt(V(tank2));
        V(tank2, tank2_loss) <+ l3 * ddt(I(tank2, tank2_loss));
        V(tank2_loss) <+ r3 * I(tank2_loss);
        I(tank2, rfout) <+ c_out * ddt(V(tank2, rfout));

        // detectors, square law into a first-order hold
        // Each hold node carries its state as a voltage on a unit conductance.
        I(hold_in) <+ tau_in * ddt(V(hold_in)) + V(hold_in) - k_in * V(rfin) * V(rfin);
        I(hold_out) <+ tau_out * ddt(V(hold_out)) + V(hold_out) - k_out * V(rfout) * V(rfout);
        V(det_in) <+ v0_in + V(hold_in);
        V(det_out) <+ v0_out + V(hold_out);
    end
endmodule
