// Deliberate test bug: a copy of ip/lna_top.v without lp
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
    input wire att
);
endmodule
