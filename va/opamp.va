// klasize va opamp fits a parameter set at each locked corner into va/opamp_CORNER.params,
// and its tt set is the default through va/opamp_defaults.vams
`include "constants.vams"
`include "disciplines.vams"

// va/opamp_fc.va names the module and gives its own defaults before it includes this file
`ifndef OPAMP_MODULE
`define OPAMP_MODULE opamp
`include "opamp_defaults.vams"
`endif

// the space before the port list keeps the name from reading as a macro call
module `OPAMP_MODULE (INP, INN, OUT, IBIAS, VDD, VSS);
    inout INP, INN, OUT, IBIAS, VDD, VSS;
    electrical INP, INN, OUT, IBIAS, VDD, VSS;
    electrical first, second, shaped;

    parameter real a0 = `OPAMP_A0 from (0:inf);        // dc gain (V/V)
    parameter real p1 = `OPAMP_P1 from (0:inf);        // dominant pole (Hz)
    parameter real p2 = `OPAMP_P2 from (0:inf);        // second pole (Hz)
    parameter real z = `OPAMP_Z exclude 0;             // zero (Hz), negative in the right half plane
    parameter real gm = 1e-4 from (0:inf);             // input transconductance (S)
    parameter real idd = `OPAMP_IDD from [0:inf);      // current from VDD to VSS, bias current excluded (A)
    parameter real rbias = `OPAMP_RBIAS from (0:inf);  // IBIAS load to VSS (ohm)
    parameter real rout = 10 from (0:inf);             // output resistance (ohm)
    parameter real headroom = 0 from [0:inf);          // swing kept clear of each rail (V)

    real supply, half, target, current, sourced;

    analog begin
        // first stage
        // gm only sets the node impedance, so it leaves the small-signal response alone
        I(first, VSS) <+ -gm * V(INP, INN);
        I(first, VSS) <+ gm / a0 * V(first, VSS);
        I(first, VSS) <+ gm / (a0 * `M_TWO_PI * p1) * ddt(V(first, VSS));

        // second pole
        I(second, VSS) <+ 1e-3 * (V(second, VSS) - V(first, VSS));
        I(second, VSS) <+ 1e-3 / (`M_TWO_PI * p2) * ddt(V(second, VSS));

        // zero
        I(shaped, VSS) <+ 1e-3 * (V(shaped, VSS) - V(second, VSS));
        I(shaped, VSS) <+ -1e-3 / (`M_TWO_PI * z) * ddt(V(second, VSS));

        // output within the rails
        // a smooth floor keeps the half swing positive when the supply is below
        // twice the headroom, so the tanh argument stays finite during a ramp
        supply = V(VDD, VSS);
        half = supply / 2 - headroom;
        half = 0.5 * (half + sqrt(half * half + 1e-6));
        target = supply / 2 + half * tanh(V(shaped, VSS) / half);

        // sourced current from VDD, sunk current to VSS
        // the smooth split is offset so that no current flows through it at rest
        current = (target - V(OUT, VSS)) / rout;
        sourced = 0.5 * (current + sqrt(current * current + 1e-14) - 1e-7);
        I(VDD, OUT) <+ sourced;
        I(OUT, VSS) <+ sourced - current;

        // supply and bias
        // the supply current fades out below about 0.1 V so that a supply ramp starts from zero
        I(VDD, VSS) <+ idd * tanh(supply / 0.1);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
