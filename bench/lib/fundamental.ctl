* Fundamental of fundamental_in at fundamental_freq over fundamental_from to
* fundamental_to, from the current transient plot: X = (2/T) integral of
* x exp(-j w t) dt, so that x = |X| cos(w t + arg X). The window must hold whole
* periods of every tone present. Trapezoids on the solver's own time points;
* fundamental_ok is 0 when the window is not inside the run.

let fundamental_points = length(time)
let fundamental_ok = (fundamental_from ge time[0]) * (fundamental_to le time[fundamental_points - 1]) * (fundamental_to gt fundamental_from) * (fundamental_points gt 2)

let fundamental_mask = (time ge fundamental_from) * (time le fundamental_to)
let fundamental_angle = 2 * pi * fundamental_freq * time
let fundamental_cos = fundamental_in * cos(fundamental_angle) * fundamental_mask
let fundamental_sin = fundamental_in * sin(fundamental_angle) * fundamental_mask
let fundamental_step = time[1, fundamental_points - 1] - time[0, fundamental_points - 2]
let fundamental_re = mean((fundamental_cos[1, fundamental_points - 1] + fundamental_cos[0, fundamental_points - 2]) * fundamental_step) * (fundamental_points - 1) / (fundamental_to - fundamental_from)
let fundamental_im = -mean((fundamental_sin[1, fundamental_points - 1] + fundamental_sin[0, fundamental_points - 2]) * fundamental_step) * (fundamental_points - 1) / (fundamental_to - fundamental_from)
let fundamental_mag = sqrt(fundamental_re^2 + fundamental_im^2)
