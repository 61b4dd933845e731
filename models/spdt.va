// SPDT switch, small-signal model

`include "constants.vams"
`include "disciplines.vams"
`include "switch_arm.vams"

module spdt_model(port, hub, t0, t1, vss);
    inout port, hub, t0, t1, vss;
    electrical port, hub, t0, t1, vss;

    // throw that is on
    (* type="instance" *) parameter integer state = 0 from [0:1];

    `ARM_PARAMETERS(ron0, con0, coff0, rsh0, csh0)
    `ARM_PARAMETERS(ron1, con1, coff1, rsh1, csh1)
    `HUB_PARAMETERS

    analog begin
        `HUB
        `ARM(0, t0, ron0, con0, coff0, rsh0, csh0)
        `ARM(1, t1, ron1, con1, coff1, rsh1, csh1)
    end
endmodule
