Driver pair stability

* Settings of the S-parameter runs, each changed by alterparam and reset
* Path A holds the ports at first, every segment is on, and the VSS package is bypassed.
.param ports_on_b=0 code_high=1 vss_package=0

* Block
XDUT vdd_pin vdda_pin vddb_pin vss_pin iref inp_a inn_a inp_b inn_b outp_a outn_a outp_b outn_b
+ en_a0 en_a1 en_a2 en_b0 en_b1 en_b2 driver_pair

* Supply, with the pin and each drain feed read through its own 0 V source
VDD vdd 0 {vdd}
VPIN vdd vdd_board 0
VFEEDA vdd vdda 0
VFEEDB vdd vddb 0

* Package of 1 nH and 0.1 ohm from each supply pin to the board
LPACKVDD vdd_board vdd_package 1n
RPACKVDD vdd_package vdd_pin 0.1
LPACKVDDA vdda vdda_package 1n
RPACKVDDA vdda_package vdda_pin 0.1
LPACKVDDB vddb vddb_package 1n
RPACKVDDB vddb_package vddb_pin 0.1
LPACKVSS 0 vss_package 1n
RPACKVSS vss_package vss_pin 0.1

* Bypass of the VSS package for the VB loop probe, opened for the sp runs
* The path currents flow in the VSS package, so VB also reaches the replica's source
* through it, a second path from VB to XREP. The probe and the cut in
* checks/loop_cut.py both need the replica gate to be the only one. A return ratio
* taken at the VB driver, which cuts every path from VB, lost 0.24 dB and about
* 0.1 degree to the package at tt.
RBYPASSVSS vss_pin 0 {1u + vss_package * 1T}

* Reference from bias/iref of the params, written out by make build
.include ../build/schematic/bias.inc
IREF vdd iref {iref}

* Loads of 200 ohm differential on each path's outputs
* The load feeds the drains from the board side of the package, as an off-chip
* choke would, so the drain current does not pass the VDDA and VDDB pins.
.include load.inc
XLOADA outp_a outn_a vdda load200
XLOADB outp_b outn_b vddb load200

* Enables at code 7, or at code 1 with code_high at 0, on both paths
VENA0 en_a0 0 {vdd}
VENA1 en_a1 0 {vdd * code_high}
VENA2 en_a2 0 {vdd * code_high}
VENB0 en_b0 0 {vdd}
VENB1 en_b1 0 {vdd * code_high}
VENB2 en_b2 0 {vdd * code_high}

* Ideal baluns at the inputs and outputs of both paths
* Each input side sees the 50 ohm source, 100 ohm differential and 25 ohm common.
* Each output side sees 100 ohm beside the load, 200 ohm differential and 50 ohm
* common, so the differential port matches the load's resistance. The output baluns
* sit on the board side of the drain supply, which holds the outputs' DC level, so
* no DC flows into the ports.
.include balun.inc
XBALUNINA inp_a inn_a diff_in_a common_in_a 0 balun
XBALUNOUTA outp_a outn_a diff_out_a common_out_a vdda balun
XBALUNINB inp_b inn_b diff_in_b common_in_b 0 balun
XBALUNOUTB outp_b outn_b diff_out_b common_out_b vddb balun

* Four ports, linked to the baluns of one path, with the other path's terminated alike
* The sp analysis of ngspice 45 takes time about as the factorial of its port count,
* 0.3 s with 6 ports and 20 s with 8 for this sweep on a resistor network, so both
* paths share 4 ports. The ports carry no AC drive, so the loop probe's AC runs see
* only their terminations, and the sp analysis drives each port in turn by itself.
VPORT1 diff_in 0 dc 0 ac 0 portnum 1 z0 100
VPORT2 diff_out 0 dc 0 ac 0 portnum 2 z0 200
VPORT3 common_in 0 dc 0 ac 0 portnum 3 z0 25
VPORT4 common_out 0 dc 0 ac 0 portnum 4 z0 50
RLINKDIFFINA diff_in_a diff_in {1u + ports_on_b * 1T}
RLINKDIFFOUTA diff_out_a diff_out {1u + ports_on_b * 1T}
RLINKCOMMONINA common_in_a common_in {1u + ports_on_b * 1T}
RLINKCOMMONOUTA common_out_a common_out {1u + ports_on_b * 1T}
RTERMDIFFINA diff_in_a 0 {100 + (1 - ports_on_b) * 1T}
RTERMDIFFOUTA diff_out_a 0 {200 + (1 - ports_on_b) * 1T}
RTERMCOMMONINA common_in_a 0 {25 + (1 - ports_on_b) * 1T}
RTERMCOMMONOUTA common_out_a 0 {50 + (1 - ports_on_b) * 1T}
RLINKDIFFINB diff_in_b diff_in {1u + (1 - ports_on_b) * 1T}
RLINKDIFFOUTB diff_out_b diff_out {1u + (1 - ports_on_b) * 1T}
RLINKCOMMONINB common_in_b common_in {1u + (1 - ports_on_b) * 1T}
RLINKCOMMONOUTB common_out_b common_out {1u + (1 - ports_on_b) * 1T}
RTERMDIFFINB diff_in_b 0 {100 + ports_on_b * 1T}
RTERMDIFFOUTB diff_out_b 0 {200 + ports_on_b * 1T}
RTERMCOMMONINB common_in_b 0 {25 + ports_on_b * 1T}
RTERMCOMMONOUTB common_out_b 0 {50 + ports_on_b * 1T}

* Probes of the VB loop, at the gates and the drain of the replica input fingers
* The extracted block must label both nets, VB and XREP, for these probes to reach them.
IPROBEVB 0 xdut.vb dc 0 ac 0
IPROBEXREP 0 xdut.xbias.xrep dc 0 ac 0

.control
set num_threads=1

* Read the operating point of the VB loop
op
let vb_v = v(xdut.vb)
let xrep_v = v(xdut.xbias.xrep)
print vb_v xrep_v

* Probe the VB loop
set loop_name = VB
set loop_input = xdut.vb
set loop_output = xdut.xbias.xrep
set loop_input_source = iprobevb
set loop_output_source = iprobexrep
.include loop_probe.inc
if loop_ok > 0
  let bias_loop_gain_db = loop_gain_db
  let bias_ugf_mhz = loop_ugf_mhz
  let bias_pm_deg = loop_pm_deg
  let bias_crossings = loop_crossings
  print bias_loop_gain_db bias_ugf_mhz bias_pm_deg bias_crossings
end

* Take S parameters at codes 7 and 1 on each path, both paths at the same code
* The decade sweep ends at its last point below 20 GHz, 19.95 GHz, inside the
* specified band and closer to its edge than to the point before.
set last_plot = $curplot
foreach code 7 1
  foreach path a b

    * Set the code, link the path to the ports and open the VSS bypass
    alterparam vss_package=1
    if $code = 7
      alterparam code_high=1
    else
      alterparam code_high=0
    end
    strcmp path_order "$path" "a"
    if $path_order = 0
      alterparam ports_on_b=0
    else
      alterparam ports_on_b=1
    end
    reset
    sp dec 40 10meg 20g

    * Refuse a run that left the plot of the run before
    strcmp plot_order "$curplot" "$last_plot"
    if $plot_order = 0
      echo Error: the sp run of path $path at code $code made no plot of its own
      set mu_failed
    end
    if $?mu_started
      let mu_min = {$last_plot}.mu_min
      let mu_min_mhz = {$last_plot}.mu_min_mhz
    end
    set last_plot = $curplot

    * Read the differential and the common-mode two-port, keeping the least mu
    let port = 1
    foreach mode diff common
      set mu_name = "$mode path $path code $code"
      set mu_input = "$&port"
      let port = port + 1
      set mu_output = "$&port"
      let port = port + 1
      .include mu_factor.inc
      if mu_ok > 0
        let mu_{$mode}_{$path}_code{$code} = mu_least
        let mu_{$mode}_{$path}_code{$code}_mhz = mu_least_mhz
        let s21_{$mode}_{$path}_code{$code}_db = mu_s21_peak_db
        let s21_{$mode}_{$path}_code{$code}_mhz = mu_s21_peak_mhz
        print mu_{$mode}_{$path}_code{$code} mu_{$mode}_{$path}_code{$code}_mhz
        print s21_{$mode}_{$path}_code{$code}_db s21_{$mode}_{$path}_code{$code}_mhz
        if $?mu_started
          if mu_least < mu_min
            let mu_min = mu_least
            let mu_min_mhz = mu_least_mhz
          end
        else
          let mu_min = mu_least
          let mu_min_mhz = mu_least_mhz
          set mu_started
        end
      else
        set mu_failed
      end
    end
  end
end

* Print the least mu over both modes, both codes and both paths
if $?mu_failed
  echo Error: a two-port gave no mu factor, so there is no mu_min
else
  print mu_min mu_min_mhz
end
.endc
.end
