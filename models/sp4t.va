// SP4T switch, small-signal model

`include "constants.vams"
`include "disciplines.vams"

module sp4t_model(port, hub, t0, t1, t2, t3, vss);
    inout port, hub, t0, t1, t2, t3, vss;
    electrical port, hub, t0, t1, t2, t3, vss;

    // throw that is on
    (* type="instance" *) parameter integer state = 0 from [0:3];

    // series device on (ron, con) and off (coff), shunt device on (rsh),
    // throw node with its shunt device off (csh)
    (* type="instance" *) parameter real ron0 = 21.7 from (0:inf);
    (* type="instance" *) parameter real ron1 = 21.7 from (0:inf);
    (* type="instance" *) parameter real ron2 = 21.7 from (0:inf);
    (* type="instance" *) parameter real ron3 = 21.7 from (0:inf);
    (* type="instance" *) parameter real con0 = 14e-15 from [0:inf);
    (* type="instance" *) parameter real con1 = 14e-15 from [0:inf);
    (* type="instance" *) parameter real con2 = 14e-15 from [0:inf);
    (* type="instance" *) parameter real con3 = 14e-15 from [0:inf);
    (* type="instance" *) parameter real coff0 = 13e-15 from [0:inf);
    (* type="instance" *) parameter real coff1 = 13e-15 from [0:inf);
    (* type="instance" *) parameter real coff2 = 13e-15 from [0:inf);
    (* type="instance" *) parameter real coff3 = 13e-15 from [0:inf);
    (* type="instance" *) parameter real rsh0 = 32 from (0:inf);
    (* type="instance" *) parameter real rsh1 = 32 from (0:inf);
    (* type="instance" *) parameter real rsh2 = 32 from (0:inf);
    (* type="instance" *) parameter real rsh3 = 32 from (0:inf);
    (* type="instance" *) parameter real csh0 = 25e-15 from [0:inf);
    (* type="instance" *) parameter real csh1 = 25e-15 from [0:inf);
    (* type="instance" *) parameter real csh2 = 25e-15 from [0:inf);
    (* type="instance" *) parameter real csh3 = 25e-15 from [0:inf);

    // hub wiring, and the port's C1 and bleed
    (* type="instance" *) parameter real chub = 40e-15 from [0:inf);
    (* type="instance" *) parameter real cport = 97e-15 from [0:inf);
    (* type="instance" *) parameter real rport = 100e3 from (0:inf);

    analog begin
        // port and hub
        I(port, vss) <+ V(port, vss) / rport + ddt(cport * V(port, vss));
        I(hub, vss) <+ ddt(chub * V(hub, vss));

        // throw 0
        if (state == 0) begin
            I(hub, t0) <+ V(hub, t0) / ron0 + ddt(con0 * V(hub, t0));
            I(t0, vss) <+ ddt(csh0 * V(t0, vss));
        end else begin
            I(hub, t0) <+ ddt(coff0 * V(hub, t0));
            I(t0, vss) <+ V(t0, vss) / rsh0 + ddt(csh0 * V(t0, vss));
        end

        // throw 1
        if (state == 1) begin
            I(hub, t1) <+ V(hub, t1) / ron1 + ddt(con1 * V(hub, t1));
            I(t1, vss) <+ ddt(csh1 * V(t1, vss));
        end else begin
            I(hub, t1) <+ ddt(coff1 * V(hub, t1));
            I(t1, vss) <+ V(t1, vss) / rsh1 + ddt(csh1 * V(t1, vss));
        end

        // throw 2
        if (state == 2) begin
            I(hub, t2) <+ V(hub, t2) / ron2 + ddt(con2 * V(hub, t2));
            I(t2, vss) <+ ddt(csh2 * V(t2, vss));
        end else begin
            I(hub, t2) <+ ddt(coff2 * V(hub, t2));
            I(t2, vss) <+ V(t2, vss) / rsh2 + ddt(csh2 * V(t2, vss));
        end

        // throw 3
        if (state == 3) begin
            I(hub, t3) <+ V(hub, t3) / ron3 + ddt(con3 * V(hub, t3));
            I(t3, vss) <+ ddt(csh3 * V(t3, vss));
        end else begin
            I(hub, t3) <+ ddt(coff3 * V(hub, t3));
            I(t3, vss) <+ V(t3, vss) / rsh3 + ddt(csh3 * V(t3, vss));
        end
    end
endmodule
