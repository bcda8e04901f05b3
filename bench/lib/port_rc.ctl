* Parallel R and C of a port at port_freq from its voltage port_v and the
* current port_i flowing into it, over port_from to port_to of the current
* transient: Y = I / V of the fundamentals, R = 1 / Re(Y), C = Im(Y) / w.
* port_ok is 0 when the window is bad or the port takes no real power.

let fundamental_freq = port_freq
let fundamental_from = port_from
let fundamental_to = port_to

let fundamental_in = port_v
.include fundamental.ctl
let port_v_re = fundamental_re
let port_v_im = fundamental_im

let fundamental_in = port_i
.include fundamental.ctl
let port_i_re = fundamental_re
let port_i_im = fundamental_im

let port_v_square = port_v_re^2 + port_v_im^2
let port_g = (port_i_re * port_v_re + port_i_im * port_v_im) / port_v_square
let port_b = (port_i_im * port_v_re - port_i_re * port_v_im) / port_v_square
let port_ok = fundamental_ok * (port_g gt 0)
let port_r = 1 / (port_g + (port_g eq 0))
let port_c = port_b / (2 * pi * port_freq)
