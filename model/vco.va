// VCO tank model

`include "disciplines.vams"
`include "constants.vams"

module vco(vp, vn, en, lp, iref, code0, code1, code2, code3, vtune, vdd, vss);
    inout vp, vn;
    input en, lp, iref, code0, code1, code2, code3, vtune;
    inout vdd, vss;
    electrical vp, vn, en, lp, iref, code0, code1, code2, code3, vtune, vdd, vss;

    // tank
    parameter real l = 3.02e-9 from (0:inf);        // winding inductance
    parameter real r = 330 from (0:inf);            // parallel loss at the band centre
    parameter real c0 = 1.5e-12 from (0:inf);       // code 0 at the VTUNE = VDD end
    parameter real clsb = 30e-15 from [0:inf);      // one bank step
    parameter real cvar = 60e-15 from [0:inf);      // varactor span from VTUNE = 0 to VDD
    parameter real vmid = 0.6;                      // centre of the varactor's knee
    parameter real vknee = 0.3 from (0:inf);        // width of the knee

    // limiter and supply
    parameter real gain = 2.5 from (1:inf);         // small-signal loop gain gm x r
    parameter real ilim0 = 2e-3 from (0:inf);       // limit current at code 0
    parameter real ilim15 = 2e-3 from (0:inf);      // limit current at code 15
    parameter real idd = 1.5e-3 from [0:inf);       // supply current when enabled
    parameter real ilimlp0 = 1.3e-3 from (0:inf);   // low-current limit at code 0
    parameter real ilimlp15 = 1.3e-3 from (0:inf);  // low-current limit at code 15
    parameter real iddlp = 1.0e-3 from [0:inf);     // supply current in low current
    parameter real isleep = 0 from [0:inf);         // supply current with EN low
    parameter real vcm = 0.6;                       // tank common mode
    parameter real rcm = 1e3 from (0:inf);          // common-mode bias resistance
    parameter real riref = 10e3 from (0:inf);       // IREF load to VDD

    // start terms
    parameter real cedge = 10e-15 from [0:inf);     // differential charge per volt of EN edge
    parameter real istart = 10e-6 from [0:inf);     // start current at time zero
    parameter real tstart = 1e-9 from (0:inf);      // its decay time

    // smooth pin thresholds
    parameter real vsharp = 0.02 from (0:inf);

    branch (vp, vn) ind, tank;

    real supply, enable, lowcurrent, code, tune, shape0, shape1, shape, capacitance;
    real ilim, ilimlp, vlim, common;

    analog begin
        supply = V(vdd, vss);

        // Read the pins as smooth levels
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * supply) / vsharp));
        lowcurrent = 0.5 * (1 + tanh((V(lp, vss) - 0.5 * supply) / vsharp));
        code = 0.5 * (1 + tanh((V(code0, vss) - 0.5 * supply) / vsharp))
             + 1.0 * (1 + tanh((V(code1, vss) - 0.5 * supply) / vsharp))
             + 2.0 * (1 + tanh((V(code2, vss) - 0.5 * supply) / vsharp))
             + 4.0 * (1 + tanh((V(code3, vss) - 0.5 * supply) / vsharp));
        tune = V(vtune, vss);

        // Tank capacitance, the varactor falling from cvar at 0 V to 0 at VDD
        shape0 = tanh((0 - vmid) / vknee);
        shape1 = tanh((supply - vmid) / vknee);
        shape = (shape1 - tanh((tune - vmid) / vknee)) / (shape1 - shape0);
        capacitance = c0 + code * clsb + cvar * shape;

        // Tank
        V(ind) <+ l * ddt(I(ind));
        I(tank) <+ ddt(capacitance * V(tank)) + V(tank) / r;

        // Limiting negative conductance, with the low-current limits when LP is high
        ilim = ilim0 + (ilim15 - ilim0) * code / 15;
        ilimlp = ilimlp0 + (ilimlp15 - ilimlp0) * code / 15;
        ilim = ilim + (ilimlp - ilim) * lowcurrent;
        vlim = ilim * r / gain;
        I(tank) <+ -ilim * enable * tanh(V(tank) / vlim);

        // Start terms, an EN edge and a current that decays from time zero
        // Keep cedge inside ddt(). Written as cedge * ddt(V(en, vss)), the EN-edge
        // kick was lost in OpenVAF's output once the LP level was read.
        I(tank) <+ -ddt(cedge * V(en, vss)) - istart * exp(-$abstime / tstart);

        // Common mode, with no differential conductance
        common = 0.5 * (V(vp, vss) + V(vn, vss));
        I(vp, vss) <+ (common - vcm) / rcm;
        I(vn, vss) <+ (common - vcm) / rcm;

        // Supply and reference
        I(vdd, vss) <+ (idd + (iddlp - idd) * lowcurrent) * enable + isleep * (1 - enable);
        I(vdd, iref) <+ V(vdd, iref) / riref;
    end
endmodule
