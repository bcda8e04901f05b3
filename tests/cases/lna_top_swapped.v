// Deliberate test bug: a copy of ip/lna_top.v with s and d swapped
(* blackbox *)
module lna_top (
    inout wire rfin,
    inout wire lg_in,
    inout wire gate,
    inout wire d,
    inout wire s,
    inout wire vdd,
    inout wire vss,
    inout wire rfout,
    input wire en,
    input wire lp,
    input wire att
);
endmodule
