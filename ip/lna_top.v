// lna_top: black box of the drawn LNA block for a chip's top-level netlist, ports as in ip/lna_top.sp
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
    input wire lp,
    input wire att
);
endmodule
