* Step reader of a drive ladder

* The including deck sets vout, vin, the ladder constants and the variable
* path on the linearized transient. fourier cannot serve here, because it
* reads only the last period of the run and so gives every step the amplitude
* of the last one.
* The ladder starts one step below its first step, held for lead_cycles, so
* every step that is read has risen by the same amount and has settled alike.

* Refuse a read window that does not fit inside its step
* A window may take its whole step, rise included, but none of the step before
* it, so read_cycles runs from 1 to hold_cycles. A negative lead_cycles would put
* the first step before the start of the transient.
let window_ok = 0
if read_cycles >= 1 & floor(read_cycles) eq read_cycles
  if read_cycles <= hold_cycles
    if lead_cycles >= 0
      let window_ok = 1
    else
      echo Error: lead_cycles of $&lead_cycles puts the first step of path $path before the transient
    end
  else
    echo Error: the read window of $&read_cycles cycles starts before its step of $&hold_cycles cycles on path $path
  end
else
  echo Error: read_cycles of path $path is not a positive whole number of cycles
end

* Read the ladder only through a window that fits
let step_1db = -1
let ladder_ok = 0
if window_ok > 0
  * Read each step over its last whole cycles
  let windows = steps
  let window_end = vector(steps)
  let index = 0
  while index < steps
    let window_end[index] = (lead_cycles + (index + 1) * hold_cycles) / f0
    let index = index + 1
  end
  .include window_reads.inc

  * Take each step's output power
  let pout_dbm = 10 * log10(amp_out^2 / (2 * load_ohm) / 1e-3)

  * Print a held drive's amplitudes alone
  * A single step is a fixed drive, with no first step to compare its gain
  * with, so it has no 1 dB point to look for.
  if steps < 2
    print amp_in amp_out pout_dbm
  else
    * Compare each step's gain with the first step's
    let gain_step_db = db(amp_out / amp_in)
    let drop_db = gain_step_db[0] - gain_step_db
    print amp_in amp_out gain_step_db drop_db pout_dbm
    let gain_small_db = gain_step_db[0]
    print gain_small_db

    * Find the first step 1 dB below the first one
    let step_1db = -1
    let index = 1
    while index < steps
      if drop_db[index] >= 1
        let step_1db = index
        break
      end
      let index = index + 1
    end

    * Interpolate the 1 dB point between the two steps around it
    let fraction_1db = 0
    if step_1db > 0
      let below = step_1db - 1
      let fraction_1db = (1 - drop_db[below]) / (drop_db[step_1db] - drop_db[below])
      let op1db_dbm = pout_dbm[below] + fraction_1db * (pout_dbm[step_1db] - pout_dbm[below])
      let vin_1db_v = amp_in[below] + fraction_1db * (amp_in[step_1db] - amp_in[below])
      print op1db_dbm vin_1db_v
    else
      echo Error: no step of path $path falls 1 dB below the gain of its first step
    end

    * Check that the ladder goes on 3 dB past the 1 dB step
    let ladder_ok = 0
    if step_1db > 0
      if step_1db + 3 / step_db < steps
        let ladder_ok = 1
      else
        echo Error: the ladder of path $path ends before 3 dB past its 1 dB step
      end
    end
  end
end
