* Windowed fundamental reader

* The including deck sets f0, read_cycles, windows, the vector window_end of
* window stop times and the signals vout and vin on a linearized transient.
* Each window is read over the read_cycles whole cycles that end at its stop
* time, by the integrals of the signal times the cosine and the sine at f0.

* Mix both signals down at f0
let period = 1 / f0
let out_cos = vout * cos(2 * pi * f0 * time)
let out_sin = vout * sin(2 * pi * f0 * time)
let in_cos = vin * cos(2 * pi * f0 * time)
let in_sin = vin * sin(2 * pi * f0 * time)

* Read each window's amplitudes
let amp_out = vector(windows)
let amp_in = vector(windows)
let window_start = vector(windows)
let index = 0
while index < windows
  * A single window is a scalar, which ngspice does not index
  if windows > 1
    let stop_time = window_end[index]
  else
    let stop_time = window_end
  end
  let start_time = stop_time - period * read_cycles
  meas tran window_out_cos integ out_cos from=$&start_time to=$&stop_time
  meas tran window_out_sin integ out_sin from=$&start_time to=$&stop_time
  meas tran window_in_cos integ in_cos from=$&start_time to=$&stop_time
  meas tran window_in_sin integ in_sin from=$&start_time to=$&stop_time
  let amp_out[index] = 2 * sqrt(window_out_cos^2 + window_out_sin^2) / (stop_time - start_time)
  let amp_in[index] = 2 * sqrt(window_in_cos^2 + window_in_sin^2) / (stop_time - start_time)
  let window_start[index] = start_time
  let index = index + 1
end
