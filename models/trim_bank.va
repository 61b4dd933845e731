// Trim bank, capacitance and series resistance per code

`include "disciplines.vams"

module trim_bank_model(tap, vss);
    inout tap, vss;
    electrical tap, vss;
    electrical x;

    (* type="instance" *) parameter integer code = 4 from [0:7];
    (* type="instance" *) parameter real c0 = 150e-15 from (0:inf);
    (* type="instance" *) parameter real c1 = 157e-15 from (0:inf);
    (* type="instance" *) parameter real c2 = 164e-15 from (0:inf);
    (* type="instance" *) parameter real c3 = 171e-15 from (0:inf);
    (* type="instance" *) parameter real c4 = 179e-15 from (0:inf);
    (* type="instance" *) parameter real c5 = 186e-15 from (0:inf);
    (* type="instance" *) parameter real c6 = 193e-15 from (0:inf);
    (* type="instance" *) parameter real c7 = 200e-15 from (0:inf);
    (* type="instance" *) parameter real r0 = 5 from (0:inf);
    (* type="instance" *) parameter real r1 = 5 from (0:inf);
    (* type="instance" *) parameter real r2 = 5 from (0:inf);
    (* type="instance" *) parameter real r3 = 5 from (0:inf);
    (* type="instance" *) parameter real r4 = 5 from (0:inf);
    (* type="instance" *) parameter real r5 = 5 from (0:inf);
    (* type="instance" *) parameter real r6 = 5 from (0:inf);
    (* type="instance" *) parameter real r7 = 5 from (0:inf);

    real c, r;

    analog begin
        // pick the code's pair
        case (code)
            0: begin c = c0; r = r0; end
            1: begin c = c1; r = r1; end
            2: begin c = c2; r = r2; end
            3: begin c = c3; r = r3; end
            4: begin c = c4; r = r4; end
            5: begin c = c5; r = r5; end
            6: begin c = c6; r = r6; end
            default: begin c = c7; r = r7; end
        endcase

        I(tap, x) <+ V(tap, x) / r;
        I(x, vss) <+ ddt(c * V(x, vss));
    end
endmodule
