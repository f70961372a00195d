* Edwards-Sinsky mu factor of one two-port

* Check the S parameters of ports mu_input and mu_output in the current plot
* A let on a missing vector fails without assigning, so mu_points stays 0 when the
* deck ran no sp analysis or the ports are not there.
let mu_ok = 0
let mu_points = 0
let mu_points = length(S_{$mu_input}_{$mu_input} + S_{$mu_input}_{$mu_output} + S_{$mu_output}_{$mu_input} + S_{$mu_output}_{$mu_output})
if mu_points < 1
  echo Error: the $mu_name two-port has no S parameters in plot $curplot
else

  * Take the two-port
  let mu_s11 = S_{$mu_input}_{$mu_input}
  let mu_s12 = S_{$mu_input}_{$mu_output}
  let mu_s21 = S_{$mu_output}_{$mu_input}
  let mu_s22 = S_{$mu_output}_{$mu_output}
  let mu_hz = real(frequency)
  let mu_delta = mu_s11 * mu_s22 - mu_s12 * mu_s21
  let mu_denominator = mag(mu_s22 - mu_delta * conj(mu_s11)) + mag(mu_s12 * mu_s21)

  * Refuse a point where mu is 0 over 0 or infinite
  * Both terms vanish only for a two-port with no reverse path and a matched output.
  if vecmin(mu_denominator) <= 0
    echo Error: the mu factor of the $mu_name two-port has a zero denominator
  else

    * Find the least mu and the first frequency where it occurs
    let mu_factor = (1 - mag(mu_s11) * mag(mu_s11)) / mu_denominator
    let mu_least = vecmin(mu_factor)
    let mu_least_mhz = 1e-6 * vecmin(mu_hz + 1e30 * (mu_factor gt mu_least))

    * Find the peak of |S21| and the first frequency where it occurs
    let mu_s21_db = db(mu_s21)
    let mu_s21_peak_db = vecmax(mu_s21_db)
    let mu_s21_peak_mhz = 1e-6 * vecmin(mu_hz + 1e30 * (mu_s21_db lt mu_s21_peak_db))
    echo $mu_name mu least $&mu_least at $&mu_least_mhz MHz and S21 peak $&mu_s21_peak_db dB at $&mu_s21_peak_mhz MHz
    let mu_ok = 1
  end
end
