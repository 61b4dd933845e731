// SP4T switch, small-signal model

`include "constants.vams"
`include "disciplines.vams"
`include "switch_arm.vams"

module sp4t_model(port, hub, t0, t1, t2, t3, vss);
    inout port, hub, t0, t1, t2, t3, vss;
    electrical port, hub, t0, t1, t2, t3, vss;

    // throw that is on
    (* type="instance" *) parameter integer state = 0 from [0:3];

    `ARM_PARAMETERS(ron0, con0, coff0, rsh0, csh0)
    `ARM_PARAMETERS(ron1, con1, coff1, rsh1, csh1)
    `ARM_PARAMETERS(ron2, con2, coff2, rsh2, csh2)
    `ARM_PARAMETERS(ron3, con3, coff3, rsh3, csh3)
    `HUB_PARAMETERS

    analog begin
        `HUB
        `ARM(0, t0, ron0, con0, coff0, rsh0, csh0)
        `ARM(1, t1, ron1, con1, coff1, rsh1, csh1)
        `ARM(2, t2, ron2, con2, coff2, rsh2, csh2)
        `ARM(3, t3, ron3, con3, coff3, rsh3, csh3)
    end
endmodule
