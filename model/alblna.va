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
    parameter real c_pad_in = 1.6664658e-13 from [0:inf);
    parameter real l_in = 5.3105497e-10 from (0:inf);
    parameter real r_in = 25.386998 from (0:inf);
    parameter real c_in = 5.6654977e-13 from (0:inf);

    // stage 1
    parameter real gm1 = 0.17966345 from [0:inf);
    parameter real vlim1 = 0.080166763 from (0:inf);
    parameter real g1 = 0.032291713 from [0:inf);
    parameter real c1 = 1.4592586e-13 from (0:inf);
    parameter real l1 = 2.8150453e-09 from (0:inf);
    parameter real r1 = 22.415151 from [0:inf);
    parameter real r_f1 = 814.25927 from (0:inf);

    // interstage and stage 2 input
    parameter real l_m = 6.1919256e-10 from (0:inf);
    parameter real r_m = 3.3475921 from (0:inf);
    parameter real l2 = 5.5721855e-17 from [0:inf);
    parameter real r2 = 7.7106203 from (0:inf);
    parameter real c2 = 1.0406728e-13 from (0:inf);
    parameter real c_f2 = 1.2793981e-14 from [0:inf);

    // stage 2
    parameter real gm2 = 0.091552504 from [0:inf);
    parameter real vlim2 = 0.22724155 from (0:inf);
    parameter real g3 = 0.032437491 from [0:inf);
    parameter real c3 = 2.704011e-13 from (0:inf);
    parameter real l3 = 4.3235675e-10 from (0:inf);
    parameter real r3 = 4.4639726 from [0:inf);
    parameter real c_out = 6.1351614e-12 from (0:inf);

    // detectors
    parameter real k_in = 4.9173876 from [0:inf);
    parameter real k_out = 0.08194456 from [0:inf);
    parameter real tau_in = 2.0938483e-09 from (0:inf);
    parameter real tau_out = 1.7747049e-09 from (0:inf);
    parameter real v0_in = 0.42347832;
    parameter real v0_out = 0.42347832;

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
