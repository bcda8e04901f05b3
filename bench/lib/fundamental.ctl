* Fundamental of fundamental_in at fundamental_freq over fundamental_from to
* fundamental_to, from the current transient plot: X = (2/T) integral of
* x exp(-j w t) dt, so that x = |X| cos(w t + arg X). The window must hold whole
* periods of every tone present. Trapezoids on the solver's own time points;
* a step across an end of the window is cut there, with x interpolated
* linearly to the cut. fundamental_ok is 0 when the window is not inside the run.

let fundamental_points = length(time)
let fundamental_ok = (fundamental_from ge time[0]) * (fundamental_to le time[fundamental_points - 1]) * (fundamental_to gt fundamental_from) * (fundamental_points gt 2)

* each step t0 to t1, cut to c0 to c1 inside the window; steps outside get no length
let fundamental_t0 = time[0, fundamental_points - 2]
let fundamental_t1 = time[1, fundamental_points - 1]
let fundamental_x0 = fundamental_in[0, fundamental_points - 2]
let fundamental_x1 = fundamental_in[1, fundamental_points - 1]
let fundamental_step = fundamental_t1 - fundamental_t0
let fundamental_slope = (fundamental_x1 - fundamental_x0) / (fundamental_step + (fundamental_step le 0))
let fundamental_c0 = fundamental_t0 + (fundamental_from - fundamental_t0) * (fundamental_t0 lt fundamental_from)
let fundamental_c1 = fundamental_t1 - (fundamental_t1 - fundamental_to) * (fundamental_t1 gt fundamental_to)
let fundamental_length = (fundamental_c1 - fundamental_c0) * (fundamental_c1 gt fundamental_c0)
let fundamental_y0 = fundamental_x0 + fundamental_slope * (fundamental_c0 - fundamental_t0)
let fundamental_y1 = fundamental_x0 + fundamental_slope * (fundamental_c1 - fundamental_t0)

let fundamental_w = 2 * pi * fundamental_freq
let fundamental_cos = fundamental_y0 * cos(fundamental_w * fundamental_c0) + fundamental_y1 * cos(fundamental_w * fundamental_c1)
let fundamental_sin = fundamental_y0 * sin(fundamental_w * fundamental_c0) + fundamental_y1 * sin(fundamental_w * fundamental_c1)
* mean() times the count of steps is the sum; the trapezoids' halves cancel the 2 of 2/T.
* An empty or reversed window (fundamental_ok = 0) divides by 1 s instead of failing.
let fundamental_span = (fundamental_to - fundamental_from) + (fundamental_to le fundamental_from)
let fundamental_re = mean(fundamental_length * fundamental_cos) * (fundamental_points - 1) / fundamental_span
let fundamental_im = -mean(fundamental_length * fundamental_sin) * (fundamental_points - 1) / fundamental_span
let fundamental_mag = sqrt(fundamental_re^2 + fundamental_im^2)
