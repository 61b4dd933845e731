// Switch arms, small-signal model

// Each throw has a series device on (ron, con) or off (coff), and a shunt
// device on (rsh) while its throw is off. The throw node keeps csh, the
// shunt device's capacitance with it off. A module declares state, the hub
// and vss, and passes each throw's node and parameter names.
`define ARM_PARAMETERS(ron, con, coff, rsh, csh) \
    (* type="instance" *) parameter real ron = 21.7 from (0:inf); \
    (* type="instance" *) parameter real con = 14e-15 from [0:inf); \
    (* type="instance" *) parameter real coff = 13e-15 from [0:inf); \
    (* type="instance" *) parameter real rsh = 32 from (0:inf); \
    (* type="instance" *) parameter real csh = 25e-15 from [0:inf);

`define ARM(throw, node, ron, con, coff, rsh, csh) \
        if (state == throw) begin \
            I(hub, node) <+ V(hub, node) / ron + ddt(con * V(hub, node)); \
            I(node, vss) <+ ddt(csh * V(node, vss)); \
        end else begin \
            I(hub, node) <+ ddt(coff * V(hub, node)); \
            I(node, vss) <+ V(node, vss) / rsh + ddt(csh * V(node, vss)); \
        end

// hub wiring, and the port's C1 and bleed
`define HUB_PARAMETERS \
    (* type="instance" *) parameter real chub = 40e-15 from [0:inf); \
    (* type="instance" *) parameter real cport = 97e-15 from [0:inf); \
    (* type="instance" *) parameter real rport = 100e3 from (0:inf);

`define HUB \
        I(port, vss) <+ V(port, vss) / rport + ddt(cport * V(port, vss)); \
        I(hub, vss) <+ ddt(chub * V(hub, vss));
