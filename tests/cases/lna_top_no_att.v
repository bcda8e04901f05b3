// Deliberate test bug: a copy of ip/lna_top.v without att, as before att was added
(* blackbox *)
module lna_top (
    inout wire rfin,
    inout wire lg_in,
    inout wire gate,
    inout wire s,
    inout wire d,
    inout wire vdd,
    inout wire vss,
    inout wire rfout,
    input wire en,
    input wire lp
);
endmodule
