// All-pass network of two second-order sections

`include "constants.vams"
`include "disciplines.vams"

// The shunt capacitors have ports of their own (shunt1, shunt2), so that the
// tap wire of models/passives.spice can sit between ct and shunt1 or between
// b2 and shunt2. Tie each pair together where a network has no wire there.
module apn_model(in, out, ct, shunt1, b2, shunt2, vss);
    inout in, out, ct, shunt1, b2, shunt2, vss;
    electrical in, out, ct, shunt1, b2, shunt2, vss;
    electrical mid, c2, xa1, xb1, xa2a, xa2b, xb2;

    // coils, with Q given at fq
    (* type="instance" *) parameter real la1 = 200e-12 from (0:inf);
    (* type="instance" *) parameter real k1 = 0.5 from (-1:1);
    (* type="instance" *) parameter real la2 = 200e-12 from (0:inf);
    (* type="instance" *) parameter real lb2 = 100e-12 from (0:inf);
    (* type="instance" *) parameter real q = 15 from (0:inf);
    (* type="instance" *) parameter real fq = 30e9 from (0:inf);

    // capacitors, each with the series resistance of its plates
    (* type="instance" *) parameter real ca1 = 50e-15 from (0:inf);
    (* type="instance" *) parameter real cb1 = 200e-15 from (0:inf);
    (* type="instance" *) parameter real ca2a = 80e-15 from (0:inf);
    (* type="instance" *) parameter real ca2b = 80e-15 from (0:inf);
    (* type="instance" *) parameter real cb2 = 100e-15 from (0:inf);
    (* type="instance" *) parameter real rcap = 55e-3 from (0:inf);

    // bleed on the Cb2 node
    (* type="instance" *) parameter real rbleed = 100e3 from (0:inf);
    (* type="instance" *) parameter real cbleed = 1.5e-15 from [0:inf);

    real m1, ra1, ra2, rb2;

    branch (in, ct) winding_a;
    branch (ct, mid) winding_b;
    branch (mid, out) coil_a2;
    branch (c2, b2) coil_b2;

    analog begin
        m1 = k1 * la1;
        ra1 = 2 * `M_PI * fq * la1 / q;
        ra2 = 2 * `M_PI * fq * la2 / q;
        rb2 = 2 * `M_PI * fq * lb2 / q;

        // section 1
        V(winding_a) <+ ra1 * I(winding_a) + ddt(la1 * I(winding_a) + m1 * I(winding_b));
        V(winding_b) <+ ra1 * I(winding_b) + ddt(la1 * I(winding_b) + m1 * I(winding_a));
        I(in, xa1) <+ V(in, xa1) / rcap;
        I(xa1, mid) <+ ddt(ca1 * V(xa1, mid));
        I(shunt1, xb1) <+ V(shunt1, xb1) / rcap;
        I(xb1, vss) <+ ddt(cb1 * V(xb1, vss));

        // section 2
        V(coil_a2) <+ ra2 * I(coil_a2) + ddt(la2 * I(coil_a2));
        I(mid, xa2a) <+ V(mid, xa2a) / rcap;
        I(xa2a, c2) <+ ddt(ca2a * V(xa2a, c2));
        I(c2, xa2b) <+ V(c2, xa2b) / rcap;
        I(xa2b, out) <+ ddt(ca2b * V(xa2b, out));
        V(coil_b2) <+ rb2 * I(coil_b2) + ddt(lb2 * I(coil_b2));
        I(shunt2, xb2) <+ V(shunt2, xb2) / rcap;
        I(xb2, vss) <+ ddt(cb2 * V(xb2, vss));

        // bleed
        I(shunt2, vss) <+ V(shunt2, vss) / rbleed + ddt(cbleed * V(shunt2, vss));
    end
endmodule
